"""The oscillator deck's cells: a netlist that lacks one is refused, before any simulation."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mazik import spice, stress, vco

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"vco": "benches/vco.py", "model": "benches/model.py"}


def signoff_folder(tmp_path, missing=()):
    """A sign-off run's header, cell netlist and run folder, with the deck's cells but those missing."""
    header = tmp_path / "header.spice"
    header.write_text("* models of the corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{file}.sp").read_text()
                                 for name, file in vco.CELLS.items() if name not in missing))
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


# Refused under sign-off

@pytest.mark.parametrize("bench", sorted(BENCHES))
@pytest.mark.parametrize("missing", sorted(vco.CELLS))
def test_missing_cell_fails_the_bench_under_signoff(tmp_path, bench, missing):
    environment = dict(os.environ, **signoff_folder(tmp_path, missing=(missing,)))
    done = subprocess.run([sys.executable, str(ROOT / BENCHES[bench])], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert f"lacks {missing}," in done.stderr
    # refused before any deck was written
    assert not list((tmp_path / "run").glob("*.sp"))
    assert "band_low_ghz" not in done.stdout


def test_missing_cell_refused_by_every_deck(tmp_path, monkeypatch):
    for name, value in signoff_folder(tmp_path, missing=("mazik_bias",)).items():
        monkeypatch.setenv(name, value)
    setup = spice.Setup()
    assert vco.missing_cells(setup) == ["mazik_bias"]
    with pytest.raises(vco.MissingCell, match="mazik_bias"):
        vco.deck(setup)
    with pytest.raises(vco.MissingCell, match="mazik_bias"):
        vco.small_signal(setup, [("startup_gain", 7, 1.0, 2.4e9)])
    with pytest.raises(vco.MissingCell, match="mazik_bias"):
        vco.simulate(setup, [(7, 1.0)])


# The deck's cells

def subcircuit(words):
    return [word for word in words if "=" not in word][-1]


def test_cells_are_those_the_deck_reaches(tmp_path, monkeypatch):
    for name, value in signoff_folder(tmp_path).items():
        monkeypatch.setenv(name, value)
    setup = spice.Setup()
    assert vco.missing_cells(setup) == []
    texts = [(ROOT / "cells" / f"{file}.sp").read_text() for file in spice.CELLS]
    texts += [(ROOT / name).read_text() for name in ("models/coil.sp", "netlist/vco.sp")]
    library = stress.subcircuits("\n".join(texts))
    deck = vco.deck(setup)
    pending = [subcircuit(line.lower().split()) for line in deck.split("\n") if re.match(r"(?i)^x\w*\s", line)]
    reached = set()
    while pending:
        name = pending.pop()
        if name in library and name not in reached:
            reached.add(name)
            pending += [subcircuit(words) for words in library[name][1]]
    cells = {name for name in reached if re.search(rf"(?im)^\.subckt\s+{name}\s", "\n".join(texts[:len(spice.CELLS)]))}
    assert cells == set(vco.CELLS)
