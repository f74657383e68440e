"""Feedback chain with the tank still: rates of the CML divider, the feedback buffer, div8 and fb_clk."""

import re

import numpy as np

from mazik import measure, spice

NETLIST = spice.ROOT / "netlist" / "pll.sp"
REFERENCE_HZ = 100e6

# Transient
# The earlier cells' ring reached 4.4 GHz, and the drive goes to 5.2 GHz. A 3 ps step gives 64 steps
# in that period, above the 50 that frequency needs. 120 ns holds about 37 fb_clk cycles of a divider
# running at 4.4 GHz, after 20 ns in which the buffers' self-bias settles (about 4 ns) and a kick dies.
STEP = 3e-12
STOP = 120e-9
SETTLE = 20e-9

# Nodes judged, each with its threshold: the CML difference about zero, the others about vdd/2
NODES = {
    "cml": ("v(xpll.i_p)", "v(xpll.i_n)"),
    "feedback": ("v(xpll.feedback_p)", None),
    "div4": ("v(xpll.div4)", None),
    "div8": ("v(div8)", None),
    "fb": ("v(xpll.fb)", None),
    "fb_clk": ("v(fb_clk)", None),
}
# Ratio of each node's rate to the node before it, when it follows
DIVISION = {"feedback": 1, "div4": 2, "div8": 2, "fb": 3, "fb_clk": 1}

# A CML difference under 5 mV, or a CMOS node swinging less than 80 % of the supply, does not count as running.
MINIMUM_CML_SWING = 0.005
MINIMUM_RAIL_FRACTION = 0.8
MINIMUM_EDGES = 4

# Differential swing of a full-swing start, the latches' 0.4 V
FULL_SWING = 0.4


class BenchError(RuntimeError):
    pass


def still_pll(text, drive=None, full_start=False):
    """The PLL netlist as mazik_pll_still, with the tank held at its DC level and a kick on the divider.

    Each tank node is tied to vss by a 0 V source, which is where the coil's centre tap holds it before
    the oscillator starts. The core stays enabled and biased, and its tail current flows into the two
    sources in place of the coil. Every other block and wire load is the PLL netlist's.

    With full_start, the kick is left out and the deck starts the divider from one state of its cycle
    at full swing instead (deck), which asks whether a ring that has once started keeps running.

    With drive = (hz, swing), the CML divider is replaced by quadrature sines of that rate and peak
    differential swing through the latches' 225 ohm loads, which asks whether the chain after it can
    follow a ring of that rate.
    """
    header = re.search(r"(?m)^\.subckt mazik_pll\b", text)
    if header is None or not re.search(r"(?m)^xvco tank_p tank_n ", text):
        raise BenchError(f"{NETLIST} holds no subcircuit mazik_pll with the oscillator on tank_p and tank_n")
    text = text[:header.start()] + ".subckt mazik_pll_still" + text[header.end():]
    hold = """
* Tank held still at its DC level
vhold_p tank_p vss 0
vhold_n tank_n vss 0
"""
    if drive is None and not full_start:
        hold += """
* Kick out of the balanced state, 1.5 fC on i_n after the operating point
ikick i_n vss pulse(0 50u 0 10p 10p 20p 1)
"""
    if drive is not None:
        divider = re.compile(r"(?m)^xdivider tank_p tank_n i_p i_n q_p q_n ib_div vdd vss mazik_cml_div2\s*$")
        if len(divider.findall(text)) != 1:
            raise BenchError(f"{NETLIST}: the CML divider's instance was not found once")
        hz, swing = drive
        quarter = 0.25 / hz
        text = divider.sub(f"""* CML divider replaced by a drive of {hz / 1e9:g} GHz, {swing:g} V peak differential
* The common mode sits 0.16 V under vdd, about that of the balanced latches.
vdrive_i_p drive_i_p vss sin({{vdd - 0.16}} {swing / 2:g} {hz:g})
vdrive_i_n drive_i_n vss sin({{vdd - 0.16}} {-swing / 2:g} {hz:g})
vdrive_q_p drive_q_p vss sin({{vdd - 0.16}} {swing / 2:g} {hz:g} {quarter:.6g})
vdrive_q_n drive_q_n vss sin({{vdd - 0.16}} {-swing / 2:g} {hz:g} {quarter:.6g})
rdrive_i_p drive_i_p i_p 225
rdrive_i_n drive_i_n i_n 225
rdrive_q_p drive_q_p q_p 225
rdrive_q_n drive_q_n q_n 225""", text)
    ends = list(re.finditer(r"(?m)^\.ends\b.*$", text))
    if len(ends) != 1:
        raise BenchError(f"{NETLIST}: {len(ends)} .ends lines, one was expected")
    return text[:ends[0].start()] + hold + text[ends[0].start():]


