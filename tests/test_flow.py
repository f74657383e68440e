"""Reading of the flow's OpenSTA figures and detailed routing log."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parent.parent / "flow/run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

BANNER = ("OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.\n"
          "License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>\n\n")


def test_figures_read_after_banner():
    figures = flow_run.parse_sta(BANNER + "figure setup_slack -0.3182\nfigure hold_slack 0.2692\n")
    assert figures == {"setup_slack": -0.3182, "hold_slack": 0.2692}


@pytest.mark.parametrize("text", [
    BANNER + "figure setup_slack 1.0\n",
    BANNER + "figure setup_slack 1.0\nfigure hold_slack 0.1\nWarning: There is 1 input port missing set_input_delay.\n",
    BANNER + "figure setup_slack 1.0\nfigure setup_slack 1.1\nfigure hold_slack 0.1\n",
    BANNER + "figure setup_slack INF\nfigure hold_slack 0.1\n",
    "",
])
def test_missing_duplicate_or_unparsed_fails(text):
    with pytest.raises(SystemExit):
        flow_run.parse_sta(text)


def write_route_log(work, text):
    log = work / "logs/sky130hd/mazik_ctrl/base/5_2_route.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_last_violation_count_is_taken(tmp_path):
    write_route_log(tmp_path, "[INFO DRT-0199]   Number of violations = 1354.\n"
                              "[INFO DRT-0199]   Number of violations = 6.\n"
                              "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_run.route_violations(tmp_path) == 0


def test_route_log_missing_or_without_count_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow_run.route_violations(tmp_path)
    write_route_log(tmp_path, "[INFO DRT-0180] Post processing.\n")
    with pytest.raises(SystemExit):
        flow_run.route_violations(tmp_path)
