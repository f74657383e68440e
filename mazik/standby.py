"""Supply current of the whole PLL while disabled: every enable low and the reference held."""

import argparse
import sys

from mazik import spice

CONNECTING = ["models/coil.sp", "netlist/vco.sp", "netlist/spine.sp", "netlist/pll.sp"]

# TSPC dividers in the PLL netlist, with the nodes that hold their state
TSPC_DIV2 = ["xdiv2_first", "xdiv2_second", "xload_dummy"]
TSPC_DIV3 = ["xdiv3"]


class BenchError(RuntimeError):
    pass


def deck(setup):
    """The whole PLL with its enables, band bits, park and reference held low through resistors."""
    controls = ["ref_in", "band0", "band1", "band2", "band3", "park", "en", "bias_en", "pump_en"]
    lines = [setup.includes(*CONNECTING), ".options method=trap", "", "vsupply vdd 0 {vdd}", "",
             "* Controls and reference held low"]
    for name in controls:
        lines += [f"v{name} {name}_source 0 0", f"r{name} {name}_source {name} 1k"]
    lines += ["", "xpll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8",
              "+ phase_wide vctrl bias_en pump_en vdd 0 mazik_pll", ""]

    # Dynamic nodes have no DC path with the clocks stopped, so each divider gets a starting state.
    guesses = [f"v(xpll.{name}.feedback)=0" for name in TSPC_DIV2]
    guesses += [f"v(xpll.{name}.{node})={{vdd}}" for name in TSPC_DIV3 for node in ("q1b", "q2b")]
    lines += ["* Divider states", ".nodeset " + " ".join(guesses)]
    return "\n".join(lines) + "\n"


def control():
    return """op
let disabled_supply_ua = -1e6 * i(vsupply)
print disabled_supply_ua
"""


def disabled_current(setup):
    """Supply current in amperes of the whole PLL at its disabled operating point."""
    log = spice.run(setup, "standby", deck(setup), control())
    found = spice.values(log)
    if "disabled_supply_ua" not in found:
        raise BenchError(f"standby: no supply current printed; see {setup.folder / 'standby.log'}")
    return found["disabled_supply_ua"] * 1e-6


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    options = parser.parse_args(arguments)
    setup = spice.Setup(options.corner, folder=spice.ROOT / "build" / "standby" / options.corner)
    try:
        current = disabled_current(setup)
    except (spice.SimulationError, BenchError) as error:
        print(f"standby failed: {error}", file=sys.stderr)
        return 1
    print(f"disabled_supply_ua = {current * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
