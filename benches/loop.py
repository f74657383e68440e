#!/usr/bin/env python3
"""Closed-loop bench on transistors, or with behavioural blocks swapped in."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import loop, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="hand-run corner (typical, slow, fast); sign-off sets its own")
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="bank of a hand run: its schematic, or the netlist that make extract writes")
    parser.add_argument("--behavioural", default="", help="'all', or blocks separated by commas: " + ", ".join(loop.BLOCKS))
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/loop/CORNER...)")
    parser.add_argument("--cycles", type=int, default=None,
                        help="reference cycles of step response to run before judging lock (default: stop at lock)")
    arguments = parser.parse_args()

    behavioural = loop.parse_blocks(arguments.behavioural)
    corner = arguments.corner or "typical"
    folder = arguments.folder or spice.ROOT / "build" / "loop" / (corner + ("_extracted" if arguments.bank == "extracted" else "")
                                              + ("_behavioural" if behavioural else ""))
    try:
        setup = spice.Setup(corner, folder, extracted=("bank",) if arguments.bank == "extracted" else ())
        result = loop.run(setup, behavioural, plot=loop.plot_path(setup, behavioural), hold=arguments.cycles)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