def mismatch_header(setup, seed):
    """A copy of the run's header with the kit's mismatch switched on and the given seed."""
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)0\s*$", r"\g<1>1", setup.header.read_text())
    if count != 1:
        raise BenchError(f"{setup.header}: {count} lines set MC_MM_SWITCH to 0, one was expected")
    path = setup.folder / f"header_seed_{seed}.spice"
    path.write_text(text + f".option seed={seed}\n")
    return path


def deck(setup, header=None, drive=None, full_start=False):
    """The still PLL, enabled and parked, with the reference running and the logic's clock inputs as loads."""
    still = setup.folder / "pll_still.sp"
    still.write_text(still_pll(NETLIST.read_text(), drive, full_start))
    start = ""
    if full_start:
        start = (f"* The divider starts from one state of its cycle at full swing, as in the loop bench\n"
                 f".ic v(xpll.i_p)={setup.vdd:g} v(xpll.i_n)={setup.vdd - FULL_SWING:.3f}\n")
    includes = setup.includes("models/coil.sp", "netlist/vco.sp", "netlist/spine.sp")
    includes += f'\n.include "{still}"'
    if header is not None:
        includes = includes.replace(f'.include "{setup.header}"', f'.include "{header}"', 1)
    half = 0.5 / REFERENCE_HZ
    return includes + f"""
.options method=trap

vsupply vdd 0 {{vdd}}
vreference reference_source 0 pulse(0 {{vdd}} 2n 50p 50p {half - 50e-12:.6g} {1 / REFERENCE_HZ:.6g})
rreference reference_source ref_in 50

* Controls through resistors, as in the band search: enabled, parked, pump off, middle band
vband0 band0_source 0 0
rband0 band0_source band0 1k
vband1 band1_source 0 0
rband1 band1_source band1 1k
vband2 band2_source 0 0
rband2 band2_source band2 1k
vband3 band3_source 0 {{vdd}}
rband3 band3_source band3 1k
vpark park_source 0 {{vdd}}
rpark park_source park 1k
ven en_source 0 {{vdd}}
ren en_source en 1k
vbias_en bias_en_source 0 {{vdd}}
rbias_en bias_en_source bias_en 1k
vpump_en pump_en_source 0 0
rpump_en pump_en_source pump_en 1k

xpll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8 phase_wide vctrl
+ bias_en pump_en vdd 0 mazik_pll_still

* The logic's clock and flag inputs
xlogic_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkinv_8
xlogic_fb fb_clk 0 0 vdd vdd fb_logic sky130_fd_sc_hd__clkinv_8
xlogic_div8 div8 0 0 vdd vdd div8_logic sky130_fd_sc_hd__clkinv_8
xlogic_wide phase_wide 0 0 vdd vdd wide_logic sky130_fd_sc_hd__clkinv_8

* Divider and PFD states
* The TSPC stages keep their state on dynamic nodes with no DC path, and without a valid state the
* operating point fails at slow_cold, as the loop bench's does at fast. Both PFD flip-flops start reset.
.ic v(xpll.xdiv2_first.feedback)=0 v(xpll.xdiv2_second.feedback)=0 v(xpll.xload_dummy.feedback)=0
+ v(xpll.xdiv3.q1b)={setup.vdd:g} v(xpll.xdiv3.q2b)={setup.vdd:g} v(xpll.xpfd.up_n)={setup.vdd:g} v(xpll.xpfd.dn_n)={setup.vdd:g}
{start}"""


