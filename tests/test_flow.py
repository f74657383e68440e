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


def write_log(work, name, text):
    log = work / "logs/sky130hd/mazik_ctrl/base" / name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_step_cpu_read_from_each_log(tmp_path):
    write_log(tmp_path, "3_3_place_gp.log", "Elapsed time: 0:24.12[h:]min:sec. CPU time: user 53.75 sys 1.75 (230%). "
                                            "Peak memory: 271664KB.\n")
    write_log(tmp_path, "5_2_route.log", "Elapsed time: 5:15.56[h:]min:sec. CPU time: user 778.51 sys 2.24 (247%). "
                                         "Peak memory: 1428260KB.\n")
    steps = flow_run.step_cpu(tmp_path)
    assert [(name, user) for name, user, _, _ in steps] == [("3_3_place_gp", 53.75), ("5_2_route", 778.51)]
    lines = flow_run.write_cpu(tmp_path, steps)
    assert lines[-1].split()[:2] == ["total", "832.3"]
    assert (tmp_path / "cpu.txt").read_text().splitlines() == lines


def test_step_without_cpu_or_no_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        flow_run.step_cpu(tmp_path)
    write_log(tmp_path, "5_2_route.log", "[INFO DRT-0180] Post processing.\n")
    with pytest.raises(SystemExit):
        flow_run.step_cpu(tmp_path)


REPORT = """Cell type report:                       Count       Area
  Fill cell                              8456   54242.02
  Tap cell                               1243    1555.24
  Antenna cell                              2       5.00
  Sequential cell                         678   17052.60
  Multi-Input combinational cell         1863   14720.37
  Total                                 12684   91940.68
Design area 37699 um^2 41% utilization.
"""


def test_design_figures(tmp_path):
    write_log(tmp_path, "6_report.log", REPORT)
    write_log(tmp_path, "5_2_route.log", "Die area:                 ( 0 0 ) ( 307160 307160 )\n")
    assert flow_run.design_figures(tmp_path) == {"cells": 2543, "area_um2": 37699.0, "utilisation_percent": 41.0,
                                                 "die_um": (307.16, 307.16)}


def test_design_figures_missing_fail(tmp_path):
    write_log(tmp_path, "6_report.log", REPORT.replace("Design area", "Area"))
    write_log(tmp_path, "5_2_route.log", "Die area:                 ( 0 0 ) ( 307160 307160 )\n")
    with pytest.raises(SystemExit):
        flow_run.design_figures(tmp_path)
