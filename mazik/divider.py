"""Divider bench: the CML divider and its buffers on the spine loads, driven through the tank."""

import re

import numpy as np

from mazik import measure, spice

FREQUENCY = 2.4e9
OUTPUT_PERIOD = 2 / FREQUENCY
OUTPUTS = ["clk_i", "clk_ib", "clk_q", "clk_qb"]
SUPPLIES = ["divider", "buffer_i", "buffer_q", "buffer_feedback", "buffer_dummy", "spine", "loads", "bias"]

# Drive through the tank
# 100 ohm a side stands for the core's output resistance and loads the tank to a Q of about 4,
# so the cap corners detune it by little. 0.8 V gives about the oscillator's own swing at typical.
SOURCE_OHMS = 100
SOURCE_AMPLITUDE = 0.8

# Transient
# 100 steps an input cycle agree with 200 within 0.001 degree and 0.001 %, and 50 within 0.003 degree
# and 0.005 %, at typical. The buffers' self-bias starts at each first inverter's trip point and settles
# to its switching mean with about 3.6 ns, so 12 ns leaves up to 0.05 degree and 0.13 % at slow against
# 24 ns (doc/notes/divider-bench-time.md).
STEPS_PER_CYCLE = 80
SETTLE = 12e-9
MEASURE_CYCLES = 6
PERIOD_TOLERANCE = 0.01

# Free-running run, tank held at 0 V
FREE_STOP = 16e-9
FREE_WINDOW = 8e-9
FREE_STEP = 6e-12
FREE_MINIMUM_SWING = 0.005
FREE_MINIMUM_EDGES = 3
FREE_MINIMUM_RAIL_SWING = 0.1


# Divider, buffers and their loads, as in the PLL netlist
LOADS = """* Divider
xdivider tank_p tank_n i_p i_n q_p q_n ib_div vdd_divider 0 mazik_cml_div2

* Buffers to the spine
xbuffer_i i_p i_n clk_i clk_ib ib_buf vdd_buffer_i 0 mazik_cml2cmos
xbuffer_q q_p q_n clk_q clk_qb ib_buf vdd_buffer_q 0 mazik_cml2cmos
xspine_i clk_i vdd_spine 0 mazik_spine
xspine_ib clk_ib vdd_spine 0 mazik_spine
xspine_q clk_q vdd_spine 0 mazik_spine
xspine_qb clk_qb vdd_spine 0 mazik_spine

* Feedback buffer on I and its dummy on Q, each into the first TSPC stage
xbuffer_feedback i_p i_n feedback_p feedback_n ib_buf vdd_buffer_feedback 0 mazik_cml2cmos
xbuffer_dummy q_p q_n dummy_p dummy_n ib_buf vdd_buffer_dummy 0 mazik_cml2cmos
xload_feedback feedback_p div4 div4b vdd_loads 0 mazik_tspc_div2
xload_dummy dummy_p dummy_out dummy_outb vdd_loads 0 mazik_tspc_div2
"""


class BenchError(RuntimeError):
    pass


def nominal_header(setup):
    """A copy of the run's header with the kit's mismatch switched off, for the free-running run.

    A sign-off sample's header sets MC_MM_SWITCH to 1, and a hand run's header comes from the kit's
    corner sections, which set it to 0.
    """
    text, count = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\s*$", r"\g<1>0", setup.header.read_text())
    if setup.seed and count != 1:
        raise BenchError(f"{setup.header}: {count} lines set MC_MM_SWITCH to 1, one was expected in a sample's header")
    path = setup.folder / "header_nominal.spice"
    path.write_text(text)
    return path


