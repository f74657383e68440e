import importlib.util
import json
import math
import shutil
from pathlib import Path

import pytest

from mazik import oscillator_table as tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_script("logic")
reset = load_script("reset")


def table_data():
    return json.loads((CASES / "oscillator_typical.json").read_text())


# Table reader

def test_count_of_target_is_768():
    table = tables.stepped(tables.parse(table_data()), 0, 2.4e9, 22e6)
    assert table.count(0) == pytest.approx(768.0)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_tables_read(corner):
    table = tables.load(CASES / f"oscillator_{corner}.json")
    assert table.corner == corner
    assert len(table.band_hz) == 16
    assert table.window_v[0] < table.park_v < table.window_v[1]


def test_search_takes_the_band_just_below_target_with_half_step_threshold():
    # Code 6 at 2.422 GHz and code 7 at 2.3995 GHz (count 767.8): a threshold of 768 would pick code 6
    table = tables.stepped(tables.parse(table_data()), 6, 2.422e9, 22.5e6)
    assert tables.search(table) == {7}


def test_search_keeps_band_just_above_target():
    table = tables.stepped(tables.parse(table_data()), 6, 2.4035e9, 22e6)
    assert tables.search(table) == {6}


def test_search_allows_either_rounding_at_threshold():
    # Code 7 at a count of 764.5 is kept or dropped depending on the count's phase
    table = tables.stepped(tables.parse(table_data()), 7, 764.5 / tables.COUNT_PER_HZ, 22e6)
    assert tables.search(table) == {6, 7}


def test_retry_moves_toward_the_selected_codes_own_error():
    # Code 6 (count 771) selected after code 7 (count 763) was dropped: the retry goes to 7, not 5
    table = tables.stepped(tables.parse(table_data()), 6, 2.410e9, 25e6, broken={6})
    assert tables.search(table) == {6}
    assert tables.retry_codes(table) == {7}
    slow = tables.stepped(tables.parse(table_data()), 6, 2.392e9, 25e6)
    assert tables.retry_codes(slow) == {5}


def test_retry_has_no_neighbour_beyond_the_last_code():
    table = tables.missing(tables.parse(table_data()), 0.01, "slow")
    assert tables.search(table) == {0}
    assert tables.retry_codes(table) == set()


def test_broken_band_cannot_tune():
    table = tables.stepped(tables.parse(table_data()), 0, 2.410e9, 25e6, broken={0})
    assert table.band_low_hz[0] == table.band_high_hz[0] == table.band_hz[0]
    assert not tables.reaches_target(table, 0)
    assert tables.reaches_target(table, 1)


@pytest.mark.parametrize("side, fraction", [("fast", 0.001), ("fast", 0.01), ("slow", 0.001), ("slow", 0.01)])
def test_missing_bands_miss_target_by_the_fraction(side, fraction):
    table = tables.missing(tables.parse(table_data()), fraction, side)
    lowest = min(table.lowest(code) for code in range(16))
    highest = max(table.highest(code) for code in range(16))
    if side == "fast":
        assert lowest == pytest.approx(2.4e9 * (1 + fraction), rel=1e-9)
    else:
        assert highest == pytest.approx(2.4e9 * (1 - fraction), rel=1e-9)
    assert not any(tables.reaches_target(table, code) for code in range(16))


def test_missing_refuses_unknown_side():
    with pytest.raises(ValueError):
        tables.missing(tables.parse(table_data()), 0.01, "both")


