#!/usr/bin/env python3
"""vco bench: every band at the window ends and at park, vctrl's capacitance and ripple, device voltages and the lock point."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import spice, vco  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/hand/CORNER)")
    parser.add_argument("--plot", type=Path, help="also write the tuning curves to this PNG")
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="bank of a hand run: its schematic, or the netlist that make extract writes")
    parser.add_argument("--start-up", action="store_true",
                        help="hand run: only the start-up time from en, bias and oscillator together")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        setup = spice.Setup(options.corner, folder=options.folder,
                            extracted=("bank",) if options.bank == "extracted" else ())
        if setup.extracted:
            print(f"bank from {spice.EXTRACTED['bank'][1]}")
        if options.start_up:
            for name, value in vco.start_up(setup).items():
                print(f"{name} = {value:.6g}")
        else:
            vco.bench(setup)
        if options.plot:
            print(f"tuning curves written to {vco.plot_tuning(setup, options.plot)}")
    except (spice.SimulationError, vco.BenchError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"bench_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
