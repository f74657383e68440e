"""Hand runs on an extracted cell: the netlist is refused when missing, stale or not the cell."""

import os

import pytest

from mazik import spice

PORTS = "tank_p tank_n vctrl band0 band1 band2 band3 vdd vss"
EXTRACTED_TEXT = f"* extracted\n.subckt mazik_bank {PORTS}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=40 l=0.15\nC0 tank_p vss 1.5f\n.ends\n"


@pytest.fixture
def drawn(tmp_path, monkeypatch):
    """A layout and, a second later, its extracted netlist, in place of the build folder's."""
    layout, netlist = tmp_path / "bank.gds", tmp_path / "mazik_bank.spice"
    layout.write_bytes(b"gds")
    netlist.write_text(EXTRACTED_TEXT)
    os.utime(layout, (1000, 1000))
    os.utime(netlist, (1001, 1001))
    monkeypatch.setitem(spice.EXTRACTED, "bank", ("mazik_bank", netlist, layout))
    return layout, netlist


def test_extracted_bank_replaces_the_schematic(drawn):
    text = spice.hand_netlist(extracted=("bank",))
    assert "C0 tank_p vss 1.5f" in text
    assert "xfixed tank_p tank_n" not in text
    assert ".subckt mazik_vco_core" in text
    assert "xfixed tank_p tank_n" in spice.hand_netlist()


def test_missing_netlist_fails(drawn):
    drawn[1].unlink()
    with pytest.raises(spice.ExtractionError, match="mazik_bank.spice is missing"):
        spice.hand_netlist(extracted=("bank",))


def test_missing_layout_fails(drawn):
    drawn[0].unlink()
    with pytest.raises(spice.ExtractionError, match="bank.gds is missing"):
        spice.hand_netlist(extracted=("bank",))


def test_netlist_older_than_layout_fails(drawn):
    os.utime(drawn[0], (1002, 1002))
    with pytest.raises(spice.ExtractionError, match="older than"):
        spice.hand_netlist(extracted=("bank",))


def test_other_cell_or_ports_fail(drawn):
    drawn[1].write_text(EXTRACTED_TEXT.replace("mazik_bank", "mazik_other"))
    os.utime(drawn[1], (1001, 1001))
    with pytest.raises(spice.ExtractionError, match="no subcircuit mazik_bank"):
        spice.hand_netlist(extracted=("bank",))
    drawn[1].write_text(EXTRACTED_TEXT.replace("vdd vss", "vss vdd"))
    os.utime(drawn[1], (1001, 1001))
    with pytest.raises(spice.ExtractionError, match="ports"):
        spice.hand_netlist(extracted=("bank",))


def test_ports_on_continuation_lines_match(drawn):
    drawn[1].write_text(EXTRACTED_TEXT.replace("band3 vdd", "band3\n+ vdd"))
    os.utime(drawn[1], (1001, 1001))
    assert "C0 tank_p vss 1.5f" in spice.hand_netlist(extracted=("bank",))


def test_unknown_cell_fails():
    with pytest.raises(spice.ExtractionError, match="pfd"):
        spice.hand_netlist(extracted=("pfd",))


def test_hand_header_draws_mismatch_only_with_a_seed():
    settings = spice.CORNERS["slow"]
    assert "MC_MM_SWITCH=0" in spice.hand_header(settings) and "option seed" not in spice.hand_header(settings)
    sampled = spice.hand_header(settings, seed=7)
    assert "MC_MM_SWITCH=1" in sampled and ".option seed=7" in sampled
    assert "res_high" in sampled and "res_nom" not in sampled


def test_hand_netlist_adds_the_named_kit_cells():
    text = spice.hand_netlist(kit_cells=spice.KIT_CELLS + ["sky130_fd_sc_hd__inv_1"])
    assert ".subckt sky130_fd_sc_hd__inv_1 " in text and ".subckt sky130_fd_sc_hd__clkinv_8 " in text
    assert ".subckt sky130_fd_sc_hd__inv_1 " not in spice.hand_netlist()
