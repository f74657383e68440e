#!/usr/bin/env python3
"""divider bench: I/Q error and duty cycle at the spine under mismatch, and the free-running rate."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import divider, spice  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/hand/CORNER)")
    options = parser.parse_args(arguments)

    setup = spice.Setup(options.corner, folder=options.folder)
    try:
        divider.bench(setup)
    except (spice.SimulationError, divider.BenchError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
