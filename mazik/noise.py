"""Noise budget sources (oscillator phase noise, pump and R1 noise) and supply pushing, all estimates."""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mazik import measure, spice

BITS = 4
TARGET = 2.4e9
REFERENCE = 100e6
OFFSETS = np.logspace(3, 8, 51)
KIT_RESISTOR = "sky130_fd_pr__res_high_po w=1.41 l=4"

# Impulse sensitivity transient
# Eight cycles between kicks are one more than kick_shifts needs for the recovery and four crossings on
# either side. Against ten cycles, the jitter moved by 0.02% at typical.
KICK_PHASES = 16
KICK_SPACING = 8
RECOVERY = 3
# About 1% of q_max, small enough that opposite kicks give opposite shifts within a few percent
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
ISF_SETTLE = 20e-9
ISF_STEPS = 200
HARMONICS = 6
NONLINEARITY_LIMIT = 0.2

# Frozen bias points
NOISE_POINTS = 24
NOISE_DECADES = 6
TAIL_STEP = 8e-6
TAIL_STEPS = 100
TAIL_STOP = 40e-9
TAIL_SETTLE = 15e-9
# Generators whose noise reaches the tank as tail current: the bias cell's and the core's devices and resistors
# outside the pair (ngspice names a MOS generator onoise.m.PATH and a resistor's onoise_r.PATH)
TAIL_PATH = re.compile(r"^onoise[._][mr]\.(xbias\.|xvco\.xcore\.x(?!pair_))")

# Pump and filter sweeps
PUMP_SWEEP = (1e3, 10e9)
PUMP_POINTS_PER_DECADE = 10
FILTER_SWEEP = (1e3, 1e9)

# Supply pushing
PUSH_AMPLITUDE = 10e-3
PUSH_TONE = 10e6
PUSH_CYCLES = 2
# Two carrier cycles past the last tone cycle, so that the crossings span whole cycles of the tone
PUSH_TAIL = 2 / TARGET
PUSH_SETTLE = 20e-9
PUSH_START = 15e-9
PUSH_DIP_WINDOW = 5e-9
PUSH_STEPS = 50
PUSH_DRIFT_ORDER = 4
PUSH_ERROR_LIMIT = 0.05

# Estimated wire loads, as in netlist/pll.sp
WIRES = [("tank_p", "10f"), ("tank_n", "10f"), ("i_p", "10f"), ("i_n", "10f"), ("q_p", "10f"), ("q_n", "10f"),
         ("vctrl", "20f"), ("ib_vco", "20f"), ("ib_cp", "20f"), ("ib_div", "20f"), ("ib_buf", "30f"), ("vpark", "10f")]


class NoiseError(RuntimeError):
    pass


class Spectrum(NamedTuple):
    """A one-sided power spectral density on a frequency grid, read between points on log-log axes."""

    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        return log_interpolate(frequency, self.frequency, self.density)


class KickResponse(NamedTuple):
    phase: np.ndarray
    shift: np.ndarray
    residual: float
    period: float


@dataclass
class OscillatorNoise:
    """Free-running phase noise of the oscillator at one lock point, with the figures behind it.

    phase_noise is L(offset) in dBc/Hz on offsets, the power sum of three parts (linear, 1/Hz): carrier_part
    (every source's noise near the carrier through Γ_rms,eff), direct_part (flicker of the sources that
    drive the tank directly, through Γ_dc,eff) and tail_part (all baseband noise of the tail current, through
    the measured static sensitivity). isf_phase and isf give the normalised impulse sensitivity function Γ
    at the kick phases (radians from the rising zero crossing of tank_p - tank_n). point_phase and white give
    the tank's differential short-circuit current noise near the carrier at the frozen bias points (A²/Hz).
    tail_density is the tail path's baseband noise referred to the ib_vco current (A²/Hz), tail_sources the
    same by generator, and
    tail_sensitivity the frequency's slope against that current (Hz/A). The result is an estimate.
    """

    offsets: np.ndarray
    phase_noise: np.ndarray
    carrier_part: np.ndarray
    direct_part: np.ndarray
    tail_part: np.ndarray
    frequency: float
    amplitude: float
    q_max: float
    gamma_rms: float
    gamma_dc: float
    gamma_rms_effective: float
    flicker_corner: float
    kick_charge: float
    nonlinearity: float
    isf_phase: np.ndarray
    isf: np.ndarray
    isf_coefficients: np.ndarray
    point_phase: np.ndarray
    white: np.ndarray
    tail_density: "Spectrum"
    tail_sources: dict
    tail_sensitivity: float

    def __call__(self, offset):
        """L(offset) in dBc/Hz, read between grid points on a log axis."""
        return 10 * np.log10(log_interpolate(offset, self.offsets, 10 ** (self.phase_noise / 10)))


# Helpers

def log_interpolate(x, grid, values):
    """Interpolate positive values on log-log axes, extending the end slopes beyond the grid."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if grid.ndim != 1 or len(grid) < 2 or grid.shape != values.shape:
        raise ValueError("interpolation needs at least two points of matching grid and values")
    if np.any(grid <= 0) or np.any(values <= 0) or np.any(np.diff(grid) <= 0):
        raise ValueError("log interpolation needs increasing positive grid points and positive values")
    lx, lg, lv = np.log10(np.asarray(x, float)), np.log10(grid), np.log10(values)
    inside = np.interp(lx, lg, lv)
    low = lv[0] + (lx - lg[0]) * (lv[1] - lv[0]) / (lg[1] - lg[0])
    high = lv[-1] + (lx - lg[-1]) * (lv[-1] - lv[-2]) / (lg[-1] - lg[-2])
    return 10 ** np.where(lx < lg[0], low, np.where(lx > lg[-1], high, inside))


def read_raw(path):
    """Read an ngspice ASCII raw file of real vectors into {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    if "Flags: real" not in lines:
        raise NoiseError(f"{path}: only real raw files are read")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers where {points * (count + 1)} were expected (truncated?)")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: non-numeric values") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: non-finite values")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    return {name: table[:, 1 + k] for k, name in enumerate(names)}


