#!/usr/bin/env python3
"""bank bench: the bank alone at 2.4 GHz, its least Q over every code at both window ends, and its capacitance."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import spice, vco  # noqa: E402


def deck(setup):
    return "\n".join([setup.includes(), ".options method=trap", "", "vsupply vdd 0 {vdd}", ""]
                     + vco.bank_alone_lines())


def bench(setup, report=print):
    """Prints the bank's figures as 'name = number' lines and returns them."""
    low, high = vco.window(setup)
    log = spice.run(setup, "bank", deck(setup), "\n".join(vco.bank_alone_control(setup)))
    result = vco.bank_quality(vco.bank_admittances(spice.values(log)))
    code, end = result["q_min_point"]
    report(f"corner {setup.corner}, vdd {setup.vdd:g} V, {setup.temp:g} C, window {low:.2f} to {high:.2f} V, "
           f"{vco.TARGET / 1e9:g} GHz")
    report("code   Q (window low)   Q (window high)   C (window low, fF)   C (window high, fF)")
    for row in vco.CODES:
        report(f"{row:4d}   {result['quality'][row, 'low']:14.1f}   {result['quality'][row, 'high']:15.1f}"
               f"   {result['capacitance'][row, 'low'] * 1e15:18.1f}   {result['capacitance'][row, 'high'] * 1e15:19.1f}")
    found = {"q_min": result["q_min"], "q_min_code": code, "q_min_vctrl_v": low if end == "low" else high}
    for row in (vco.CODES[0], vco.CODES[-1]):
        for end in vco.WINDOW_ENDS:
            found[f"cap_code{row}_{end}_ff"] = result["capacitance"][row, end] * 1e15
    found["cpu_seconds"] = spice.cpu_seconds()
    for name, value in found.items():
        report(f"{name} = {value:.6g}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/hand/CORNER)")
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="bank of a hand run: its schematic, or the netlist that make extract writes")
    options = parser.parse_args(arguments)

    try:
        bench(spice.Setup(options.corner, folder=options.folder,
                          extracted=("bank",) if options.bank == "extracted" else ()))
    except (spice.SimulationError, vco.BenchError, OSError, ValueError) as error:
        print(f"bank bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
