"""PFD and pump: charge against phase error, spur from vctrl ripple, locked edge offset."""

import math
import re
from typing import NamedTuple

import numpy as np

from mazik import measure, spice

REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 50
FIRST_EDGE = 5e-9

# Cycles run at each phase error before the measured one, so that the replica node repeats
SETTLE_CYCLES = 2

# The default trtol of 7 moved each cycle's charge by up to 5 fC as the largest step went from 10 ps to
# 1 ns. With trtol 1 the charge holds within 0.15 fC over the same range, and 200 ps is 3.5 times
# faster than 10 ps.
SWEEP_OPTIONS = ".options method=trap trtol=1"
SWEEP_MAXSTEP = 200e-12


class BenchError(RuntimeError):
    pass


def pwl(points):
    words = [f"{time:.9e} {level:.6g}" for time, level in points]
    return "pwl(" + "\n+ ".join(" ".join(words[k:k + 8]) for k in range(0, len(words), 8)) + ")"


def clock_points(rises, vdd, period=REFERENCE_PERIOD, edge=EDGE):
    """Half-period pulses with linear edges from 0 to vdd in `edge`, each rising edge's mid-point at the given time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


# Time points forced through each cycle's pump pulses
TICK_START = 0.15e-9
TICK_STOP = 1.2e-9
TICK_STEP = 20e-12


def tick_lines(reference_edges, start=TICK_START):
    """A source on its own resistor whose corners force time points every 20 ps through each pump pulse.

    Between pulses the step may grow to 200 ps, but the pulses themselves then fell between a few time
    points, and the integrated charge moved by up to 1.5 fC from one cycle to the next. The points start
    `start` after each edge.
    """
    points = [(0.0, 0.0)]
    for edge in reference_edges:
        for k, time in enumerate(np.arange(edge + start, edge + TICK_STOP, TICK_STEP)):
            points.append((time, float(k % 2)))
    return ["* Time points through the pump pulses", f"vtick tick 0 {pwl(points)}", "rtick tick 0 1meg"]


def pfd_pump_lines(setup, vctrl_node="vctrl", feedback_source=True, wide_load="sky130_fd_sc_hd__clkinv_8"):
    """Bias, PFD and pump with the loads that they have in the PLL. The stimulus drives ref_source, and
    fb_source unless the caller drives fb itself."""
    return [
        "* Supply, bias enable and pump controls through resistors",
        "vsupply vdd 0 {vdd}",
        "vbias_en bias_en_source 0 {vdd}",
        "rbias_en bias_en_source bias_en 1k",
        "vpump_en pump_en_source 0 {vdd}",
        "rpump_en pump_en_source pump_en 1k",
        "vpark park_source 0 0",
        "rpark park_source park 1k",
        "",
        "* Bias, with the oscillator tail's reference diode on ib_vco",
        "xbias bias_en ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias",
        "xvco_reference ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4",
        "",
        "* Reference and feedback through a source resistance",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        f"rfb fb_source fb {SOURCE_OHMS}" if feedback_source else "",
        "",
        "* PFD and pump",
        "xpfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide vdd 0 mazik_pfd",
        f"xpump up upb dn dnb {vctrl_node} park vpark ib_cp pump_en vdd 0 mazik_cp",
        "",
        "* The logic's clock and flag inputs",
        "xlogic_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkinv_8",
        "xlogic_fb fb_clk 0 0 vdd vdd fb_logic sky130_fd_sc_hd__clkinv_8",
        f"xlogic_wide phase_wide 0 0 vdd vdd wide_logic {wide_load}",
        "",
        "* Estimated wire loads, as in netlist/pll.sp",
        "cwire_fb fb 0 10f",
        "cwire_up up 0 5f",
        "cwire_upb upb 0 5f",
        "cwire_dn dn 0 5f",
        "cwire_dnb dnb 0 5f",
        "cwire_ib_cp ib_cp 0 20f",
        "cwire_vpark vpark 0 10f",
        "cwire_ib_vco ib_vco 0 20f",
        "",
        "* Both flip-flops start cleared",
        ".ic v(xpfd.up_n)={vdd} v(xpfd.dn_n)={vdd}",
    ]


def sweep_plan(errors_s, settle=SETTLE_CYCLES, period=REFERENCE_PERIOD, warm_up=2):
    """Reference and feedback rising edges, and the reference edge of each measured cycle.

    Each error runs for settle + 1 cycles and the last one is measured. The first error runs warm_up
    more cycles, since the pump's replica node starts from its operating point.
    """
    references, feedbacks, measured = [], [], []
    edge = FIRST_EDGE
    for k, error in enumerate(errors_s):
        for _ in range(settle + 1 + (warm_up if k == 0 else 0)):
            references.append(edge)
            feedbacks.append(edge - error)
            edge += period
        measured.append(references[-1])
    return np.array(references), np.array(feedbacks), np.array(measured)


def charge_sweep(setup, errors_s, vctrl, settle=SETTLE_CYCLES, name="charge_sweep", maxstep=SWEEP_MAXSTEP, warm_up=2,
                 extra_lines=(), extra_control=()):
    """Net charge (C) that one reference cycle delivers into vctrl at each phase error, vctrl held.

    The phase error is the reference edge minus the feedback edge at the PFD's inputs, in seconds, so a
    positive error is a leading feedback clock, which widens DN. DN sources current into vctrl, so the
    charge rises with the error, and its slope over 2 pi is the PFD and pump gain in A/rad. A caller may
    add its own lines to the deck and commands after the transient, to read more from the same run.
    """
    errors = np.asarray(errors_s, dtype=float).ravel()
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("charge_sweep needs finite phase errors")
    if np.any(np.abs(errors) > REFERENCE_PERIOD / 4):
        raise ValueError("charge_sweep takes phase errors within a quarter of the reference period")
    vdd = setup.vdd
    references, feedbacks, measured = sweep_plan(errors, settle, warm_up=warm_up)
    stop = references[-1] + REFERENCE_PERIOD / 2 + EDGE

    lines = [setup.includes(), SWEEP_OPTIONS, ""]
    lines += [f"vref ref_source 0 {pwl(clock_points(references, vdd))}",
              f"vfb fb_source 0 {pwl(clock_points(feedbacks, vdd))}", ""]
    lines += pfd_pump_lines(setup) + [""] + tick_lines(np.minimum(references, feedbacks))
    lines += ["", "* vctrl held, with the filter on it", f"vhold vctrl 0 dc {vctrl:.6f}", "xfilter vctrl vdd 0 mazik_lf",
              ".save i(vhold)"] + list(extra_lines)
    control = [f"tran {min(maxstep, 10e-12):.3e} {stop:.9e} 0 {maxstep:.3e}"]
    for k, edge in enumerate(measured):
        control += [f"meas tran charge{k} integ i(vhold) from={edge - REFERENCE_PERIOD / 2:.9e} to={edge + REFERENCE_PERIOD / 2:.9e}"]
    control += [f"print charge{k}" for k in range(len(measured))] + list(extra_control)
    log = spice.run(setup, name, "\n".join(lines), "\n".join(control))
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, so the flip-flops' preset was dropped")
    return read_charges(log, len(measured), name)


def read_charges(log, count, name="charge_sweep"):
    """charge0 .. charge{count-1} from an ngspice log, refusing a measure that failed or is missing.

    A failed measure may still be printed (as zero or as an earlier value), so its error line is looked
    for as well.
    """
    names = [f"charge{k}" for k in range(count)]
    found = read_measures(log, names, name)
    return np.array([found[word] for word in names])


def zero_crossing(step, charge_at_zero, charge_at_step):
    """Phase error (s) where the secant through (0, q0) and (step, q1) crosses zero, and its slope (A)."""
    values = (step, charge_at_zero, charge_at_step)
    if not all(math.isfinite(value) for value in values) or step == 0:
        raise ValueError("zero_crossing needs finite charges and a non-zero step")
    slope = (charge_at_step - charge_at_zero) / step
    if not slope > 0:
        raise BenchError(f"charge does not rise as the feedback clock leads ({slope * 1e6:.1f} uA)")
    return -charge_at_zero / slope, slope


def zero_charge_error(setup, vctrl, step=20e-12):
    """Phase error (s) at which a cycle's net charge into vctrl is zero, from a secant through 0 and step.

    In lock the filter's capacitors hold their charge from cycle to cycle, so this is the locked offset.
    Returns the error, the charge at zero error and the secant's slope. One cycle at each error is
    enough: with three cycles of settling before each, the offset moved by 0.01 ps at typical.
    """
    charges = charge_sweep(setup, [0.0, step], vctrl, settle=0, name="zero_charge", warm_up=0)
    error, slope = zero_crossing(step, charges[0], charges[1])
    return error, charges[0], slope


def line_fit(errors_s, charges):
    """Slope (A) of charge against phase error by least squares, its offset (C) and the largest deviation (C)."""
    errors = np.asarray(errors_s, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or len(errors) < 2:
        raise ValueError("line_fit needs equal arrays of at least two points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("line_fit needs finite values")
    if np.ptp(errors) == 0:
        raise ValueError("line_fit needs at least two different phase errors")
    slope, offset = np.polyfit(errors, charges, 1)
    deviation = charges - (slope * errors + offset)
    return float(slope), float(offset), float(deviation[np.argmax(np.abs(deviation))])


# Spur from vctrl ripple

def harmonics(time, values, fundamental, count, cycles=None, detrend=False):
    """Complex peak amplitudes (A_n e^(j theta_n), cosine phase) of the first harmonics of a waveform.

    The record is resampled uniformly over its last whole periods (all of them, or the last `cycles`),
    and each harmonic is the Fourier coefficient of that window. With detrend, a steady drift, taken from
    the means of the first and last period, is removed first, since a ramp has components at every harmonic.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 16:
        raise ValueError("harmonics needs matching one-dimensional records of at least 16 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("harmonics needs finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if fundamental <= 0 or count < 1:
        raise ValueError("harmonics needs a positive fundamental and at least one harmonic")
    period = 1.0 / fundamental
    whole = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if cycles is not None:
        whole = min(whole, int(cycles))
    if whole < 1:
        raise ValueError("the record is shorter than one period of the fundamental")
    start = time[-1] - whole * period
    per_period = 256 * max(count, 4)
    points = per_period * whole
    grid = start + np.arange(points) * (whole * period / points)
    sampled = np.interp(grid, time, values)
    if detrend:
        if whole < 2:
            raise ValueError("removing a drift needs at least two periods")
        means = sampled.reshape(whole, per_period).mean(axis=1)
        slope = (means[-1] - means[0]) / ((whole - 1) * period)
        sampled = sampled - slope * (grid - grid[0])
    spectrum = np.fft.rfft(sampled) / points
    # Phase referred to the window's start
    return np.array([2 * spectrum[whole * n] for n in range(1, count + 1)])


def sidebands(gain_hz_per_volt, ripple, reference_hz, points=4096):
    """Spectrum of the oscillator's output phasor, relative to the carrier, at offsets of k f_ref.

    vctrl's ripple c_n at n f_ref (complex peak amplitudes) moves the frequency by Kvco c_n, so the
    phase carries beta_n = |Kvco c_n| / (n f_ref) at each harmonic. The output exp(j phi) over one
    reference period is transformed directly, so the harmonics' sidebands add with their phases, and
    for a lone first harmonic the line at f_ref is J1(beta_1)/J0(beta_1), about Kvco A1 / (2 f_ref).
    Returns (offsets k, amplitude ratios) for k = -points/2 .. points/2 - 1 without the carrier.
    """
    ripple = np.asarray(ripple, dtype=complex).ravel()
    if len(ripple) == 0 or not np.all(np.isfinite(ripple)):
        raise ValueError("sidebands needs finite ripple amplitudes")
    if not math.isfinite(gain_hz_per_volt) or gain_hz_per_volt == 0 or reference_hz <= 0:
        raise ValueError("sidebands needs a non-zero oscillator gain and a positive reference frequency")
    phase = np.linspace(0, 2 * math.pi, points, endpoint=False)
    excess = np.zeros(points)
    for n, amplitude in enumerate(ripple, start=1):
        # Frequency Kvco |c| cos(n w t + theta) integrates to Kvco |c| / (n f_ref) sin(n w t + theta)
        excess += gain_hz_per_volt * abs(amplitude) / (n * reference_hz) * np.sin(n * phase + np.angle(amplitude))
    lines = np.fft.fft(np.exp(1j * excess)) / points
    offsets = np.fft.fftfreq(points, 1.0 / points).astype(int)
    carrier = abs(lines[0])
    keep = offsets != 0
    return offsets[keep], np.abs(lines[keep]) / carrier


def spur_dbc(gain_hz_per_volt, ripple, reference_hz):
    """The largest reference spur (dBc) at any multiple of f_ref, from vctrl's harmonics by narrowband FM."""
    _, ratios = sidebands(gain_hz_per_volt, ripple, reference_hz)
    largest = float(np.max(ratios))
    return 20 * math.log10(largest) if largest > 0 else -math.inf


# Closed loop through a behavioural oscillator

OSCILLATOR_HZ = 2.4e9
DIVISION = 24
BITS = 4
LOOP_MAXSTEP = 200e-12
# tanh(35 sin) gives the divided clock edges of about 100 ps at 100 MHz
EDGE_SHARPNESS = 35


def tanh_clock(name, node, vdd, argument):
    """A B source with the behavioural divider's edges: vdd/2 (1 + tanh(35 sin(2 pi f_ref (argument)))).

    argument is an expression in seconds; each rising edge falls where it is a whole reference period.
    """
    return (f"{name} {node} 0 v = {vdd / 2:.6f} * (1 + tanh({EDGE_SHARPNESS} * sin(2 * pi * {1 / REFERENCE_PERIOD:.6e}"
            f" * ({argument}))))")


def loop_deck(setup, band, vlock, gain_hz_per_volt, start_error, cycles):
    """PFD, pump, filter and the bank's vctrl load, closed through a behavioural oscillator and divider.

    The oscillator stands outside the blocks under test. Its frequency is 2.4 GHz + gain (vctrl - vlock),
    and `advance` integrates how far (in ps) the divided clock's edges have moved ahead. The filter starts
    at vlock, and the first feedback edge leads the reference edge by start_error.
    """
    vdd = setup.vdd
    # Both clocks low at the operating point, since a flip-flop whose clock starts high can set at once
    first = REFERENCE_PERIOD / 4
    references = first + REFERENCE_PERIOD * np.arange(cycles)
    stop = references[-1] + REFERENCE_PERIOD / 2
    # The reference has the divided clock's edge shape, so that both input buffers see the same edges
    lines = [setup.includes(), SWEEP_OPTIONS, "", tanh_clock("bref", "ref_source", vdd, f"time - {first:.6e}"), ""]
    # The loop runs without forced time points: its edge offsets moved by under 0.5 ps without them.
    lines += pfd_pump_lines(setup)
    lines += ["", "* Filter, and the bank's varactors on vctrl with the tank at AC ground",
              "xfilter vctrl vdd 0 mazik_lf",
              "cwire_vctrl vctrl 0 20f"]
    for bit in range(BITS):
        lines.append(f"vband{bit} band{bit}_source 0 {vdd if band >> bit & 1 else 0:g}")
        lines.append(f"rband{bit} band{bit}_source band{bit} 1k")
    lines += ["xbank 0 0 vctrl band0 band1 band2 band3 vdd 0 mazik_bank", "",
              "* Behavioural oscillator and divider",
              f"badvance 0 advance i = {1e12 * gain_hz_per_volt / OSCILLATOR_HZ:.9e} * (v(vctrl) - {vlock:.6f})",
              "cadvance advance 0 1",
              "radvance advance 0 1e12",
              tanh_clock("bfb", "fb_source", vdd, f"time + v(advance) * 1e-12 + {start_error - first:.6e}"),
              "",
              f".ic v(vctrl)={vlock:.6f} v(xfilter.zero)={vlock:.6f} v(advance)=0",
              ".save v(ref_clk) v(fb_clk) v(vctrl) v(xfilter.zero) v(advance)"]
    control = [f"tran {min(LOOP_MAXSTEP, 10e-12):.3e} {stop:.9e} 0 {LOOP_MAXSTEP:.3e}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata loop.data v(ref_clk) v(fb_clk) v(vctrl) v(xfilter.zero) v(advance)"]
    return "\n".join(lines), "\n".join(control), references


def closed_loop(setup, band, vlock, gain_hz_per_volt, start_error=0.0, cycles=6, name="loop"):
    """Edge offsets (reference minus feedback at the flip-flops, one a cycle) and vctrl's record."""
    body, control, references = loop_deck(setup, band, vlock, gain_hz_per_volt, start_error, cycles)
    data = setup.folder / "loop.data"
    if data.exists():
        data.unlink()
    log = spice.run(setup, name, body, control)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, so the presets were dropped")
    return read_loop(data, setup.vdd, references[-1], name)


def read_loop(path, vdd, last_reference, name="loop"):
    """Edge offsets and the record of a closed-loop run's data file, refusing a run that stopped early."""
    time, columns = measure.read_wrdata(path, ["ref_clk", "fb_clk", "vctrl", "zero", "advance"], single_scale=True)
    if time[-1] < last_reference:
        raise BenchError(f"{name}: the run stopped at {time[-1] * 1e9:.2f} ns")
    offsets = edge_offsets(measure.edges(time, columns["ref_clk"], vdd / 2, "rise"),
                           measure.edges(time, columns["fb_clk"], vdd / 2, "rise"))
    return offsets, time, columns


def edge_offsets(reference_edges, feedback_edges, period=REFERENCE_PERIOD):
    """Reference edge minus its feedback edge for each reference edge, pairing edges within half a period."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if len(reference) == 0 or len(feedback) == 0:
        raise ValueError("edge_offsets needs reference and feedback edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise ValueError("edge times do not increase")
    offsets = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= period / 2:
            raise ValueError(f"no feedback edge within half a period of the reference edge at {edge * 1e9:.3f} ns")
        offsets.append(edge - nearest)
    return np.array(offsets)


# Locked offset with vctrl held

# The flip-flops' clocks switch about 0.1 ns after the inputs' edges, so the forced time points start
# before them and the edges at the flip-flops are resolved as finely as the pump's pulses
LOCKED_TICK_START = 0.05e-9
LOCKED_STEP = 20e-12


class LockedOffset(NamedTuple):
    offset: float          # s, reference minus feedback edge at the flip-flops where a cycle's net charge is zero
    error: float           # s, the same at the PFD's inputs, where the closed loop starts
    charge_at_zero: float  # C, a cycle's net charge at zero error at the inputs
    slope: float           # A, the secant's slope of charge against error
    flip_flop_offsets: tuple  # s, offset at the flip-flops in the cycle at zero error and the one at the step


def locked_deck(setup, vctrl, step=LOCKED_STEP):
    """PFD, pump and filter with vctrl held, clocked as in the closed loop: one cycle at zero error, one at step.

    Both clocks have the behavioural divider's tanh edges of loop_deck, and start low at the operating
    point with the first reference edge a quarter period in. The feedback clock moves `step` earlier in
    the middle of the first cycle's high phase, where the tanh is flat.
    """
    vdd = setup.vdd
    first = REFERENCE_PERIOD / 4
    switch = first + REFERENCE_PERIOD / 4
    references = first + REFERENCE_PERIOD * np.arange(2)
    lines = [setup.includes(), SWEEP_OPTIONS, "",
             tanh_clock("bref", "ref_source", vdd, f"time - {first:.6e}"),
             tanh_clock("bfb", "fb_source", vdd, f"time + (time > {switch:.6e} ? {step:.6e} : 0) - {first:.6e}"), ""]
    lines += pfd_pump_lines(setup) + [""] + tick_lines(references - np.array([0.0, step]), start=LOCKED_TICK_START)
    lines += ["", "* vctrl held, with the filter on it", f"vhold vctrl 0 dc {vctrl:.6f}", "xfilter vctrl vdd 0 mazik_lf",
              ".save i(vhold) v(ref_clk) v(fb_clk)"]
    stop = references[-1] + 3 * REFERENCE_PERIOD / 4 + EDGE
    control = [f"tran {10e-12:.3e} {stop:.9e} 0 {SWEEP_MAXSTEP:.3e}"]
    for k, edge in enumerate(references):
        start = edge - REFERENCE_PERIOD / 4
        control += [f"meas tran charge{k} integ i(vhold) from={start:.9e} to={start + REFERENCE_PERIOD:.9e}",
                    f"meas tran ref_edge{k} when v(ref_clk)={vdd / 2:.6f} rise=1 td={start:.9e}",
                    f"meas tran fb_edge{k} when v(fb_clk)={vdd / 2:.6f} rise=1 td={start:.9e}"]
    control += [f"print charge{k} ref_edge{k} fb_edge{k}" for k in range(2)]
    return "\n".join(lines), "\n".join(control)


def locked_offset(setup, vctrl, step=LOCKED_STEP, name="locked"):
    """Offset at the flip-flops at which a reference cycle's net charge into a held vctrl is zero.

    In lock the filter's capacitors hold their charge from cycle to cycle, so this is the closed loop's
    static offset, measured where the loop measures it (ref_clk minus fb_clk), without running the loop.
    The zero-charge error at the inputs comes from the secant through 0 and step, and the offset at the
    flip-flops from the line through the two cycles' offsets there.
    """
    body, control = locked_deck(setup, vctrl, step)
    log = spice.run(setup, name, body, control)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, so the flip-flops' preset was dropped")
    return read_locked(log, step, name)


def read_measures(log, wanted, name):
    """The named measures of a log, refusing one that failed or is missing."""
    failed = re.findall(rf"(?im)^.*\b({'|'.join(wanted)})\b.*(?:fail|out of interval|error).*$", log)
    if failed:
        raise BenchError(f"{name}: measure {failed[0]} failed")
    found = spice.values(log)
    missing = [word for word in wanted if word not in found]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    return found


def read_locked(log, step, name="locked"):
    """The LockedOffset of a locked_deck run's log, refusing a failed or missing measure."""
    found = read_measures(log, [f"{kind}{k}" for k in range(2) for kind in ("charge", "ref_edge", "fb_edge")], name)
    charges = [found[f"charge{k}"] for k in range(2)]
    offsets = tuple(found[f"ref_edge{k}"] - found[f"fb_edge{k}"] for k in range(2))
    error, slope = zero_crossing(step, charges[0], charges[1])
    offset = offsets[0] + (offsets[1] - offsets[0]) * error / step
    return LockedOffset(offset, error, charges[0], slope, offsets)


# Static phase error at the PFD's pins, with fb from the divide-by-three

# fb comes from the divide-by-three as the top level connects it, clocked at 300 MHz through a clock
# buffer, and ref_in from a linear edge through 50 Ohm. The top level loads phase_wide with one inv_1.
DIVIDER_CLOCK_FIRST = 1e-9
PIN_KIT_CELLS = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1")
PIN_STEP = 20e-12
PIN_TICK_START = -0.2e-9
# A warm-up cycle, then the two measured cycles of the secant
PIN_CYCLES = 3


class PinOffset(NamedTuple):
    offset: float          # s, fb minus ref_in at vdd/2 at the PFD's pins where a cycle's net charge is zero
    reference_rise: float  # s, 20 to 80% rise at ref_in
    feedback_rise: float   # s, the same at fb
    slope: float           # A, the secant's slope of charge against the feedback clock's lead
    flip_flop_offset: float  # s, ref_clk minus fb_clk at the same zero, as the pump bench's row reads it


def divider_lines(setup):
    """The divide-by-three clocked at 300 MHz through a clkbuf_4, started in its state 00."""
    vdd, period = setup.vdd, REFERENCE_PERIOD / 3
    return [
        "* Divide-by-three, clocked at 300 MHz through a clock buffer",
        f"vclock clock_source 0 pulse(0 {vdd:g} {DIVIDER_CLOCK_FIRST - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        "xclock clock_source 0 0 vdd vdd div8 sky130_fd_sc_hd__clkbuf_4",
        "xdiv3 div8 fb vdd 0 mazik_tspc_div3",
        "cwire_div8 div8 0 5f",
        "* With Q1 and Q2 low, fb first rises on the second clock edge",
        ".ic v(xdiv3.q1b)={vdd} v(xdiv3.q2b)={vdd}",
    ]


def pin_lines(setup, reference):
    """Bias, PFD and pump with fb from the divide-by-three and ref_source driven by the source `reference`."""
    lines = [setup.includes(), SWEEP_OPTIONS, "", "* Reference", f"vref ref_source 0 {reference}", ""]
    lines += divider_lines(setup) + [""]
    return lines + pfd_pump_lines(setup, feedback_source=False, wide_load=PIN_KIT_CELLS[1]) + [""]


def feedback_edges(setup, count=PIN_CYCLES, name="feedback_edges"):
    """Rising edges of fb at vdd/2 (s), with ref_in held low, refused unless a reference period apart."""
    lines = pin_lines(setup, "0") + ["* fb's timing does not depend on the held vctrl", "vhold vctrl 0 dc 0.9", ".save v(fb)"]
    stop = DIVIDER_CLOCK_FIRST + count * REFERENCE_PERIOD
    control = [f"tran {10e-12:.3e} {stop:.9e} 0 {SWEEP_MAXSTEP:.3e}"]
    control += [f"meas tran fb_edge{k} when v(fb)={setup.vdd / 2:.6f} rise={k + 1}" for k in range(count)]
    control += [f"print fb_edge{k}" for k in range(count)]
    log = spice.run(setup, name, "\n".join(lines), "\n".join(control))
    found = read_measures(log, [f"fb_edge{k}" for k in range(count)], name)
    edges = np.array([found[f"fb_edge{k}"] for k in range(count)])
    if np.any(np.abs(np.diff(edges) - REFERENCE_PERIOD) > 10e-12):
        raise BenchError(f"{name}: fb's edges are not a reference period apart ({np.diff(edges) * 1e9} ns)")
    return edges


def pin_deck(setup, vctrl, ramp, feedbacks, offsets):
    """PFD, pump and filter with vctrl held, fb from the divide-by-three and ref_in a linear edge of `ramp` (0 to
    vdd) through 50 Ohm, each reference edge placed `offset` after its feedback edge (fb minus ref_in)."""
    vdd = setup.vdd
    references = np.asarray(feedbacks) - np.asarray(offsets)
    lines = pin_lines(setup, pwl(clock_points(references, vdd, edge=ramp)))
    lines += tick_lines(references, start=PIN_TICK_START)
    lines += ["", "* vctrl held, with the filter on it", f"vhold vctrl 0 dc {vctrl:.6f}", "xfilter vctrl vdd 0 mazik_lf",
              ".save i(vhold) v(ref_in) v(fb) v(ref_clk) v(fb_clk)"]
    stop = references[-1] + 3 * REFERENCE_PERIOD / 4 + ramp
    control = [f"tran {10e-12:.3e} {stop:.9e} 0 {SWEEP_MAXSTEP:.3e}"]
    low, high, middle = 0.2 * vdd, 0.8 * vdd, vdd / 2
    for k, edge in enumerate(references):
        start = edge - REFERENCE_PERIOD / 4
        control += [f"meas tran charge{k} integ i(vhold) from={start:.9e} to={start + REFERENCE_PERIOD:.9e}"]
        for pin, node in (("ref", "ref_in"), ("fb", "fb")):
            control += [f"meas tran {pin}_pin{k} when v({node})={middle:.6f} rise=1 td={start:.9e}",
                        f"meas tran {pin}_rise{k} trig v({node}) val={low:.6f} rise=1 td={start:.9e} "
                        f"targ v({node}) val={high:.6f} rise=1 td={start:.9e}",
                        f"meas tran {pin}_edge{k} when v({pin}_clk)={middle:.6f} rise=1 td={start:.9e}"]
    control += [f"print charge{k} ref_pin{k} fb_pin{k} ref_rise{k} fb_rise{k} ref_edge{k} fb_edge{k}"
                for k in range(len(references))]
    return "\n".join(lines), "\n".join(control)


def pin_offset(setup, vctrl, ramp, feedbacks, centre, step=PIN_STEP, name="pin_offset"):
    """Offset fb minus ref_in at the PFD's pins at which a reference cycle's net charge into a held vctrl is zero.

    The measured cycles lie step/2 either side of `centre`, after a warm-up cycle at the first of them, and
    the zero comes from the secant through the offsets measured at the pins.
    """
    offsets = [centre - step / 2] * (PIN_CYCLES - 1) + [centre + step / 2]
    body, control = pin_deck(setup, vctrl, ramp, feedbacks[:PIN_CYCLES], offsets)
    log = spice.run(setup, name, body, control)
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, so the flip-flops' and divider's presets were dropped")
    return read_pins(log, name)


def read_pins(log, name="pin_offset"):
    """The PinOffset of a pin_deck run's log, from its last two cycles."""
    kinds = ("charge", "ref_pin", "fb_pin", "ref_rise", "fb_rise", "ref_edge", "fb_edge")
    found = read_measures(log, [f"{kind}{k}" for k in range(PIN_CYCLES) for kind in kinds], name)
    first, second = PIN_CYCLES - 2, PIN_CYCLES - 1
    offsets = [found[f"fb_pin{k}"] - found[f"ref_pin{k}"] for k in (first, second)]
    inner = [found[f"ref_edge{k}"] - found[f"fb_edge{k}"] for k in (first, second)]
    # The charge rises as the feedback clock leads, that is as fb minus ref_in falls
    lead, slope = zero_crossing(offsets[0] - offsets[1], found[f"charge{first}"], found[f"charge{second}"])
    fraction = lead / (offsets[0] - offsets[1])
    return PinOffset(offsets[0] - lead, found[f"ref_rise{first}"], found[f"fb_rise{first}"], slope,
                     inner[0] + (inner[1] - inner[0]) * fraction)


# Lock point of the transistor oscillator

LOCK_STOP = 11.5e-9
LOCK_STEP = 7e-12
# Rising zero crossings of the tank's differential voltage that bound the frequency measurement.
# The 12th comes after 4.4 ns even at 2.7 GHz, once the start-up kick has grown into a steady swing.
LOCK_CROSSINGS = (12, 24)
# A mismatch sample's band search counts earlier and stops sooner. At typical, band 8 at park read
# 0.6 MHz higher from the 8th to the 16th crossing than from the 12th to the 24th, with the swing settled
# by the 8th; the 16th still comes before 7.7 ns down to 2.09 GHz, as the 24th before 11.5 ns.
GUESS_CROSSINGS = (8, 16)
GUESS_STOP = 7.7e-9

# A search trial that reads more than EARLY_MARGIN_HZ under the threshold over the 3rd to 9th crossing is
# refused there, since its later crossings cannot bring it over. Every other trial runs to its last
# crossing and is judged there as before. vctrl recovers from the start-up's dip meanwhile, so the early
# reading mostly lies above the full one, from 1.6 MHz under to 5.0 MHz over it in the trials that ran on
# (20 samples at each corner). The bench fails where a trial that ran on read more than half the margin low.
EARLY_CROSSINGS = (3, 9)
EARLY_MARGIN_HZ = 10e6
# First stop of a transient, where the wanted crossing would fall at 2.7 GHz; then resumed at its own period
FASTEST_HZ = 2.7e9

# The logic keeps a bit when the divided count over 256 reference cycles exceeds 764, half a band
# step below 768, so the search ends on the band nearest the target at park.
SEARCH_THRESHOLD_HZ = 764 / 256 * 8 * 100e6


class Search:
    """The band search's trials in an open oscillator session (vco.Session). Each trial is a transient from
    the operating point that stops once its last counted crossing of the tank is in."""

    def __init__(self, oscillator):
        self.oscillator, self.name = oscillator, oscillator.tag
        self.park = oscillator.park
        self.early_errors = []

    @property
    def simulated(self):
        return self.oscillator.simulated

    def trial(self, code, vctrl, crossings, stop, threshold=None):
        """Frequency (Hz) between the given rising crossings with the band and vctrl set, from the operating point.

        With a threshold the trial first runs to EARLY_CROSSINGS, and ends there with that reading when it
        lies more than EARLY_MARGIN_HZ under the threshold.
        """
        self.oscillator.tune(code, f"{vctrl:.10g}")
        first, last = crossings
        early, edges = None, ()
        if threshold is not None and EARLY_CROSSINGS[1] < last:
            edges = self._run_to(EARLY_CROSSINGS[1], stop, start=True)
            early = count_frequency(edges, EARLY_CROSSINGS)
            if early < threshold - EARLY_MARGIN_HZ:
                self.oscillator.end()
                return early
        edges = self._run_to(last, stop, start=early is None, edges=edges)
        frequency = count_frequency(edges, crossings)
        if early is not None:
            self.early_errors.append(early - frequency)
            if frequency - early > EARLY_MARGIN_HZ / 2:
                raise BenchError(f"{self.name}: band {code} read {early / 1e6:.2f} MHz over crossings {EARLY_CROSSINGS} "
                                 f"and {frequency / 1e6:.2f} MHz over {crossings}, more than half the early margin low")
        self.oscillator.end()
        return frequency

    def _run_to(self, crossing, stop, start, edges=()):
        """Edges of the tank once the given rising crossing is in. A new transient first stops where the
        crossing would come at FASTEST_HZ, a resumed one at the period of the edges already found."""
        until = max((crossing + 1) / FASTEST_HZ, 2 * LOCK_STEP) if start else None
        edges = self.oscillator.run_to(crossing, stop, LOCK_STEP, until, start=start, edges=edges)
        if len(edges) < crossing:
            raise BenchError(f"{self.name}: {len(edges)} rising crossings of the tank by {stop * 1e9:.2f} ns, "
                             f"not {crossing}; see {self.oscillator.session.log}")
        return edges


def count_frequency(edges, crossings):
    """Frequency (Hz) from the first to the last of the given rising crossings, counted from 1."""
    first, last = crossings
    if len(edges) < last or not 1 <= first < last:
        raise BenchError(f"{len(edges)} rising crossings, and crossings {first} to {last} are counted")
    return (last - first) / (edges[last - 1] - edges[first - 1])


def band_search(search, threshold, crossings, stop):
    """The logic's binary search at park, MSB first: (code, its frequency at park, each trial's frequency).

    The found code is the trial of its lowest set bit, so that trial's frequency is the code's own.
    Code 0 is never a trial of its own and runs last when it is found.
    """
    code, frequency, trials = 0, None, {}
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        trials[trial] = search.trial(trial, search.park, crossings, stop, threshold)
        if trials[trial] > threshold:
            code, frequency = trial, trials[trial]
    if code == 0:
        frequency = trials[0] = search.trial(0, search.park, crossings, stop)
    return code, frequency, trials


class LockPoint(NamedTuple):
    band: int
    vctrl: float          # V, the lock point, or its guess in a mismatch sample
    gain: float           # Hz/V at the lock point, or None where it is guessed
    park: float           # V
    simulated: float      # s, the oscillator transients' total length
    early_error: float    # Hz, the early reading less the full one, least over the trials that ran on, or 0


def _lock_point(search, code, vctrl, gain):
    errors = search.early_errors
    return LockPoint(code, vctrl, gain, search.park, search.simulated, min(errors) if errors else 0.0)


def _checked(frequencies):
    if not all(1.5e9 < value < 3.5e9 for value in frequencies):
        raise BenchError(f"lock point: an oscillator frequency lies outside 1.5 to 3.5 GHz ({list(frequencies)})")


def lock_estimate(setup, target_hz=OSCILLATOR_HZ, step=0.03, guess_gain=-100e6):
    """Band, lock vctrl, gain (Hz/V) and park voltage of the transistor oscillator with its divider load.

    The band is searched at park as the logic does (binary, MSB first, with its half-step threshold).
    Two transients 2 x step apart about a lock point guessed with a typical gain give the gain and the
    vctrl that reaches the target. Every transient runs in one ngspice session, since each process
    spends about a second on the kit's models and the operating point.
    """
    from mazik import vco
    threshold = SEARCH_THRESHOLD_HZ * target_hz / OSCILLATOR_HZ
    with vco.Session(setup, "lock") as oscillator:
        search = Search(oscillator)
        code, frequency, _ = band_search(search, threshold, LOCK_CROSSINGS, LOCK_STOP)
        guess = search.park + (target_hz - frequency) / guess_gain
        below = search.trial(code, guess - step, LOCK_CROSSINGS, LOCK_STOP)
        above = search.trial(code, guess + step, LOCK_CROSSINGS, LOCK_STOP)
    _checked([frequency, below, above])
    gain = (above - below) / (2 * step)
    if not gain < 0:
        raise BenchError(f"oscillator gain near lock is {gain / 1e6:.1f} MHz/V, not negative")
    vlock = guess + (target_hz - (below + above) / 2) / gain
    return _lock_point(search, code, vlock, gain)


def lock_guess(setup, target_hz=OSCILLATOR_HZ, guess_gain=-100e6, crossings=GUESS_CROSSINGS, stop=GUESS_STOP):
    """Band, lock vctrl guessed from the band's frequency at park, and park voltage, for a mismatch sample.

    The band search is lock_estimate's, on the transistor oscillator with its divider load, with shorter
    transients and without the two about the lock point: the guess takes the typical gain from park to
    the target. Nominal runs at the three corners put it 2 to 9 mV from lock_estimate's lock point, where
    the static offset moved by 0.06 to 0.27 ps per 10 mV at typical (four seeds, 0.86 to 0.96 V).
    """
    from mazik import vco
    threshold = SEARCH_THRESHOLD_HZ * target_hz / OSCILLATOR_HZ
    with vco.Session(setup, "lock") as oscillator:
        search = Search(oscillator)
        code, frequency, _ = band_search(search, threshold, crossings, stop)
    _checked([frequency])
    return _lock_point(search, code, search.park + (target_hz - frequency) / guess_gain, None)
