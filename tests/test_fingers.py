import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import fingers  # noqa: E402

HEADER = ".subckt cell a b g vss\n"
FOOTER = "C0 a vss 1e-15\n.ends cell\n"


def devices(text):
    return [fingers.parse_device(line) for line in text.split("\n") if fingers.parse_device(line)]


def test_fingers_merge_with_sums():
    text = HEADER + ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4 w=5 l=0.15\n"
                     "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.7 ps=5.28 w=5 l=0.15\n") + FOOTER
    merged = devices(fingers.merge(text))
    assert len(merged) == 1
    name, nodes, model, parameters = merged[0]
    assert (name, nodes) == ("X0", ["a", "g", "b", "vss"])
    assert parameters == {"ad": 1.0, "pd": 7.28, "as": 1.2, "ps": 9.28, "w": 10.0, "l": 0.15, "nf": 2.0}
    assert "C0 a vss 1e-15" in fingers.merge(text)


def test_unlike_fingers_stay_apart():
    text = HEADER + ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                     "X1 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5\n"
                     "X2 a b g vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                     "X3 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
                     "X4 a g b vss sky130_fd_pr__pfet_01v8 w=5 l=0.15\n") + FOOTER
    merged = devices(fingers.merge(text))
    assert [parameters["nf"] for *_, parameters in merged] == [1, 1, 1, 1, 1]


def test_other_devices_unchanged():
    line = "X5 a b sky130_fd_pr__cap_mim_m3_1 l=6.7 w=6.7"
    assert line in fingers.merge(HEADER + line + "\n" + FOOTER)


@pytest.mark.parametrize("text", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n",
    HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n",
    HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=five l=0.15\n" + FOOTER,
    HEADER + "X0 a g b sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" + FOOTER,
    HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5\n" + FOOTER,
    HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2\n" + FOOTER,
    HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=5\n+ l=0.15\n" + FOOTER,
    HEADER + "X0 a g b vss subcircuit w=5 l=0.15\n" + FOOTER,
])
def test_garbled_netlist_refused(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)
