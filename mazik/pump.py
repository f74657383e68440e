"""PFD and pump: charge against phase error, spur from vctrl ripple, locked edge offset."""

import math

import numpy as np

from mazik import measure, spice

REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 50
FIRST_EDGE = 5e-9

# Cycles run at each phase error before the measured one, so that the replica node repeats
SETTLE_CYCLES = 2

# The default trtol of 7 moved each cycle's charge by up to 2 fC as the largest step went from 10 to
# 200 ps. With trtol 1 the charge holds within 0.15 fC from 10 ps to 1 ns, and 200 ps is 3.5 times
# faster than 10 ps.
SWEEP_OPTIONS = ".options method=trap trtol=1"
SWEEP_MAXSTEP = 200e-12


class BenchError(RuntimeError):
    pass


def pwl(points):
    words = [f"{time:.9e} {level:.6g}" for time, level in points]
    return "pwl(" + "\n+ ".join(" ".join(words[k:k + 8]) for k in range(0, len(words), 8)) + ")"


def clock_points(rises, vdd, period=REFERENCE_PERIOD):
    """Half-period pulses with 100 ps edges, each rising edge's mid-point at the given time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def pfd_pump_lines(setup, vctrl_node="vctrl"):
    """Bias, PFD and pump with the loads that they have in the PLL. The stimulus drives ref_source and fb_source."""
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
        f"rfb fb_source fb {SOURCE_OHMS}",
        "",
        "* PFD and pump",
        "xpfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide vdd 0 mazik_pfd",
        f"xpump up upb dn dnb {vctrl_node} park vpark ib_cp pump_en vdd 0 mazik_cp",
        "",
        "* The logic's clock and flag inputs",
        "xlogic_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkinv_8",
        "xlogic_fb fb_clk 0 0 vdd vdd fb_logic sky130_fd_sc_hd__clkinv_8",
        "xlogic_wide phase_wide 0 0 vdd vdd wide_logic sky130_fd_sc_hd__clkinv_8",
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


def sweep_plan(errors_s, settle=SETTLE_CYCLES, period=REFERENCE_PERIOD):
    """Reference and feedback rising edges, and the reference edge of each measured cycle.

    Each error runs for settle + 1 cycles and the last one is measured. The first error runs four more
    cycles, since the pump's replica node starts from its operating point.
    """
    references, feedbacks, measured = [], [], []
    edge = FIRST_EDGE
    for k, error in enumerate(errors_s):
        for _ in range(settle + 1 + (4 if k == 0 else 0)):
            references.append(edge)
            feedbacks.append(edge - error)
            edge += period
        measured.append(references[-1])
    return np.array(references), np.array(feedbacks), np.array(measured)


def charge_sweep(setup, errors_s, vctrl, settle=SETTLE_CYCLES, name="charge_sweep", maxstep=SWEEP_MAXSTEP):
    """Net charge (C) that one reference cycle delivers into vctrl at each phase error, vctrl held.

    The phase error is the reference edge minus the feedback edge at the PFD's inputs, in seconds, so a
    positive error is a leading feedback clock, which widens DN. DN sources current into vctrl, so the
    charge rises with the error, and its slope over 2 pi is the PFD and pump gain in A/rad.
    """
    errors = np.asarray(errors_s, dtype=float).ravel()
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("charge_sweep needs finite phase errors")
    if np.any(np.abs(errors) > REFERENCE_PERIOD / 4):
        raise ValueError("charge_sweep takes phase errors within a quarter of the reference period")
    vdd = setup.vdd
    references, feedbacks, measured = sweep_plan(errors, settle)
    stop = references[-1] + REFERENCE_PERIOD / 2 + EDGE

    lines = [setup.includes(), SWEEP_OPTIONS, ""]
    lines += [f"vref ref_source 0 {pwl(clock_points(references, vdd))}",
              f"vfb fb_source 0 {pwl(clock_points(feedbacks, vdd))}", ""]
    lines += pfd_pump_lines(setup)
    lines += ["", "* vctrl held, with the filter on it", f"vhold vctrl 0 dc {vctrl:.6f}", "xfilter vctrl vdd 0 mazik_lf",
              ".save i(vhold)"]
    control = [f"tran {min(maxstep, 10e-12):.3e} {stop:.9e} 0 {maxstep:.3e}"]
    for k, edge in enumerate(measured):
        control += [f"meas tran charge{k} integ i(vhold) from={edge - REFERENCE_PERIOD / 2:.9e} to={edge + REFERENCE_PERIOD / 2:.9e}"]
    control += [f"print charge{k}" for k in range(len(measured))]
    log = spice.run(setup, name, "\n".join(lines), "\n".join(control))
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, so the flip-flops' preset was dropped")
    found = spice.values(log)
    missing = [f"charge{k}" for k in range(len(measured)) if f"charge{k}" not in found]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing[:4])}")
    return np.array([found[f"charge{k}"] for k in range(len(measured))])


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

def harmonics(time, values, fundamental, count, cycles=None):
    """Complex peak amplitudes (A_n e^(j theta_n), cosine phase) of the first harmonics of a waveform.

    The record is resampled uniformly over its last whole periods (all of them, or the last `cycles`),
    and each harmonic is the Fourier coefficient of that window.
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
    points = max(64 * count * whole, 256)
    grid = start + np.arange(points) * (whole * period / points)
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / points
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
