#!/usr/bin/env python3
"""logic bench: mazik_ctrl in Verilator around the oscillator and loop model, one run a case."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mazik import oscillator_table as tables  # noqa: E402

CORNERS = ("typical", "slow", "fast")

# Reference edges missing in the reference_gap cases, all shorter than MON_TIMEOUT
GAPS = (1, 2, 3, 4, 5, 7, 10, 20, 40)


class BenchError(RuntimeError):
    """A build or run that did not complete."""


def build(folder):
    """Verilate the logic and its testbench into folder/obj."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no SystemVerilog in rtl/")
    # The run takes milliseconds, so the C++ is compiled without optimisation to save build time.
    # --x-initial-edge lets the first reset reach flops that start at 0, as a level reset would.
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "logic_tb",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "-Wno-fatal", "--x-initial-edge", "-Mdir", str(folder / "obj"), "-o", "logic_tb",
               *sources, str(ROOT / "benches" / "logic" / "logic_tb.sv")]
    log = folder / "build.log"
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"verilator failed (exit {result.returncode}), see {log}")
    return folder / "obj" / "logic_tb"


def parse_run(text, name):
    """Checks and failures of one case's output, or BenchError when the run did not finish."""
    checks = failures = None
    missed = []
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "error:":
            raise BenchError(f"{name}: {line.strip()}")
        if words[0] == "FAIL":
            missed.append(line[5:].strip())
        elif words[0] == "case" and len(words) == 8 and words[2:4] == ["checks", "="] \
                and words[5:7] == ["failures", "="]:
            try:
                checks, failures = int(words[4]), int(words[7])
            except ValueError:
                raise BenchError(f"{name}: unreadable summary {line.strip()!r}") from None
        elif words == ["done"]:
            finished = True
    if not finished or checks is None:
        raise BenchError(f"{name}: the run ended without its summary")
    if failures != len(missed) or checks < failures or checks == 0:
        raise BenchError(f"{name}: summary of {checks} checks and {failures} failures disagrees with the log")
    return checks, failures, missed


def cases(corner_tables):
    """(name, testbench case, table, acceptable band codes) for every case."""
    typical = corner_tables["typical"]
    listed = []
    for corner in CORNERS:
        listed.append((f"cold_start_{corner}", "cold_start", corner_tables[corner]))

    # 2.4 GHz just below code 6, and the row-12 pair (code 6 at 2.422 GHz, code 7 at 2.3995 GHz)
    listed.append(("below_band", "below_band", tables.stepped(typical, 6, 2.4035e9, 22e6)))
    listed.append(("below_band_half_step", "below_band", tables.stepped(typical, 6, 2.422e9, 22.5e6)))

    # Code 6 selected after code 7's bit was dropped, and code 6 cannot tune
    listed.append(("retry_direction", "retry", tables.stepped(typical, 6, 2.410e9, 25e6, broken={6})))

    # Acquisition slowed to about 4 µs, which must still lock without a retry
    listed.append(("slow_acquisition", "slow_acquisition", typical))

    # Every bit dropped: code 0 was never counted, and it cannot tune
    listed.append(("retry_recount", "retry_recount", tables.stepped(typical, 0, 2.410e9, 25e6, broken={0})))

    for name in ("delayed_oscillator", "dead_oscillator", "free_divider", "free_divider_fast", "free_divider_cml",
                 "reference_held", "reference_stop", "wide_after_lock", "monitor_reprogram",
                 "quiet_lead", "quiet_zero", "quiet_lag", "registers", "reset_in_search", "restart",
                 "stopped_disable", "stopped_reenable", "stopped_return", "restart_in_window", "enable_in_window",
                 "div8_states", "div8_upset"):
        listed.append((name, name, typical))

    # Reference gaps during the first trial, whose band (code 8, count 761.6) lies 2.4 counts below
    # the threshold, so that an advance read modulo 16 would keep its bit
    gapped = tables.stepped(typical, 8, 2.380e9, 22e6)
    for gap in GAPS:
        listed.append((f"reference_gap_{gap}", f"reference_gap_{gap}", gapped))

    for side in ("fast", "slow"):
        for label, fraction in (("0p1", 0.001), ("1", 0.01)):
            listed.append((f"miss_{side}_{label}", f"miss_{side}_{label}", tables.missing(typical, fraction, side)))

    listed.append(("manual_band", "manual_band", typical))

    result = []
    for name, case, table in listed:
        if case == "manual_band":
            codes = {code for code in range(tables.BANDS) if tables.reaches_target(table, code)}
            codes = {max(codes)} if codes else set()
        elif case in ("retry", "retry_recount"):
            codes = tables.retry_codes(table)
        else:
            codes = tables.search(table)
        result.append((name, case, table, codes))
    return result


def run_case(binary, folder, name, case, table, codes):
    table_path = folder / f"{name}.table"
    tables.write_bench(table, table_path)
    mask = sum(1 << code for code in codes)
    command = [str(binary), f"+case={case}", f"+table={table_path}", f"+expect={mask}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: testbench exited with {result.returncode}")
    return parse_run(result.stdout, name)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of oscillator_CORNER.json (default tests/cases)")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--only", help="run only the cases whose names contain this text")
    options = parser.parse_args(arguments)

    start = time.process_time()
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner_tables = {corner: tables.load(options.tables / f"oscillator_{corner}.json") for corner in CORNERS}
        for corner, table in corner_tables.items():
            if table.corner != corner:
                raise tables.TableError(f"oscillator_{corner}.json holds the {table.corner} corner")
        binary = build(folder)
        checks = failures = 0
        for name, case, table, codes in cases(corner_tables):
            if options.only and options.only not in name:
                continue
            case_checks, case_failures, missed = run_case(binary, folder, name, case, table, codes)
            checks += case_checks
            failures += case_failures
            print(f"case {name}: {case_checks} checks, {case_failures} failed")
            for line in missed:
                print(f"  failed: {line}")
    except (BenchError, tables.TableError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    children = os.times()
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"cpu_seconds = {time.process_time() - start + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