def coil_henries():
    """Differential inductance of the coil model, its two halves in series."""
    text = (spice.ROOT / "models" / "coil.sp").read_text()
    match = re.search(r"(?im)^\.param\s+half\s*=\s*([0-9.]+(?:e[-+]?\d+)?)\s*(n|p|u)?\s*$", text)
    if not match:
        raise NoiseError("models/coil.sp gives no half inductance")
    return 2 * float(match[1]) * {"n": 1e-9, "p": 1e-12, "u": 1e-6, None: 1.0}[match[2] and match[2].lower()]


# Decks

def oscillator_lines(setup, code, supply="{vdd}"):
    """The oscillator with its bias and the CML divider as its load. en and the band bits follow vdd."""
    lines = [setup.includes("models/coil.sp", "netlist/vco.sp"), "",
             "* Supply",
             f"vsupply vdd 0 {supply}", "",
             "* Oscillator, bias and divider load",
             "xvco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 mazik_vco",
             "xbias en ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias",
             "xdivider tank_p tank_n i_p i_n q_p q_n ib_div vdd 0 mazik_cml_div2", "",
             "* Enable and band from the logic's rails",
             f"xen_source vdd en 0 {KIT_RESISTOR}"]
    for bit in range(BITS):
        rail = "vdd" if code >> bit & 1 else "0"
        lines.append(f"xband{bit}_source {rail} band{bit} 0 {KIT_RESISTOR}")
    lines += ["", "* Estimated wire loads"] + [f"cwire_{node} {node} 0 {load}" for node, load in WIRES]
    return lines


def locked_lines(vctrl):
    """The idle pump and the filter on vctrl, as between corrections in lock. vctrl starts at its lock value."""
    return ["", "* Idle pump and filter",
            "xpump up upb dn dnb vctrl park vpark ib_cp en vdd 0 mazik_cp",
            "xfilter vctrl vdd 0 mazik_lf",
            f"xup_source 0 up 0 {KIT_RESISTOR}",
            f"xupb_source vdd upb 0 {KIT_RESISTOR}",
            f"xdn_source 0 dn 0 {KIT_RESISTOR}",
            f"xdnb_source vdd dnb 0 {KIT_RESISTOR}",
            f"xpark_source 0 park 0 {KIT_RESISTOR}",
            f".ic v(tank_p)=0.05 v(tank_n)=-0.05 v(vctrl)={vctrl:.5f}"]


