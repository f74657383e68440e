"""Supply current of the whole PLL while disabled: every enable low and the reference held."""

import argparse
import sys

from mazik import spice

CONNECTING = ["models/coil.sp", "netlist/vco.sp", "netlist/spine.sp", "netlist/pll.sp"]

# TSPC dividers in the PLL netlist, with the nodes that hold their state
TSPC_DIV2 = ["xdiv2_first", "xdiv2_second", "xload_dummy"]
TSPC_DIV3 = ["xdiv3"]
FILTER_NODE = "xpll.xfilter.zero"
STEP = 1e-9
STOP = 1e-6


class BenchError(RuntimeError):
    pass


def deck(setup):
    """The whole PLL with its enables, band bits, park and reference held low through resistors."""
    controls = ["ref_in", "band0", "band1", "band2", "band3", "park", "en", "bias_en", "pump_en"]
    # Gear, because trap rings about the settled current once nothing switches
    lines = [setup.includes(*CONNECTING), ".options method=gear", "", "vsupply vdd 0 {vdd}", "",
             "* Controls and reference held low"]
    for name in controls:
        lines += [f"v{name} {name}_source 0 0", f"r{name} {name}_source {name} 1k"]
    lines += ["", "xpll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8",
              "+ phase_wide vctrl bias_en pump_en vdd 0 mazik_pll", ""]

    # Held states
    # With the clocks stopped and the pump off, the TSPC dividers' dynamic nodes and vctrl have no DC
    # path, and a plain operating point leaves them wherever leakage balances, often mid-rail, with a
    # different answer at each corner. The operating point of a short transient holds them at valid
    # levels instead: each divider in a valid state, both PFD flip-flops reset, and the filter discharged.
    # The PFD's reset loop also has a balanced solution with every stage at mid-rail, about 1.8 mA.
    states = [f"v(xpll.{name}.feedback)=0" for name in TSPC_DIV2]
    states += [f"v(xpll.{name}.{node})={setup.vdd:g}" for name in TSPC_DIV3 for node in ("q1b", "q2b")]
    states += [f"v(xpll.xpfd.{name})={setup.vdd:g}" for name in ("up_n", "dn_n")]
    states += ["v(vctrl)=0", f"v({FILTER_NODE})=0"]
    lines += ["* Held states", ".ic " + " ".join(states)]
    return "\n".join(lines) + "\n"


def control():
    """A short transient from the held states, with the current averaged over its second half."""
    return f"""tran {STEP:g} {STOP:g}
let supply_ua = -1e6 * i(vsupply)
meas tran disabled_supply_ua avg supply_ua from={STOP / 2:g} to={STOP:g}
print disabled_supply_ua
"""


def disabled_current(setup):
    """Supply current in amperes of the whole PLL while disabled, from valid held states."""
    log = spice.run(setup, "standby", deck(setup), control())
    if "Transient op started" in log:
        raise BenchError(f"standby: no operating point from the held states; see {setup.folder / 'standby.log'}")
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
