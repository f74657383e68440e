#!/usr/bin/env python3
"""Feedback chain with the tank still: rates at the CML output, feedback buffer, div8 and fb_clk (outside CI)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import free_running, spice  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical")
    parser.add_argument("--folder", type=Path, help="run folder (default build/hand/free_running_CORNER)")
    parser.add_argument("--seed", type=int, help="switch the kit's mismatch on with this seed")
    parser.add_argument("--stop", type=float, default=free_running.STOP, help="transient length in seconds")
    parser.add_argument("--drive", type=float, nargs=2, metavar=("HZ", "SWING"),
                        help="replace the CML divider by quadrature sines of this rate and peak differential swing")
    parser.add_argument("--full-start", action="store_true",
                        help="start the divider from one state of its cycle at full swing in place of the kick")
    options = parser.parse_args(arguments)

    folder = options.folder or spice.ROOT / "build" / "hand" / f"free_running_{options.corner}"
    setup = spice.Setup(options.corner, folder=folder)
    try:
        free_running.bench(setup, seed=options.seed, stop=options.stop, drive=options.drive,
                           full_start=options.full_start)
    except (spice.SimulationError, free_running.BenchError, ValueError) as error:
        print(f"free-running bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
