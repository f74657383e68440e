#!/usr/bin/env python3
"""reset test: mazik_ctrl in Icarus with unknown inputs through reset, counting unknown output bits.

It then resets the reference, feedback and div8 domains one at a time with their clock stopped, and
counts the misses of a domain that leaves reset with no clock or stays in reset once its clock is back.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TestError(RuntimeError):
    """A build or run that did not complete."""


def parse_unknown(text, name="unknown_outputs"):
    """A count printed by the testbench, or TestError when its report is missing or garbled."""
    count = None
    finished = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [name, "="]:
            if len(words) != 3 or count is not None:
                raise TestError(f"unreadable report line {line.strip()!r}")
            try:
                count = int(words[2])
            except ValueError:
                raise TestError(f"unreadable report line {line.strip()!r}") from None
            if count < 0:
                raise TestError(f"negative count in {line.strip()!r}")
        elif words == ["done"]:
            finished = True
    if count is None or not finished:
        raise TestError("the run ended without its report")
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR, else build/reset)")
    options = parser.parse_args(arguments)

    start = time.process_time()
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    try:
        if not sources:
            raise TestError("no SystemVerilog in rtl/")
        binary = folder / "reset_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary), *sources,
                                str(ROOT / "benches" / "reset" / "reset_tb.sv")], capture_output=True, text=True)
        (folder / "build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise TestError(f"iverilog failed (exit {build.returncode}), see {folder / 'build.log'}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise TestError(f"vvp exited with {run.returncode}, see {folder / 'run.log'}")
        unknown = parse_unknown(run.stdout)
        misses = parse_unknown(run.stdout, "stopped_clock_misses")
    except (TestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if line.startswith(("in reset", "after release", "no ", "miss:")) or " back: " in line:
            print(line)
    children = os.times()
    print(f"unknown_outputs = {unknown}")
    print(f"stopped_clock_misses = {misses}")
    if misses:
        print(f"reset test failed: {misses} misses with a stopped clock", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {time.process_time() - start + children.children_user + children.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