def test_bench_table_lines(tmp_path):
    table = tables.parse(table_data())
    tables.write_bench(table, tmp_path / "case.table")
    lines = (tmp_path / "case.table").read_text().splitlines()
    assert len(lines) == 17
    assert float(lines[0].split()[0]) == pytest.approx(table.park_v, abs=1e-6)
    park, low, high = (float(word) for word in lines[8].split())
    assert park == pytest.approx(table.band_hz[7], abs=0.1)
    assert low == pytest.approx(table.band_low_hz[7], abs=0.1)
    assert high == pytest.approx(table.band_high_hz[7], abs=0.1)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("band_hz"),
    lambda data: data["band_low_hz"].pop(),
    lambda data: data["band_high_hz"].__setitem__(3, "2.4e9"),
    lambda data: data["gain_hz_per_v"].__setitem__(0, math.nan),
    lambda data: data.__setitem__("band_hz", [value / 1e6 for value in data["band_hz"]]),
    lambda data: data.__setitem__("band_hz", list(reversed(data["band_hz"]))),
    lambda data: data.__setitem__("park_v", 2.0),
    lambda data: data.__setitem__("window_v", [0.45]),
    lambda data: data["band_low_hz"].__setitem__(5, data["band_hz"][5] - 1e6),
])
def test_garbled_table_refused(change):
    data = table_data()
    change(data)
    with pytest.raises(tables.TableError):
        tables.parse(data)