def deck(setup, amplitude, header=None):
    """Divider, buffers and loads as in the PLL netlist, on the real bias, clocked through the tank."""
    supplies = "\n".join(f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    wave = f"sin(0 {amplitude} {FREQUENCY:g})" if amplitude else "dc 0"
    inverse = f"sin(0 {-amplitude} {FREQUENCY:g})" if amplitude else "dc 0"
    includes = setup.includes("models/coil.sp", "netlist/spine.sp")
    if header is not None:
        includes = includes.replace(f'.include "{setup.header}"', f'.include "{header}"', 1)
    return includes + f"""
.options method=trap

* Supplies, one a block
{supplies}

* Bias, enabled through a resistor
ven en_source 0 {{vdd}}
ren en_source en 1k
xbias en ib_vco ib_cp ib_div ib_buf vpark vdd_bias 0 mazik_bias
* The oscillator tail's diode, as in vco_core
xvco_diode ib_vco ib_vco vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=205.8 ps=205.8

* Tank, the coil with the bank's capacitance, driven through the core's resistance
vdrive_p drive_p 0 {wave}
vdrive_n drive_n 0 {inverse}
rdrive_p drive_p tank_p {SOURCE_OHMS}
rdrive_n drive_n tank_n {SOURCE_OHMS}
xcoil tank_p tank_n 0 0 mazik_coil
* 2.1 pF, with the coil's substrate and the divider's input it tunes the tank to 2.4 GHz
xtank_cap tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

{LOADS}
* Estimated wire loads, as in the PLL netlist
cwire_tank_p tank_p 0 25f
cwire_tank_n tank_n 0 25f
cwire_i_p i_p 0 10f
cwire_i_n i_n 0 10f
cwire_q_p q_p 0 10f
cwire_q_n q_n 0 10f
cwire_feedback_p feedback_p 0 5f
cwire_feedback_n feedback_n 0 5f
cwire_dummy_p dummy_p 0 5f
cwire_dummy_n dummy_n 0 5f
cwire_div4 div4 0 3f
cwire_ib_div ib_div 0 20f
cwire_ib_buf ib_buf 0 30f

* Kick out of the balanced state
* The divider is symmetric, so a transient would stay balanced. A 1.5 fC pulse on i_n starts it after an
* operating point that leaves every AC coupling charged to its balanced, 50 % duty level.
ikick i_n 0 pulse(0 50u 0 10p 10p 20p 1)
.ic v(xload_feedback.feedback)=0 v(xload_dummy.feedback)=0
"""


def vectors():
    return ([f"v({node})" for node in ["tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "feedback_p", "div4"] + OUTPUTS]
            + [f"i(vdd_{supply})" for supply in SUPPLIES])


def saved(names):
    """The save list of the vectors read back: node voltages as they are, supply currents as branches."""
    return " ".join(f"{name[2:-1]}#branch" if name.startswith("i(") else name for name in names)


def simulate(setup, name, amplitude, stop, step, start=0.0, header=None):
    """Transient of the deck, keeping only the vectors read back from start on."""
    stop = float(f"{stop:.6g}")
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    names = vectors()
    control = f"""save {saved(names)}
tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}
wrdata {data.name} {' '.join(names)}
"""
    return spice.run_transient(setup, name, deck(setup, amplitude, header), control, data, names, stop, BenchError, "unbalanced start")


def clock_edges(scale, signal, threshold, start, cycles):
    """Rising and falling edges after start, checked to run at the output rate."""
    if not np.all(np.isfinite(signal)):
        raise ValueError("non-finite signal")
    kept = scale >= start
    rises = measure.edges(scale[kept], signal[kept], threshold, "rise", minimum=cycles)
    falls = measure.edges(scale[kept], signal[kept], threshold, "fall", minimum=cycles)
    for edges in (rises, falls):
        cycle = np.diff(edges)
        if np.any(np.abs(cycle / OUTPUT_PERIOD - 1) > PERIOD_TOLERANCE):
            raise ValueError(f"cycles of {cycle.min() * 1e12:.1f} to {cycle.max() * 1e12:.1f} ps, "
                             f"not {OUTPUT_PERIOD * 1e12:.1f} ps")
    return rises, falls


def quadrature(i_edges, q_edges, period):
    """Signed I/Q errors in degrees from rising and from falling edges, and the larger of the two."""
    rise = measure.quadrature_error(i_edges[0], q_edges[0], period)
    fall = measure.quadrature_error(i_edges[1], q_edges[1], period)
    return rise, fall, measure.worst_abs([rise, fall])


def worst_duty(edges):
    """The duty cycle, in %, of the output farthest from 50 %, from {name: (rises, falls)}."""
    if not edges:
        raise ValueError("no outputs")
    duties = [measure.duty_cycle(rises, falls) for rises, falls in edges.values()]
    return 50 + measure.worst_abs([duty - 50 for duty in duties])


def toggle_rate(scale, difference, start, minimum_swing, minimum_edges):
    """Rate of a signal about zero after start, in Hz, or 0 when it does not keep toggling.

    The window is split in thirds, and a swing in the last third under half that of the first
    counts as dying away, so a decaying start-up ring is not taken for a free run.
    """
    scale = np.asarray(scale, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if scale.shape != difference.shape or scale.ndim != 1:
        raise ValueError("time and signal must be one-dimensional arrays of the same length")
    if not np.all(np.isfinite(difference)):
        raise ValueError("non-finite signal")
    kept = scale >= start
    if np.count_nonzero(kept) < 6:
        raise ValueError(f"{np.count_nonzero(kept)} samples after {start:g} s, at least 6 are needed")
    window, signal = scale[kept], difference[kept]
    thirds = np.array_split(np.arange(len(window)), 3)
    first = np.max(np.abs(signal[thirds[0]]))
    last = np.max(np.abs(signal[thirds[2]]))
    if np.max(signal) < minimum_swing or np.min(signal) > -minimum_swing or last < first / 2:
        return 0.0
    rises = measure.edges(window, signal, 0.0, "rise", minimum=0)
    if len(rises) < minimum_edges:
        return 0.0
    return measure.frequency(rises)


def figures(setup):
    """I/Q error, duty cycle, swings and currents at the corner and the sample's mismatch."""
    stop = SETTLE + MEASURE_CYCLES * OUTPUT_PERIOD + OUTPUT_PERIOD / 2
    step = 1 / (FREQUENCY * STEPS_PER_CYCLE)
    start = stop - MEASURE_CYCLES * OUTPUT_PERIOD - OUTPUT_PERIOD / 2
    scale, columns = simulate(setup, "divider", SOURCE_AMPLITUDE, stop, step, start=start - step)
    threshold = setup.vdd / 2

    edges = {node: clock_edges(scale, columns[f"v({node})"], threshold, start, MEASURE_CYCLES - 1) for node in OUTPUTS}
    found = {}
    found["iq_error_rise_deg"], found["iq_error_fall_deg"], found["iq_error_deg"] = quadrature(
        edges["clk_i"], edges["clk_q"], OUTPUT_PERIOD)
    found["iq_error_inverted_deg"] = quadrature(edges["clk_ib"], edges["clk_qb"], OUTPUT_PERIOD)[2]
    for node in OUTPUTS:
        found[f"duty_{node}_pct"] = measure.duty_cycle(*edges[node])
    found["duty_pct"] = worst_duty(edges)

    # Swings and currents
    kept = scale >= start
    tank = (columns["v(tank_p)"] - columns["v(tank_n)"])[kept]
    found["tank_peak_v"] = float(np.max(tank) - np.min(tank)) / 2
    cml = (columns["v(i_p)"] - columns["v(i_n)"])[kept]
    found["cml_swing_v"] = float(np.max(cml) - np.min(cml)) / 2
    measured_to = scale[-1]
    for supply in SUPPLIES:
        found[f"current_{supply}_ma"] = 1e3 * measure.power(scale, columns[f"i(vdd_{supply})"], 1.0, start, measured_to)
    return found


def free_running(setup):
    """The divider's output rate with the tank held still at its DC level and no mismatch, 0 when it does not toggle."""
    start = FREE_STOP - FREE_WINDOW
    scale, columns = simulate(setup, "divider_free", 0.0, FREE_STOP, FREE_STEP, start=start - FREE_STEP,
                              header=nominal_header(setup))
    kept = scale >= start
    found = {}
    difference = columns["v(i_p)"] - columns["v(i_n)"]
    found["free_running_mhz"] = toggle_rate(scale, difference, start, FREE_MINIMUM_SWING, FREE_MINIMUM_EDGES) / 1e6
    found["free_running_swing_v"] = float(np.max(np.abs(difference[kept])))
    middle = setup.vdd / 2
    for node in ("feedback_p", "div4"):
        level = columns[f"v({node})"]
        rate = toggle_rate(scale, level - middle, start, FREE_MINIMUM_RAIL_SWING, FREE_MINIMUM_EDGES)
        found[f"free_running_{node}_mhz"] = rate / 1e6
        found[f"free_running_{node}_low_v"] = float(np.min(level[kept]))
        found[f"free_running_{node}_high_v"] = float(np.max(level[kept]))
    return found



def bench(setup, free=None):
    """Print the sample's figures, and the free-running rate in the first sample or a run with no mismatch."""
    began = spice.cpu_seconds()
    found = figures(setup)
    found["cpu_seconds"] = spice.cpu_seconds() - began
    if free is None:
        free = setup.seed in ("", "1")
    if free:
        began = spice.cpu_seconds()
        found.update(free_running(setup))
        found["free_running_cpu_seconds"] = spice.cpu_seconds() - began
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return found
