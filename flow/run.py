"""Control logic through the OpenROAD flow on sky130hd, then OpenSTA at each library corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "mazik_ctrl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
FIGURES = ("setup_slack", "hold_slack")
STA_BANNER = re.compile(r"^(OpenSTA \d|License GPLv3|This is free software|under certain conditions|"
                        r"This program comes with ABSOLUTELY NO WARRANTY|\s*$)")
FIGURE_LINE = re.compile(r"^figure (\w+) (-?\d+(?:\.\d+)?)$")
PHYSICAL_ONLY = ("sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8 "
                 "sky130_fd_sc_hd__tapvpwrvgnd_1")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DESIGN_AREA = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", re.M)
DIE_AREA = re.compile(r"^Die area:\s+\( 0 0 \) \( (\d+) (\d+) \)$", re.M)
CELL_TYPE = re.compile(r"^  (\S.*?)\s{2,}(\d+)\s+[\d.]+$", re.M)
STEP_CPU = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)", re.M)

# Routed netlist with the antenna diodes, which the flow's own netlist leaves out but its SPEF names
NETLIST_SCRIPT = """\
read_db {results}/6_final.odb
write_verilog -remove_cells {{{physical}}} {netlist}
"""

# One corner loaded at a time, so no corner's latency leaks into another's
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > {reports}/check_setup.rpt
report_checks -path_delay max -group_path_count 20 -digits 3 > {reports}/setup.rpt
report_checks -path_delay min -group_path_count 20 -digits 3 > {reports}/hold.rpt
puts "figure setup_slack [format %.4f [worst_slack -max]]"
puts "figure hold_slack [format %.4f [worst_slack -min]]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        # Yosys's abc hangs with a long TMPDIR
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "TMPDIR": "/tmp"})
    if done.returncode:
        fail(f"the flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")


def route_violations(work):
    log = work / "logs/sky130hd" / DESIGN / "base/5_2_route.log"
    if not log.is_file():
        fail(f"no detailed routing log {log}")
    counts = VIOLATIONS.findall(log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    return int(counts[-1])


def design_figures(work):
    """Cells without fill and taps, area, utilisation and die of the finished design."""
    logs = work / "logs/sky130hd" / DESIGN / "base"
    report, route = logs / "6_report.log", logs / "5_2_route.log"
    for needed in (report, route):
        if not needed.is_file():
            fail(f"missing {needed}")
    text = report.read_text()
    areas = DESIGN_AREA.findall(text)
    counts = dict(CELL_TYPE.findall(text.split("Cell type report:", 1)[-1].split("Total", 1)[0]))
    die = DIE_AREA.search(route.read_text())
    if not areas or not counts or not die:
        fail(f"no design area, cell type report or die area in {report} and {route}")
    cells = sum(int(count) for kind, count in counts.items() if kind not in ("Fill cell", "Tap cell"))
    return {"cells": cells, "area_um2": float(areas[-1][0]), "utilisation_percent": float(areas[-1][1]),
            "die_um": (int(die[1]) / 1000, int(die[2]) / 1000)}


def step_cpu(work):
    """User and system CPU of each flow step, from the line that ORFS ends each log with."""
    steps = []
    for log in sorted((work / "logs/sky130hd" / DESIGN / "base").glob("*.log")):
        match = STEP_CPU.search(log.read_text())
        if not match:
            fail(f"no CPU time in {log}")
        steps.append((log.stem, float(match[2]), float(match[3]), match[1]))
    if not steps:
        fail(f"no step logs under {work / 'logs'}")
    return steps


def write_cpu(work, steps):
    lines = [f"{'step':<24} {'user (s)':>9} {'sys (s)':>8} {'elapsed':>9}"]
    lines += [f"{name:<24} {user:9.1f} {system:8.1f} {elapsed:>9}" for name, user, system, elapsed in steps]
    lines.append(f"{'total':<24} {sum(s[1] for s in steps):9.1f} {sum(s[2] for s in steps):8.1f}")
    (work / "cpu.txt").write_text("\n".join(lines) + "\n")
    return lines


def parse_sta(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            if match[1] in figures:
                fail(f"figure {match[1]} printed twice")
            figures[match[1]] = float(match[2])
        elif not STA_BANNER.match(line):
            fail(f"unparsed OpenSTA line: {line}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"OpenSTA printed no {', '.join(missing)}")
    return figures


def write_netlist(work):
    results = work / "results/sky130hd" / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        fail(f"missing {results / '6_final.odb'}")
    folder = work / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{DESIGN}.v"
    script = folder / "netlist.tcl"
    script.write_text(NETLIST_SCRIPT.format(results=results, physical=PHYSICAL_ONLY, netlist=netlist))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    (folder / "netlist.log").write_text(done.stdout + done.stderr)
    if done.returncode or not netlist.is_file() or re.search(r"^\[?(ERROR|Error)", done.stdout + done.stderr, re.M):
        fail(f"OpenROAD wrote no netlist, see {folder / 'netlist.log'}")
    return netlist


def time_corner(work, netlist, corner):
    results = work / "results/sky130hd" / DESIGN / "base"
    reports = work / "sta" / corner
    reports.mkdir(parents=True, exist_ok=True)
    for needed in (results / "6_final.spef", LIBERTY / CORNERS[corner]):
        if not needed.is_file():
            fail(f"missing {needed}")
    script = reports / "sta.tcl"
    script.write_text(STA_SCRIPT.format(liberty=LIBERTY / CORNERS[corner], results=results, netlist=netlist, design=DESIGN,
                                        sdc=ROOT / "flow/constraint.sdc", reports=reports))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    (reports / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"OpenSTA stopped with exit code {done.returncode} at {corner}")
    figures = parse_sta(done.stdout + done.stderr)
    # Unconstrained endpoints, unclocked registers, loops and ports without delays
    if (reports / "check_setup.rpt").read_text().strip():
        fail(f"check_setup found faults at {corner}, see {reports / 'check_setup.rpt'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    parser.add_argument("--work", type=Path, default=default)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "4")))
    parser.add_argument("--skip-flow", action="store_true", help="time an earlier run again")
    args = parser.parse_args()
    work = args.work.resolve()
    if not args.skip_flow:
        run_flow(work, args.cores)
    # CPU of each step, also in cpu.txt beside the logs
    for line in write_cpu(work, step_cpu(work)):
        print(f"cpu {line}")
    netlist = write_netlist(work)
    for corner in CORNERS:
        figures = time_corner(work, netlist, corner)
        print(f"setup_slack_{corner}_ns = {figures['setup_slack']}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack']}")
    print(f"route_violations = {route_violations(work)}")
    design = design_figures(work)
    print(f"design {design['cells']} cells without fill and taps, {design['area_um2']:.0f} um2 of cells at "
          f"{design['utilisation_percent']:.0f}% utilisation, die {design['die_um'][0]} by {design['die_um'][1]} um")
    # Flow, netlist and OpenSTA together
    print(f"cpu whole script {os.times().children_user:.1f} s user")


if __name__ == "__main__":
    main()