def test_missing_or_truncated_file_refused(tmp_path):
    with pytest.raises(tables.TableError):
        tables.load(tmp_path / "oscillator_typical.json")
    text = (CASES / "oscillator_typical.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(tables.TableError):
        tables.load(tmp_path / "cut.json")


# Inputs that made a table

COPIED = ("cells", "netlist", "models", "layout", "mazik")


def copy_inputs(tmp_path):
    root = tmp_path / "copy"
    for name in COPIED:
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def table_from(root, folder, corner="typical"):
    """A table of the committed numbers, recorded as made from the inputs under root."""
    data = json.loads((CASES / f"oscillator_{corner}.json").read_text())
    data["inputs"] = tables.input_record(corner, root)
    path = folder / f"oscillator_{corner}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def test_table_of_unchanged_inputs_read(tmp_path):
    root = copy_inputs(tmp_path)
    assert tables.load(table_from(root, tmp_path), root).corner == "typical"


@pytest.mark.parametrize("name", ["cells/vco_core.sp", "cells/bank.sp", "cells/bias.sp", "netlist/vco.sp",
                                  "models/coil.sp", "layout/fingers.py", "layout/extract.toml", "mazik/vco.py"])
def test_changed_input_refused_naming_table_and_input(tmp_path, name):
    root = copy_inputs(tmp_path)
    path = table_from(root, tmp_path)
    with open(root / name, "a") as file:
        file.write("\n# changed\n" if name.endswith((".py", ".toml")) else "\n* changed\n")
    with pytest.raises(tables.TableError) as refused:
        tables.load(path, root)
    assert str(path) in str(refused.value)
    assert f"{name} changed" in str(refused.value)


def test_changed_table_code_refused(tmp_path):
    root = copy_inputs(tmp_path)
    path = table_from(root, tmp_path)
    model = root / "mazik" / "model.py"
    model.write_text(model.read_text().replace("GAIN_OFFSET = 0.05", "GAIN_OFFSET = 0.04"))
    with pytest.raises(tables.TableError, match="mazik/model.py:GAIN_OFFSET changed"):
        tables.load(path, root)


def test_change_outside_the_inputs_accepted(tmp_path):
    # The pump cell and the loop transfer take no part in the oscillator deck
    root = copy_inputs(tmp_path)
    path = table_from(root, tmp_path)
    with open(root / "cells" / "cp.sp", "a") as file:
        file.write("\n* changed\n")
    model = root / "mazik" / "model.py"
    model.write_text(model.read_text().replace("def zero_hz(self):", "def zero_hz(self):\n        # changed"))
    assert tables.load(path, root).corner == "typical"


def test_table_without_record_or_with_a_wrong_digest_refused(tmp_path):
    root = copy_inputs(tmp_path)
    path = table_from(root, tmp_path)
    data = json.loads(path.read_text())
    data["inputs"]["digest"] = "0" * 64
    path.write_text(json.dumps(data))
    with pytest.raises(tables.TableError, match="digest"):
        tables.load(path, root)
    del data["inputs"]
    path.write_text(json.dumps(data))
    with pytest.raises(tables.TableError, match="no record of the inputs"):
        tables.load(path, root)


def test_logic_bench_fails_on_a_stale_table(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for corner in logic.CORNERS:
        table_from(ROOT, folder, corner)
    path = folder / "oscillator_slow.json"
    data = json.loads(path.read_text())
    data["inputs"]["files"]["cells/vco_core.sp"] = "0" * 64
    path.write_text(json.dumps(data))
    assert logic.main(["--tables", str(folder), "--folder", str(tmp_path / "run")]) == 1
    refused = capsys.readouterr().err
    assert str(path) in refused and "cells/vco_core.sp changed" in refused
    assert not (tmp_path / "run" / "obj").exists()


# Output of the logic testbench

GOOD_RUN = """pass cold_start locked
FAIL cold_start band chosen at 14.200 us
pass cold_start released
case cold_start checks = 3 failures = 1
done
"""


def test_logic_run_counts():
    checks, failures, missed = logic.parse_run(GOOD_RUN, "cold_start")
    assert (checks, failures) == (3, 1)
    assert missed == ["cold_start band chosen at 14.200 us"]


@pytest.mark.parametrize("text", [
    GOOD_RUN.replace("done\n", ""),
    GOOD_RUN.replace("failures = 1", "failures = 0"),
    GOOD_RUN.replace("checks = 3", "checks = three"),
    GOOD_RUN.replace("case cold_start checks = 3 failures = 1\n", ""),
    "error: cannot open case.table\n" + GOOD_RUN,
    "",
])
def test_logic_run_unfinished_or_garbled_refused(text):
    with pytest.raises(logic.BenchError):
        logic.parse_run(text, "cold_start")


# Output of the reset test

def test_reset_count():
    assert reset.parse_unknown("in reset: ...\nunknown_outputs = 4\ndone\n") == 4
    assert reset.parse_unknown("unknown_outputs = 0\ndone\n") == 0


def test_stopped_clock_misses_read_by_name():
    text = "unknown_outputs = 0\nstopped_clock_misses = 2\ndone\n"
    assert reset.parse_unknown(text, "stopped_clock_misses") == 2
    with pytest.raises(reset.TestError):
        reset.parse_unknown("unknown_outputs = 0\ndone\n", "stopped_clock_misses")


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\n",
    "done\n",
    "unknown_outputs = none\ndone\n",
    "unknown_outputs = 0\nunknown_outputs = 0\ndone\n",
    "unknown_outputs = -1\ndone\n",
])
def test_reset_report_missing_or_garbled_refused(text):
    with pytest.raises(reset.TestError):
        reset.parse_unknown(text)


# Cases of the logic bench

def test_case_expectations():
    corner_tables = {corner: tables.load(CASES / f"oscillator_{corner}.json") for corner in logic.CORNERS}
    every = logic.cases(corner_tables)
    listed = {name: (case, codes) for name, case, _, codes in every}
    assert len(listed) == len(every)
    assert listed["retry_direction"] == ("retry", {7})
    assert listed["retry_recount"] == ("retry_recount", {1})
    assert listed["below_band"] == ("below_band", {6})
    assert listed["below_band_half_step"] == ("below_band", {7})
    assert listed["miss_fast_1"][1] == {15}
    assert listed["miss_slow_0p1"][1] == {0}
    assert all(codes for name, (case, codes) in listed.items() if name.startswith("cold_start"))
    # A gap in the first trial must not keep code 8's bit, 2.4 counts below the threshold
    gaps = [name for name in listed if name.startswith("reference_gap_")]
    assert len(gaps) == len(logic.GAPS) >= 5
    assert all(listed[name][1] == {7} for name in gaps)