# The PFD's wide-error flag, which the sequencer needs low for 128 reference cycles to declare lock
WIDE = "v(phase_wide)"


def vectors():
    names = []
    for node in NODES.values():
        names += [name for name in node if name]
    return names + [WIDE]


def simulate(setup, name, header=None, stop=STOP, step=STEP, drive=None, full_start=False):
    """Transient of the still chain from the operating point, keeping the judged vectors."""
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    names = vectors()
    control = f"""save {' '.join(names)}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data.name} {' '.join(names)}
"""
    return spice.run_transient(setup, name, deck(setup, header, drive, full_start), control, data, names, stop, BenchError, "start states")


def node_figures(scale, signal, threshold, start, minimum_swing):
    """Rate, edge count, period spread and levels of one node after start.

    The rate is 0 when the node swings less than minimum_swing about the threshold or makes fewer than
    MINIMUM_EDGES rising edges. The spread is the range of the cycle lengths over their mean.
    """
    scale = np.asarray(scale, dtype=float)
    signal = np.asarray(signal, dtype=float)
    kept = scale >= start
    if np.count_nonzero(kept) < 6:
        raise ValueError(f"{np.count_nonzero(kept)} samples after {start:g} s, at least 6 are needed")
    window, level = scale[kept], signal[kept]
    found = {"low": float(np.min(level)), "high": float(np.max(level)), "edges": 0,
             "mhz": 0.0, "spread": 0.0, "shortest_ps": 0.0, "longest_ps": 0.0}
    if found["high"] - threshold < minimum_swing or threshold - found["low"] < minimum_swing:
        return found
    rises = measure.edges(window, level, threshold, "rise", minimum=0)
    found["edges"] = len(rises)
    if len(rises) < MINIMUM_EDGES:
        return found
    cycles = np.diff(rises)
    found["mhz"] = 1e-6 / float(np.mean(cycles))
    found["spread"] = float((np.max(cycles) - np.min(cycles)) / np.mean(cycles))
    found["shortest_ps"] = 1e12 * float(np.min(cycles))
    found["longest_ps"] = 1e12 * float(np.max(cycles))
    return found


def figures(scale, columns, vdd, start=SETTLE):
    """Each node's figures, and for each node after the CML stage the ratio of the rate before it to its own."""
    found = {}
    for node, (name, inverse) in NODES.items():
        if inverse:
            signal, threshold, swing = columns[name] - columns[inverse], 0.0, MINIMUM_CML_SWING
        else:
            signal, threshold, swing = columns[name], vdd / 2, MINIMUM_RAIL_FRACTION * vdd / 2
        for key, value in node_figures(scale, signal, threshold, start, swing).items():
            found[f"{node}_{key}"] = value
    kept = np.asarray(scale) >= start
    found["phase_wide_high_fraction"] = float(np.mean(columns[WIDE][kept] > vdd / 2))
    before = "cml"
    for node, division in DIVISION.items():
        rate = found[f"{node}_mhz"]
        found[f"{node}_division"] = found[f"{before}_mhz"] / rate if rate > 0 else 0.0
        before = node
    return found


def bench(setup, seed=None, stop=STOP, drive=None, full_start=False):
    """Print the figures of one run: the kit's mismatch off, or on with the given seed, and the tank
    still or the CML divider replaced by a drive."""
    began = spice.cpu_seconds()
    header = mismatch_header(setup, seed) if seed is not None else None
    name = "free_running" if seed is None else f"free_running_seed_{seed}"
    if full_start:
        name += "_full_start"
    if drive is not None:
        name += f"_drive_{drive[0] / 1e9:g}_ghz_{drive[1] * 1e3:g}_mv"
    scale, columns = simulate(setup, name, header, stop=stop, drive=drive, full_start=full_start)
    found = figures(scale, columns, setup.vdd)
    found["cpu_seconds"] = spice.cpu_seconds() - began
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return found
