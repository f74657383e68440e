"""Placement of a bench's crossing table in doc/corners.md."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

RESULTS = {"slow_cold": ({"band_low_ghz": 2.16, "max_oxide_v": 1.79}, 0, 78.0, ""),
           "fast_hot": ({"band_low_ghz": 2.21}, 1, 12.0, "vco bench failed: no oscillation")}


def test_section_keeps_failures_and_missing_figures():
    body = crossings.section("vco", ["slow_cold", "fast_hot"], RESULTS)
    assert "| bench run | passed | failed (exit 1) |" in body
    assert "| max_oxide_v | 1.79 | not printed |" in body
    assert "At fast_hot the run failed: vco bench failed: no oscillation" in body


def test_place_replaces_only_its_own_block():
    text = ("# Corner crossings\n\nOwn words.\n\n" + crossings.begin_marker("vco") + "\nold table\n"
            + crossings.end_marker("vco") + "\n\n## Model\n\nThe model's section.\n")
    placed = crossings.place(text, "vco", crossings.begin_marker("vco") + "\nnew table\n" + crossings.end_marker("vco"))
    assert "new table" in placed and "old table" not in placed
    assert placed.startswith("# Corner crossings\n\nOwn words.")
    assert placed.endswith("## Model\n\nThe model's section.\n")


def test_place_appends_a_new_bench():
    placed = crossings.place("# Corner crossings\n", "pump", "PUMP BLOCK")
    assert placed == "# Corner crossings\n\nPUMP BLOCK\n"


def test_place_refuses_a_block_without_its_end():
    with pytest.raises(ValueError, match="end marker"):
        crossings.place(crossings.begin_marker("vco") + "\ntable\n", "vco", "new")


def test_section_names_the_bank_it_ran_on():
    extracted = crossings.section("vco", ["slow_cold", "fast_hot"], RESULTS)
    assert "--bank extracted` on the extracted bank and the schematic of every other cell," in extracted
    schematic = crossings.section("vco", ["slow_cold", "fast_hot"], RESULTS, bank="schematic")
    assert "--bank schematic` on the schematic," in schematic
