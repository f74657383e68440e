"""Datasheet generator on the small configuration and runs in tests/cases/datasheet."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIGS = ("signoff/demo.toml",)


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def collect(root):
    return datasheet.collect(root, CONFIGS, "runs")


def filled(root):
    path = root / "figures.csv"
    datasheet.write_figures(collect(root), path)
    return datasheet.fill(root, (root / "datasheet.md").read_text(), path, CONFIGS, "runs")


def spec(low=None, high=None):
    return datasheet.Spec("demo", "row", "", "osc", low, high, "", ("typical",), False, 0)


def test_collect_names_source_and_command():
    figures = collect(CASE)
    assert len(figures) == 11
    frequency = [figure for figure in figures if figure.row == "frequency" and figure.corner == "slow"]
    assert [figure.value for figure in frequency] == [2.41]
    assert frequency[0].source == "extracted bank and schematic"
    assert frequency[0].command == "signoff sim signoff/demo.toml osc --corner slow -j 1 --out runs/osc_slow"
    logic = [figure for figure in figures if figure.row == "logic_bench"]
    assert [(figure.corner, figure.source) for figure in logic] == [("typical", "Verilator")]


def test_margin_of_each_kind_of_limit():
    assert datasheet.margin(spec(high=2.34), [2.234]) == pytest.approx(0.106)
    assert datasheet.margin(spec(high=2.34), [2.41]) == pytest.approx(-0.07)
    assert datasheet.margin(spec(low=2.5), [3.78]) == pytest.approx(1.28)
    assert datasheet.margin(spec(low=2.5), [2.0]) == pytest.approx(-0.5)
    assert datasheet.margin(spec(low=-3, high=3), [-2.5, 2.75]) == pytest.approx(0.25)
    assert datasheet.margin(spec(low=-3, high=3), [2.75, -2.5]) == pytest.approx(0.25)
    assert datasheet.margin(spec(low=-3, high=3), [-2.9, 1.2]) == pytest.approx(0.1)
    assert datasheet.margin(spec(low=-3, high=3), [1.2, -2.9]) == pytest.approx(0.1)
    assert datasheet.margin(spec(low=47, high=53), [53.5]) == pytest.approx(-0.5)
    with pytest.raises(datasheet.DatasheetError, match="no limit"):
        datasheet.margin(spec(), [1.0])


def test_tables_state_margin_status_and_source(case):
    text = filled(case)
    assert ("| `frequency` | lowest band | at most 2.34 GHz | typical | 2.234 | 0.106 | met | "
            "extracted bank and schematic | `osc_typical` |") in text
    assert "| slow | 2.410 | -0.0700 | missed, listed as open | extracted bank and schematic | `osc_slow` |" in text
    assert "| `gain` | start-up gain | at least 2.5 | typical | 3.780 | 1.28 | met |" in text
    assert "| typical | -2.500 to 2.750 | 0.250 | met |" in text
    assert "| slow | -2.900 to 1.200 | 0.100 | met |" in text
    assert "| slow | 37.30 | -1.30 | not judged at this corner |" in text
    assert "| `logic_bench` | failed checks | at most 0 | typical | 0 | 0 | met | Verilator | `logic_typical` |" in text
    assert "| `flow_route` | routing violations | at most 0 |  | not built yet |  | not built yet, listed as open | OpenROAD |" in text
    assert "| `osc_slow` | `signoff sim signoff/demo.toml osc --corner slow -j 1 --out runs/osc_slow` |" in text
    assert text.count(datasheet.TABLE_NOTE) == 2


def test_prose_outside_the_markers_is_kept(case):
    text = filled(case)
    assert text.startswith("# Demo datasheet\n\nProse before the tables.\n\n")
    assert "Prose between the tables." in text and text.endswith("Prose after the tables.\n")
    assert "old rows" not in text
    assert datasheet.fill(case, text, case / "figures.csv", CONFIGS, "runs") == text


def test_missing_corner_fails(case):
    shutil.rmtree(case / "runs" / "osc_slow")
    with pytest.raises(datasheet.DatasheetError, match="runs/osc_slow: no figures"):
        collect(case)


def test_missing_row_fails(case):
    path = case / "runs" / "osc_typical" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("gain,")))
    with pytest.raises(datasheet.DatasheetError, match="row gain has 0 values, 1 expected"):
        collect(case)


def test_missing_sample_value_fails(case):
    path = case / "runs" / "osc_slow" / "spec" / "values.csv"
    path.write_text(path.read_text().replace('phase,"slow, 3sigma of 20 samples",1.2,deg,schematic\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="row phase has 1 values, 2 expected"):
        collect(case)


@pytest.mark.parametrize("old, new, message", [
    ("gain,typical,3.78,,schematic", "gain,typical,n/a,,schematic", "unparsed value"),
    ("gain,typical,3.78,,schematic", "gain,typical,3.78,,schematic,extra", "unparsed line"),
    ("gain,typical,3.78,,schematic", "gain,typical", "unparsed line"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("gain,typical,3.78,,schematic", "gain,slow,3.78,,schematic", "corner 'slow' in the run of typical"),
    ("gain,typical,3.78,,schematic", "gains,typical,3.78,,schematic", "'gains' is not a row of bench osc"),
    ("frequency,typical,2.234,GHz", "frequency,typical,2234,MHz", "unit 'MHz'"),
    ("3sigma of 20 samples\",-2.5", "3sigma of 3 samples\",-2.5", "wants 20 samples"),
])
def test_garbled_run_line_fails(case, old, new, message):
    path = case / "runs" / "osc_typical" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        collect(case)


def test_run_on_the_schematic_of_a_drawn_cell_fails(case):
    path = case / "runs" / "osc_slow" / "spec" / "osc" / "slow_sample_1" / "cells.spice"
    path.write_text(path.read_text().replace("* demo_bank, extracted by the project\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="extracted cells \\[\\], the configuration names"):
        collect(case)


def test_row_with_no_run_and_not_listed_fails(case):
    pending = case / "signoff" / "pending"
    pending.write_text(pending.read_text().replace("demo:spec:flow_route", "demo:spec:flow_other"))
    with pytest.raises(datasheet.DatasheetError, match="row flow_route: bench flow is in no configuration"):
        filled(case)


def test_figures_file_missing_a_corner_fails(case):
    path = case / "figures.csv"
    datasheet.write_figures([figure for figure in collect(case) if figure.run != "runs/osc_slow"], path)
    with pytest.raises(datasheet.DatasheetError, match="row frequency has no figure at slow"):
        datasheet.fill(case, (case / "datasheet.md").read_text(), path, CONFIGS, "runs")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace(",2.41,", ",2.4.1,"), "unparsed value"),
    (lambda text: text.replace(",2.41,GHz,", ",2.41,"), "unparsed line"),
    (lambda text: text.split("\n", 1)[1], "generator's note"),
])
def test_garbled_figures_file_fails(case, garble, message):
    path = case / "figures.csv"
    datasheet.write_figures(collect(case), path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(path)


def test_missing_marker_fails(case):
    text = (case / "datasheet.md").read_text().replace("<!-- runs: end -->\n", "")
    path = case / "figures.csv"
    datasheet.write_figures(collect(case), path)
    with pytest.raises(datasheet.DatasheetError, match="exactly one"):
        datasheet.fill(case, text, path, CONFIGS, "runs")


def test_figures_keep_significant_digits():
    assert datasheet.number(2.6104) == "2.610"
    assert datasheet.number(-111.07) == "-111.1"
    assert datasheet.number(228.69, 3) == "229"
    assert datasheet.number(12345.6) == "12346"
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(1.0) == "1"