def held_lines(vctrl):
    """vctrl from a source behind a kit resistor, with a MIM part of the filter's C2, as in the vco bench."""
    return ["", "* Control voltage behind 1.2 kOhm",
            f"vvctrl vctrl_source 0 dc {vctrl:.5f}",
            f"xvctrl_source vctrl_source vctrl 0 {KIT_RESISTOR}",
            "xvctrl_hold vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5",
            ".ic v(tank_p)=0.05 v(tank_n)=-0.05"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


# Impulse sensitivity function

def kick_plan(period):
    """Centre time and sign of every kick: each of KICK_PHASES phases once with each sign."""
    times, signs = [], []
    for k in range(2 * KICK_PHASES):
        times.append(ISF_SETTLE + (k + 1) * KICK_SPACING * period + (k // 2) * period / KICK_PHASES)
        signs.append(1.0 if k % 2 == 0 else -1.0)
    return np.array(times), np.array(signs)


def kick_source(times, signs, charge):
    """A differential current source that pushes the charge into tank_p and pulls it from tank_n at each kick."""
    peak = charge / KICK_WIDTH
    points = [(0.0, 0.0)]
    for centre, sign in zip(times, signs):
        start = centre - KICK_WIDTH
        points += [(start, 0.0), (centre, sign * peak), (centre + KICK_WIDTH, 0.0)]
    return f"ikick tank_n tank_p {pwl(points)}"


def kick_shifts(time, differential, kick_times, period_guess, recovery=RECOVERY):
    """Phase shift of each kick, and the phase at which it landed, from the zero crossings.

    Each kick is fitted on its own, over the crossings from `recovery` cycles after the kick before it to the
    kick after it, leaving out the `recovery` cycles after the kick itself while the amplitude settles.
    Rising and falling crossings are fitted together as t = t0 + m T + c m² + Δt (after the kick), so
    the oscillator's slow drift stays out of Δt. The shift in radians is -2π Δt / T, so a kick that advances
    the waveform gives a positive shift. The phase is measured from the rising crossing before the kick.
    """
    time, differential = np.asarray(time, float), np.asarray(differential, float)
    kick_times = np.asarray(kick_times, float)
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be given in increasing order")
    spacing = np.diff(kick_times).min() if len(kick_times) > 1 else KICK_SPACING * period_guess
    if spacing < (recovery + 4) * period_guess:
        raise NoiseError("kicks are too close for the amplitude to recover between them")
    late = time >= kick_times[0] - spacing
    crossings = []
    for direction in ("rise", "fall"):
        found = measure.edges(time[late], differential[late], 0.0, direction,
                              minimum=int(0.9 * (kick_times[-1] - kick_times[0] + spacing) / period_guess))
        steps = np.diff(found)
        if np.any(steps < 0.5 * period_guess) or np.any(steps > 1.5 * period_guess):
            raise NoiseError("zero crossings are not one a cycle; the oscillation is broken or the period guess wrong")
        crossings.append(found)
    crossing = np.concatenate(crossings)
    kind = np.concatenate([np.zeros(len(crossings[0])), np.ones(len(crossings[1]))])
    cycle = np.concatenate([np.arange(len(found), dtype=float) for found in crossings])
    if crossing.max() < kick_times[-1] + (recovery + 3) * period_guess:
        raise NoiseError("the record ends before the last kick has been measured")

    phases, delays, periods, residuals = [], [], [], []
    for k, centre in enumerate(kick_times):
        begin = kick_times[k - 1] + recovery * period_guess if k else centre - spacing
        end = kick_times[k + 1] - 2 * KICK_WIDTH if k + 1 < len(kick_times) else centre + spacing
        quiet = (crossing > begin) & (crossing < end)
        quiet &= ~((crossing > centre - 2 * KICK_WIDTH) & (crossing < centre + recovery * period_guess))
        before, after = quiet & (crossing < centre), quiet & (crossing > centre)
        if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
            raise NoiseError(f"too few zero crossings around the kick at {centre:.4g} s")
        middle = cycle[quiet].mean()
        width = np.ptp(cycle[quiet]) + 1
        offset = cycle[quiet] - middle
        matrix = np.column_stack([kind[quiet] == 0, kind[quiet] == 1, offset, offset ** 2 / width,
                                  crossing[quiet] > centre]).astype(float)
        solution, *_ = np.linalg.lstsq(matrix, crossing[quiet], rcond=None)
        residuals.append(np.sqrt(np.mean((matrix @ solution - crossing[quiet]) ** 2)))
        rising_start, _, period, curve, delay = solution
        periods.append(period)
        delays.append(delay)

        # Phase against the rising crossings the fit predicts before the kick
        offset = cycle[kind == 0] - middle
        predicted = rising_start + offset * period + offset ** 2 / width * curve
        m = int(np.searchsorted(predicted, centre)) - 1
        if m < 0 or m + 1 >= len(predicted):
            raise NoiseError(f"kick at {centre:.4g} s lies outside the crossings")
        phases.append(2 * math.pi * (centre - predicted[m]) / (predicted[m + 1] - predicted[m]))
    period = float(np.median(periods))
    return KickResponse(np.array(phases), -2 * math.pi * np.array(delays) / period,
                        float(np.sqrt(np.mean(np.square(residuals)))), period)


def isf_fit(phase, sensitivity, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a periodic function sampled at the given phases."""
    phase, sensitivity = np.asarray(phase, float), np.asarray(sensitivity, float)
    if len(phase) < 2 * harmonics + 1:
        raise NoiseError(f"{len(phase)} samples cannot fit {harmonics} harmonics")
    matrix = fourier_matrix(phase, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, sensitivity, rcond=None)
    return coefficients


def fourier_matrix(phase, harmonics):
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    return np.column_stack(columns)


def isf_at(coefficients, phase):
    phase = np.asarray(phase, float)
    return fourier_matrix(phase, (len(coefficients) - 1) // 2) @ coefficients


def isf_run(setup, code, vctrl, period=1 / TARGET):
    """One transient of the oscillator at its lock point with 2 x KICK_PHASES small differential charge kicks.

    vctrl is held as in the vco bench, so that it settles within the first cycles and the kicks see a steady
    oscillator.
    """
    times, signs = kick_plan(period)
    stop = times[-1] + KICK_SPACING * period
    step = period / ISF_STEPS
    lines = oscillator_lines(setup, code) + held_lines(vctrl)
    lines += ["", "* Charge kicks", kick_source(times, signs, KICK_CHARGE), ".options method=trap",
              ".save v(tank_p) v(tank_n) v(vctrl)"]
    name = "isf"
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
               f"wrdata {name}.txt v(tank_p) v(tank_n) v(vctrl)"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    time, columns = measure.read_wrdata(data, ["tank_p", "tank_n", "vctrl"])
    if time[-1] < stop * 0.999:
        raise NoiseError(f"{name}: transient stopped at {time[-1]:.4g} s")
    return time, columns, times, signs


def sensitivity(response, signs, charge):
    """Phase shift per unit charge (rad/C) at each kick, and the even part of the ± pairs against the odd part.

    Kicks come in pairs of opposite sign at the same phase, so the odd part of each pair is the linear
    response and the even part is what a kick that is not small adds.
    """
    signs = np.asarray(signs, float)
    shift = response.shift
    if len(shift) % 2 or np.any(signs[0::2] != 1) or np.any(signs[1::2] != -1):
        raise NoiseError("kicks must come in +/- pairs")
    odd = (shift[0::2] - shift[1::2]) / 2
    even = (shift[0::2] + shift[1::2]) / 2
    nonlinearity = float(np.sqrt(np.mean(even ** 2)) / max(np.sqrt(np.mean(odd ** 2)), 1e-30))
    return shift * signs / charge, nonlinearity


# Frozen bias points over one cycle

def cycle_points(time, columns, before, period_guess, count=NOISE_POINTS):
    """Tank voltages at equally spaced phases over the last whole cycle that ends before the given time."""
    differential = columns["tank_p"] - columns["tank_n"]
    window = (time > before - 4 * period_guess) & (time < before)
    rising = measure.edges(time[window], differential[window], 0.0, "rise", minimum=2)
    start, end = rising[-2], rising[-1]
    phase = 2 * math.pi * np.arange(count) / count
    instants = start + phase / (2 * math.pi) * (end - start)
    tank_p = np.interp(instants, time, columns["tank_p"])
    tank_n = np.interp(instants, time, columns["tank_n"])
    amplitude = float(np.max(np.abs(np.interp(np.linspace(start, end, 400), time, differential))))
    return phase, tank_p, tank_n, 1 / (end - start), amplitude


class FrozenNoise(NamedTuple):
    frequency: np.ndarray
    white: np.ndarray
    flicker: dict
    tail: dict
    tail_gain: np.ndarray


def leaf_generators(vectors):
    """Names of the noise generators in a .noise plot, leaving out each device's total."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = {name.rsplit(mark, 1)[0] for name in names for mark in "._" if mark in name}
    return [name for name in names if name not in prefixes]


def frozen_noise(setup, code, vctrl, tank_p, tank_n, carrier):
    """Differential short-circuit current noise of the tank at each frozen point.

    The tank nodes are held by DC sources at each point's voltages, and the noise output is half the
    difference of their currents, which is the current of a floating source across the tank. vctrl is
    held by a noiseless source, since its noise is budgeted with the pump and the filter. The sweep runs a
    point a decade from the carrier down over NOISE_DECADES decades, and .ac gives the gain from a current
    into ib_vco to the output at the lowest frequency.

    Returns a FrozenNoise: the sweep's frequencies, the white density at the carrier a point (A²/Hz),
    {generator: density (points x frequencies)} for every flicker generator outside the tail path, the same
    for every generator of the tail path (the bias and the core's tail devices), and the gain a point.
    """
    lines = oscillator_lines(setup, code)
    lines += ["", "* Tank and vctrl held, tail current probe",
              "vhold_p tank_p 0 dc 0", "vhold_n tank_n 0 dc 0",
              f"vvctrl vctrl 0 dc {vctrl:.5f}",
              "iprobe 0 ib_vco dc 0 ac 1",
              "hsense_p sense sense_mid vhold_p 0.5", "hsense_n sense_mid 0 vhold_n -0.5",
              ".options sparse"]
    control = ["set filetype=ascii"]
    low, high = carrier / 10 ** NOISE_DECADES, carrier * 1.0001
    names = []
    for k, (p, n) in enumerate(zip(tank_p, tank_n)):
        names.append(f"frozen_{k:02d}.raw")
        (setup.folder / names[-1]).unlink(missing_ok=True)
        control += [f"alter vhold_p dc={p:.5f}", f"alter vhold_n dc={n:.5f}",
                    f"noise v(sense) iprobe dec 1 {low:.6g} {high:.6g} 1",
                    "setplot noise1", f"write {names[-1]}", "destroy all",
                    f"ac lin 1 {low:.6g} {low:.6g}",
                    f"let tail_gain_{k:02d} = real(v(sense))", f"print tail_gain_{k:02d}", "destroy all"]
    found = spice.values(spice.run(setup, "frozen", "\n".join(lines), "\n".join(control)))

    white, flicker, tail, frequency = [], {}, {}, None
    for k, name in enumerate(names):
        vectors = read_raw(setup.folder / name)
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise NoiseError(f"{name}: no noise spectrum")
        if frequency is None:
            frequency = vectors["frequency"]
            if len(frequency) != NOISE_DECADES + 1 or abs(frequency[-1] / carrier - 1) > 1e-3:
                raise NoiseError(f"{name}: the sweep does not end at the carrier")
        elif not np.allclose(vectors["frequency"], frequency):
            raise NoiseError(f"{name}: a different frequency sweep")
        leaves = leaf_generators(vectors)
        total = vectors["onoise_spectrum"] ** 2
        if not leaves or not np.allclose(sum(vectors[key] ** 2 for key in leaves), total, rtol=1e-3):
            raise NoiseError(f"{name}: the generators do not add up to the output noise")
        flickers = [key for key in leaves if re.search(r"[._]1overf$", key)]
        if not flickers:
            raise NoiseError(f"{name}: no flicker generator in the noise output")
        white.append(total[-1] - sum(vectors[key][-1] ** 2 for key in flickers))
        for key in leaves:
            if TAIL_PATH.search(key):
                tail.setdefault(key, np.zeros((len(names), len(frequency))))[k] = vectors[key] ** 2
            elif key in flickers:
                flicker.setdefault(key, np.zeros((len(names), len(frequency))))[k] = vectors[key] ** 2
    white = np.array(white)
    if np.any(white <= 0) or not np.all(np.isfinite(white)):
        raise NoiseError("a frozen point gave no white noise")
    missing = [f"tail_gain_{k:02d}" for k in range(len(names)) if f"tail_gain_{k:02d}" not in found]
    if missing:
        raise NoiseError(f"frozen: {', '.join(missing[:3])} not printed")
    if not tail:
        raise NoiseError("frozen: no generator of the tail path")
    gain = np.array([found[f"tail_gain_{k:02d}"] for k in range(len(names))])
    return FrozenNoise(frequency, white, flicker, tail, gain)


def referred_sources(frequency, tail, gain):
    """Each generator of the tail path referred to the ib_vco current, {generator: Spectrum in A²/Hz}.

    A generator's density at the output over the squared gain from ib_vco, averaged over the points where
    the pair has switched (gain above half its largest).
    """
    gain = np.asarray(gain, float)
    switched = np.abs(gain) >= 0.5 * np.max(np.abs(gain))
    if np.count_nonzero(switched) < 2 or np.max(np.abs(gain)) <= 0:
        raise NoiseError("the tail current does not reach the tank")
    frequency = np.asarray(frequency, float)
    return {key: Spectrum(frequency, np.mean(np.asarray(value)[switched] / gain[switched, None] ** 2, axis=0))
            for key, value in tail.items()}


def summed(sources):
    """The sum of spectra on one frequency grid, {generator: Spectrum} to a Spectrum."""
    spectra = list(sources.values())
    return Spectrum(spectra[0].frequency, sum(spectrum.density for spectrum in spectra))


def referred_density(frequency, tail, gain):
    """The tail path's generators referred to the ib_vco current and summed, a Spectrum in A²/Hz."""
    return summed(referred_sources(frequency, tail, gain))


def tail_sensitivity(setup, code, vctrl, step=TAIL_STEP):
    """Slope of the oscillation frequency against the current sunk from ib_vco (Hz/A), by a central difference.

    A slow change of the tail current moves the amplitude and the pair's operating point together, which the
    frozen points cannot follow, so the tail path's baseband noise is taken through this static slope.
    """
    period = 1 / TARGET
    time_step = period / TAIL_STEPS
    lines = oscillator_lines(setup, code) + held_lines(vctrl)
    lines += ["", "* Extra current sunk from the oscillator's reference", "iextra ib_vco 0 dc 0",
              ".options method=trap", ".save v(tank_p) v(tank_n)"]
    name = "tail"
    control = []
    for k, extra in enumerate((-step, step)):
        (setup.folder / f"{name}_{k}.txt").unlink(missing_ok=True)
        control += [f"alter iextra dc={extra:.6g}", f"tran {time_step:.4g} {TAIL_STOP:.6g} 0 {time_step:.4g}",
                    f"wrdata {name}_{k}.txt v(tank_p) v(tank_n)", "destroy all"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    frequencies = []
    for k in range(2):
        time, columns = measure.read_wrdata(setup.folder / f"{name}_{k}.txt", ["tank_p", "tank_n"])
        if time[-1] < TAIL_STOP * 0.999:
            raise NoiseError(f"{name}: transient stopped at {time[-1]:.4g} s")
        late = time >= TAIL_SETTLE
        frequencies.append(mean_frequency(time[late], columns["tank_p"][late] - columns["tank_n"][late], period))
    return (frequencies[1] - frequencies[0]) / (2 * step)


def mean_frequency(time, signal, period_guess):
    """Frequency from a straight-line fit to the rising and falling zero crossings."""
    crossings = [measure.edges(time, signal, 0.0, direction, minimum=10) for direction in ("rise", "fall")]
    for found in crossings:
        steps = np.diff(found)
        if np.any(steps < 0.5 * period_guess) or np.any(steps > 1.5 * period_guess):
            raise NoiseError("zero crossings are not one a cycle")
    crossing = np.concatenate(crossings)
    cycle = np.concatenate([np.arange(len(found), dtype=float) for found in crossings])
    kind = np.concatenate([np.zeros(len(crossings[0])), np.ones(len(crossings[1]))])
    matrix = np.column_stack([kind == 0, kind == 1, cycle]).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, crossing, rcond=None)
    return 1 / solution[2]


# Leeson's form with the impulse sensitivity function

def leeson(offsets, isf_per_charge, white, flicker_frequency, flicker, signs=None):
    """L(offset) in dBc/Hz and its white and flicker parts (linear, 1/Hz), from samples over one cycle.

    isf_per_charge is Γ(x)/q_max at equally spaced phases (rad/C), white the short-circuit current
    density at the same phases (A²/Hz), flicker {generator: density (phases x flicker_frequency)}.
    The white part is mean(Γ² i²) / (2 q_max² Δω²), Hajimiri and Lee's cyclostationary form. Each
    flicker generator is one source whose density follows its bias over the cycle, so it upconverts
    through Γ_dc,eff = mean(Γ α), squared, with α the square root of its density times its sign at
    each phase ({generator: signs}, +1 where none is given).
    """
    offsets = np.asarray(offsets, float)
    h = np.asarray(isf_per_charge, float)
    white = np.asarray(white, float)
    if h.shape != white.shape or h.ndim != 1 or len(h) < 2:
        raise ValueError("the ISF and the white density must be sampled at the same phases")
    omega = 2 * math.pi * offsets
    white_part = np.mean(h ** 2 * white) / (2 * omega ** 2)
    upconverted = np.zeros(len(flicker_frequency))
    for name, density in flicker.items():
        density = np.asarray(density, float)
        if density.shape != (len(h), len(flicker_frequency)):
            raise ValueError("a flicker generator is not sampled at every phase and frequency")
        sign = np.asarray((signs or {}).get(name, np.ones(len(h))), float)
        if sign.shape != h.shape:
            raise ValueError(f"{name}: its signs are not given at every phase")
        alpha = sign[:, None] * np.sqrt(np.clip(density, 0, None))
        upconverted += np.mean(h[:, None] * alpha, axis=0) ** 2
    if np.all(upconverted <= 0):
        flicker_part = np.zeros_like(offsets)
    else:
        floor = np.max(upconverted) * 1e-30
        flicker_part = log_interpolate(offsets, flicker_frequency, np.maximum(upconverted, floor)) / (2 * omega ** 2)
    return 10 * np.log10(white_part + flicker_part), white_part, flicker_part


def flicker_corner(offsets, level):
    """Offset at which L(Δf) (linear) turns from 1/f³ to 1/f², taken where its slope is -25 dB a decade.

    For A/f³ + B/f² that is f = A/B, where the two asymptotes cross. nan where the slope never passes
    through -25 dB a decade.
    """
    offsets, level = np.asarray(offsets, float), np.asarray(level, float)
    slope = np.diff(10 * np.log10(level)) / np.diff(np.log10(offsets))
    middle = np.sqrt(offsets[:-1] * offsets[1:])
    steeper = np.nonzero(slope <= -25)[0]
    if len(steeper) == 0 or steeper[-1] == len(slope) - 1:
        return float("nan")
    k = steeper[-1]
    share = (slope[k] + 25) / (slope[k] - slope[k + 1])
    return float(10 ** (np.log10(middle[k]) + share * (np.log10(middle[k + 1]) - np.log10(middle[k]))))


def tail_phase_noise(offsets, sensitivity_hz_per_amp, density):
    """Phase noise (linear, 1/Hz) of a baseband current noise that moves the frequency by a static slope.

    The frequency wanders with density K² S_i(f), so S_φ = K² S_i(f) / f² and L = S_φ / 2.
    """
    offsets = np.asarray(offsets, float)
    return sensitivity_hz_per_amp ** 2 * density.at(offsets) / (2 * offsets ** 2)


def oscillator_noise(setup, code, vctrl, offsets=OFFSETS):
    """Free-running phase noise L(Δf) of the oscillator in band `code` at `vctrl`, an estimate.

    The impulse sensitivity function comes from 2 x KICK_PHASES charge kicks of KICK_CHARGE in one
    transient at the lock point, and the device noise from .noise at NOISE_POINTS bias points over one
    cycle with the tank frozen. They combine in Leeson's form as in Hajimiri and Lee for every source near
    the carrier and for the flicker of the sources that drive the tank directly. The tail current's
    baseband noise (bias and tail devices) goes through the frequency's static slope against the tail
    current instead, from two short transients. Common-mode noise is not in this form.
    """
    time, columns, kick_times, signs = isf_run(setup, code, vctrl)
    differential = columns["tank_p"] - columns["tank_n"]
    response = kick_shifts(time, differential, kick_times, 1 / TARGET)
    per_charge, nonlinearity = sensitivity(response, signs, KICK_CHARGE)
    if nonlinearity > NONLINEARITY_LIMIT:
        raise NoiseError(f"the kicks are not small: even part {nonlinearity:.2f} of the odd part")
    coefficients = isf_fit(response.phase, per_charge)

    phase, tank_p, tank_n, carrier, amplitude = cycle_points(time, columns, kick_times[0] - KICK_WIDTH, 1 / TARGET)
    frozen = frozen_noise(setup, code, vctrl, tank_p, tank_n, carrier)
    h = isf_at(coefficients, phase)
    offsets = np.asarray(offsets, float)
    _, carrier_part, direct_part = leeson(offsets, h, frozen.white, frozen.frequency, frozen.flicker)
    tail_sources = referred_sources(frozen.frequency, frozen.tail, frozen.tail_gain)
    tail_density = summed(tail_sources)
    slope = tail_sensitivity(setup, code, vctrl)
    tail_part = tail_phase_noise(offsets, slope, tail_density)

    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * coil_henries())
    q_max = capacitance * amplitude
    fine = isf_at(coefficients, np.linspace(0, 2 * math.pi, 720, endpoint=False))
    return OscillatorNoise(
        offsets=offsets, phase_noise=10 * np.log10(carrier_part + direct_part + tail_part),
        carrier_part=carrier_part, direct_part=direct_part, tail_part=tail_part,
        frequency=carrier, amplitude=amplitude, q_max=q_max,
        gamma_rms=float(q_max * np.sqrt(np.mean(fine ** 2))), gamma_dc=float(q_max * coefficients[0]),
        gamma_rms_effective=float(q_max * np.sqrt(np.mean(h ** 2 * frozen.white) / np.mean(frozen.white))),
        flicker_corner=flicker_corner(offsets, carrier_part + direct_part + tail_part),
        kick_charge=KICK_CHARGE, nonlinearity=nonlinearity,
        isf_phase=response.phase, isf=per_charge * q_max, isf_coefficients=coefficients * q_max,
        point_phase=phase, white=frozen.white, tail_density=tail_density, tail_sources=tail_sources,
        tail_sensitivity=slope)


# Charge pump

def gated_density(frequency, density_on, density_off, on_share, reference=REFERENCE):
    """Baseband density of a noise current that flows as density_on for on_share of each reference cycle.

    A rectangular window w(t) of duty d folds the on-state spectrum into baseband with weights
    |w_k|² = d² sinc²(k d) at k times the reference, so slow noise (flicker) counts d² and wideband noise d.
    The off state folds with the complementary window. The fold runs to the top of the sweep, and the rest of
    the weights take the density at the top. All densities are one-sided, A²/Hz.
    """
    frequency = np.asarray(frequency, float)
    on, off = np.asarray(density_on, float), np.asarray(density_off, float)
    if not 0 < on_share < 1:
        raise ValueError("on_share must lie between 0 and 1")
    if on.shape != frequency.shape or off.shape != frequency.shape:
        raise ValueError("densities must be sampled on the frequency grid")
    top = frequency[-1]
    count = int(top // reference)
    if count < 1:
        raise ValueError("the sweep must reach beyond the reference frequency")
    k = np.arange(-count, count + 1)
    weights = on_share ** 2 * np.sinc(k * on_share) ** 2
    off_weights = weights.copy()
    off_weights[k == 0] = (1 - on_share) ** 2
    rest, off_rest = on_share - weights.sum(), (1 - on_share) - off_weights.sum()

    def folded(density, weight, remainder, at):
        images = np.abs(at[:, None] + k[None, :] * reference)
        images = np.clip(images, frequency[0], top)
        return (log_interpolate(images, frequency, density) * weight[None, :]).sum(axis=1) + remainder * density[-1]

    baseband = frequency[frequency <= reference / 2]
    result = folded(on, weights, rest, baseband) + folded(off, off_weights, off_rest, baseband)
    return Spectrum(baseband, result)


def pump_lines(setup, vctrl, up, dn):
    """The bias and the pump with UP and DN held, vctrl held by a noiseless source, and a current sense."""
    states = {"up": up, "upb": not up, "dn": dn, "dnb": not dn}
    lines = [setup.includes(), "", "* Supply", "vsupply vdd 0 {vdd}", "",
             "* Bias and pump",
             f"xen_source vdd en 0 {KIT_RESISTOR}",
             "xbias en ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias",
             "xpump up upb dn dnb vctrl park vpark ib_cp en vdd 0 mazik_cp",
             f"xpark_source 0 park 0 {KIT_RESISTOR}"]
    for name, high in states.items():
        lines.append(f"x{name}_source {'vdd' if high else '0'} {name} 0 {KIT_RESISTOR}")
    lines += ["", "* Oscillator reference load, its diode",
              "vib_vco ib_vco ib_vco_load 0",
              "xvco_load ib_vco_load ib_vco_load vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=211.6 ps=211.6",
              "", "* vctrl held, pump current sensed",
              f"vhold vctrl 0 dc {vctrl:.5f} ac 1", "hsense sense 0 vhold 1",
              "", "* Estimated wire loads"]
    lines += [f"cwire_{node} {node} 0 {load}" for node, load in WIRES if node in ("vctrl", "ib_cp", "vpark", "ib_vco", "ib_div", "ib_buf")]
    lines += [".options sparse"]
    return lines


def pump_run(setup, vctrl, up, dn, name):
    low, high = PUMP_SWEEP
    per = PUMP_POINTS_PER_DECADE
    raw = setup.folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = ["set filetype=ascii", f"noise v(sense) vhold dec {per} {low:g} {high:g}",
               "setplot noise1", f"write {name}.raw"]
    spice.run(setup, name, "\n".join(pump_lines(setup, vctrl, up, dn)), "\n".join(control))
    vectors = read_raw(raw)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{name}: no noise spectrum")
    density = vectors["onoise_spectrum"] ** 2
    if np.any(density <= 0):
        raise NoiseError(f"{name}: zero noise density")
    return vectors["frequency"], density


def pump_noise(setup, vctrl, on_share, reference=REFERENCE):
    """The pump's output current noise at vctrl in lock, a one-sided Spectrum in A²/Hz up to half the reference.

    .noise gives the output current's density with UP and DN both on (the PFD's on-time in lock) and with
    both off, at `vctrl`. on_share is the on-time over the reference period at the corner. The two states
    are weighted through the PFD's window by gated_density, which folds the on-state noise around the
    reference harmonics. The result is an estimate (no cyclostationary noise analysis in ngspice).
    """
    frequency, on = pump_run(setup, vctrl, True, True, "pump_on")
    _, off = pump_run(setup, vctrl, False, False, "pump_off")
    return gated_density(frequency, on, off, on_share, reference)


# Loop filter resistor

def resistor_noise(setup, vctrl=1.0):
    """R1's own noise as a voltage in series with it, a one-sided Spectrum in V²/Hz.

    The lf cell alone, with vctrl held: .noise gives the noise at the node between R1 and C1, and .ac with vctrl
    driven gives that node's share of vctrl, Z_C1 / (R1 + Z_C1). Their ratio is R1's series noise voltage,
    thermal and flicker as the kit's res_high_po model gives them.
    """
    low, high = FILTER_SWEEP
    lines = [setup.includes(), "", "xfilter vctrl vdd 0 mazik_lf", "vsupply vdd 0 {vdd}",
             f"vhold vctrl 0 dc {vctrl:.5f} ac 1", ".options sparse"]
    name = "resistor"
    for stale in (f"{name}_noise.raw", f"{name}_ac.txt"):
        (setup.folder / stale).unlink(missing_ok=True)
    control = ["set filetype=ascii", f"noise v(xfilter.zero) vhold dec 10 {low:g} {high:g}",
               "setplot noise1", f"write {name}_noise.raw", "destroy all",
               f"ac dec 10 {low:g} {high:g}",
               "let share = mag(v(xfilter.zero))", f"wrdata {name}_ac.txt share"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    vectors = read_raw(setup.folder / f"{name}_noise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{name}: no noise spectrum")
    frequency, columns = measure.read_wrdata(setup.folder / f"{name}_ac.txt", ["share"])
    if len(frequency) != len(vectors["frequency"]) or not np.allclose(frequency, vectors["frequency"]):
        raise NoiseError(f"{name}: the noise and ac sweeps differ")
    share = columns["share"]
    if np.any(share <= 0):
        raise NoiseError(f"{name}: the node between R1 and C1 does not follow vctrl")
    return Spectrum(frequency, vectors["onoise_spectrum"] ** 2 / share ** 2)


# Supply pushing

class Deviation(NamedTuple):
    deviation: float
    frequency: float
    error: float


def deviation(time, signal, tone, period_guess, drift_order=PUSH_DRIFT_ORDER):
    """Peak frequency deviation (Hz) at the tone, the mean frequency and the deviation's standard error.

    The crossing times are fitted as t = t0 + (a polynomial of the cycle count) + A sin(2π f t) + B cos(2π f t),
    rising and falling together, so the steady frequency and a slow drift are removed. A frequency deviation
    Δf cos(2π f t) moves the crossings by Δf / (2π f f0) in time, so Δf = 2π f f0 sqrt(A² + B²).
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    crossings = []
    for direction in ("rise", "fall"):
        found = measure.edges(time, signal, 0.0, direction, minimum=4)
        steps = np.diff(found)
        if np.any(steps < 0.5 * period_guess) or np.any(steps > 1.5 * period_guess):
            raise NoiseError("zero crossings are not one a cycle")
        crossings.append(found)
    crossing = np.concatenate(crossings)
    if crossing.max() - crossing.min() < 2 / tone:
        raise NoiseError("fewer than two cycles of the tone")
    cycle = np.concatenate([np.arange(len(found), dtype=float) for found in crossings])
    kind = np.concatenate([np.zeros(len(crossings[0])), np.ones(len(crossings[1]))])
    scale = cycle.max()
    angle = 2 * math.pi * tone * crossing
    columns = [kind == 0, kind == 1] + [(cycle / scale) ** n for n in range(1, drift_order + 1)]
    matrix = np.column_stack(columns + [np.sin(angle), np.cos(angle)]).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, crossing, rcond=None)
    spread = np.std(crossing - matrix @ solution)
    covariance = np.linalg.inv(matrix.T @ matrix) * spread ** 2
    period = solution[2] / scale
    factor = 2 * math.pi * tone / period
    amplitude = math.hypot(solution[-2], solution[-1])
    error = math.sqrt((covariance[-2, -2] + covariance[-1, -1]) / 2)
    return Deviation(factor * amplitude, 1 / period, factor * error)


def pushing_run(setup, code, vctrl, amplitude=PUSH_AMPLITUDE, tone=PUSH_TONE):
    """Supply pushing at the lock point: Deviation (Hz) for a sine of `amplitude` at `tone` on VDD.

    The oscillator runs with its bias, its divider load, and the idle pump and filter on vctrl, with the tone
    on the common supply from the start. As the oscillation starts, the varactors take charge from vctrl,
    which then shares it with C1 through R1 over about 40 ns, and that drift would swamp the tone. A short
    run without the tone measures that dip, and the main run starts vctrl above its lock value by as much,
    with C1 at the lock value. The crossings after PUSH_SETTLE are demodulated over PUSH_CYCLES cycles of the
    tone.
    """
    period = 1 / TARGET
    step = period / PUSH_STEPS

    # Start-up dip of vctrl, without the tone
    name = "pushing_start"
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    lines = oscillator_lines(setup, code) + locked_lines(vctrl)
    lines += [".options method=trap", ".save v(tank_p) v(tank_n) v(vctrl)"]
    control = [f"tran {step:.4g} {PUSH_START:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(vctrl)"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    time, columns = measure.read_wrdata(data, ["vctrl"])
    if time[-1] < PUSH_START * 0.999:
        raise NoiseError(f"{name}: transient stopped at {time[-1]:.4g} s")
    dip = float(np.mean(columns["vctrl"][time > PUSH_START - PUSH_DIP_WINDOW]) - vctrl)

    # Tone on the supply
    name = "pushing"
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    stop = PUSH_SETTLE + PUSH_CYCLES / tone + PUSH_TAIL
    supply = f"dc {{vdd}} sin({{vdd}} {amplitude:g} {tone:g})"
    lines = oscillator_lines(setup, code, supply) + locked_lines(vctrl - dip)
    lines += [f".ic v(xfilter.zero)={vctrl:.5f}", ".options method=trap", ".save v(tank_p) v(tank_n) v(vctrl)"]
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(tank_p) v(tank_n) v(vctrl)"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    time, columns = measure.read_wrdata(data, ["tank_p", "tank_n", "vctrl"])
    if time[-1] < stop * 0.999:
        raise NoiseError(f"{name}: transient stopped at {time[-1]:.4g} s")
    late = time >= PUSH_SETTLE
    return deviation(time[late], columns["tank_p"][late] - columns["tank_n"][late], tone, period)


def pushing(setup, code, vctrl, amplitude=PUSH_AMPLITUDE, tone=PUSH_TONE):
    """Peak frequency deviation (Hz) for a sine of `amplitude` at `tone` on VDD, oscillator locked at `vctrl`.

    See pushing_run. Fails when the fit's standard error exceeds PUSH_ERROR_LIMIT of the deviation.
    """
    found = pushing_run(setup, code, vctrl, amplitude, tone)
    if found.error > PUSH_ERROR_LIMIT * found.deviation:
        raise NoiseError(f"pushing: {found.deviation:.4g} Hz with a standard error of {found.error:.3g} Hz")
    return found.deviation


# Plot

def plot_phase_noise(offsets, sources, path, title, references=None):
    """A small PNG of phase noise (dBc/Hz) against offset, one curve a source, and their power sum.

    references ({name: dBc/Hz}) are drawn dashed and left out of the sum, for example the oscillator
    running free beside its share in the loop.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets = np.asarray(offsets, float)
    if not sources:
        raise ValueError("no source to plot")
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    total = np.zeros_like(offsets)
    for name, level in sources.items():
        level = np.asarray(level, float)
        if level.shape != offsets.shape:
            raise ValueError(f"{name} is not given on the offsets")
        axes.semilogx(offsets, level, label=name)
        total += 10 ** (level / 10)
    if len(sources) > 1:
        axes.semilogx(offsets, 10 * np.log10(total), color="black", linewidth=1.5, label="sum")
    for name, level in (references or {}).items():
        level = np.asarray(level, float)
        if level.shape != offsets.shape:
            raise ValueError(f"{name} is not given on the offsets")
        axes.semilogx(offsets, level, linestyle="--", color="grey", label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
