"""Noise budget sources: oscillator phase noise, pump and R1 noise, and supply pushing.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate built from simulated sensitivities and small-signal device noise.
"""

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
KICK_PHASES = 16
KICK_SPACING = 10
RECOVERY = 3
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
ISF_SETTLE = 20e-9
ISF_STEPS = 200
HARMONICS = 6
NONLINEARITY_LIMIT = 0.2

# Frozen bias points
NOISE_POINTS = 24
NOISE_DECADES = 6
TAIL_PATH = re.compile(r"^onoise\.m\.(xbias\.|xvco\.xcore\.x(?!pair_))")

# Pump and filter sweeps
PUMP_SWEEP = (1e3, 10e9)
PUMP_POINTS_PER_DECADE = 10
FILTER_SWEEP = (1e3, 1e9)

# Supply pushing
PUSH_AMPLITUDE = 10e-3
PUSH_TONE = 10e6
PUSH_CYCLES = 3
PUSH_SETTLE = 20e-9
PUSH_STEPS = 100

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

    phase_noise is L(offset) in dBc/Hz on offsets. isf_phase and isf give the normalised impulse sensitivity
    function Γ at the kick phases (radians from the rising zero crossing of tank_p - tank_n). point_phase,
    white and flicker give the tank's differential short-circuit current noise at the frozen bias points:
    white in A²/Hz at the carrier, flicker as the sum of every flicker generator's density at each of
    flicker_frequency (A²/Hz). The result is an estimate (no periodic noise analysis in ngspice).
    """

    offsets: np.ndarray
    phase_noise: np.ndarray
    white_part: np.ndarray
    flicker_part: np.ndarray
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
    flicker_frequency: np.ndarray
    flicker: np.ndarray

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


def frozen_noise(setup, code, vctrl, tank_p, tank_n, carrier):
    """Differential short-circuit current noise of the tank at each frozen point.

    The tank nodes are held by DC sources at each point's voltages, and the noise output is half the
    difference of their currents, which is the current of a floating source across the tank. vctrl is
    held by a noiseless source, since its noise is budgeted with the pump and the filter. The sweep runs a
    point a decade from the carrier down over NOISE_DECADES decades.

    .noise gives each generator's density but not its sign. The pair's own generators push into one side
    of the tank at every point, but noise in the tail current (the tail devices and the bias) is steered by
    the pair and changes sign over the cycle. Its sign at each point comes from .ac with a current into
    ib_vco at the lowest frequency.

    Returns the sweep's frequencies, the white density at the carrier a point (A²/Hz), {generator: density
    (points x frequencies)} for every flicker generator, and {generator: sign a point}.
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

    white, flicker, frequency = [], {}, None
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
        total = vectors["onoise_spectrum"] ** 2
        parts = {key: value ** 2 for key, value in vectors.items() if re.search(r"[._]1overf$", key)}
        if not parts:
            raise NoiseError(f"{name}: no flicker generator in the noise output")
        white.append(total[-1] - sum(part[-1] for part in parts.values()))
        for key, value in parts.items():
            flicker.setdefault(key, np.zeros((len(names), len(frequency))))[k] = value
    white = np.array(white)
    if np.any(white <= 0) or not np.all(np.isfinite(white)):
        raise NoiseError("a frozen point gave no white noise")
    missing = [f"tail_gain_{k:02d}" for k in range(len(names)) if f"tail_gain_{k:02d}" not in found]
    if missing:
        raise NoiseError(f"frozen: {', '.join(missing[:3])} not printed")
    tail = np.sign([found[f"tail_gain_{k:02d}"] for k in range(len(names))])
    signs = {key: tail if TAIL_PATH.search(key) else np.ones(len(names)) for key in flicker}
    return frequency, white, flicker, signs


# Leeson's form with the impulse sensitivity function

def leeson(offsets, isf_per_charge, white, flicker_frequency, flicker, signs=None):
    """L(offset) in dBc/Hz and its white and flicker parts (linear), from samples over one cycle.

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


def flicker_corner(offsets, white_part, flicker_part):
    """Offset at which the flicker part falls to the white part, or nan where it never crosses."""
    ratio = np.log10(np.maximum(flicker_part, 1e-300) / white_part)
    above = np.nonzero(ratio >= 0)[0]
    if len(above) == 0 or above[-1] == len(ratio) - 1:
        return float("nan")
    k = above[-1]
    share = ratio[k] / (ratio[k] - ratio[k + 1])
    return float(10 ** (np.log10(offsets[k]) + share * (np.log10(offsets[k + 1]) - np.log10(offsets[k]))))


def oscillator_noise(setup, code, vctrl, offsets=OFFSETS):
    """Free-running phase noise L(Δf) of the oscillator in band `code` at `vctrl`, an estimate.

    The impulse sensitivity function comes from 2 x KICK_PHASES charge kicks of KICK_CHARGE in one
    transient of the locked oscillator (idle pump and filter on vctrl), and the device noise from .noise at
    NOISE_POINTS bias points over one cycle with the tank frozen. They combine in Leeson's form as in
    Hajimiri and Lee. Common-mode noise and the varactors' AM-to-PM conversion are not in this form.
    """
    time, columns, kick_times, signs = isf_run(setup, code, vctrl)
    differential = columns["tank_p"] - columns["tank_n"]
    response = kick_shifts(time, differential, kick_times, 1 / TARGET)
    per_charge, nonlinearity = sensitivity(response, signs, KICK_CHARGE)
    if nonlinearity > NONLINEARITY_LIMIT:
        raise NoiseError(f"the kicks are not small: even part {nonlinearity:.2f} of the odd part")
    coefficients = isf_fit(response.phase, per_charge)

    phase, tank_p, tank_n, carrier, amplitude = cycle_points(time, columns, kick_times[0] - KICK_WIDTH, 1 / TARGET)
    frequency, white, flicker, signs = frozen_noise(setup, code, vctrl, tank_p, tank_n, carrier)
    h = isf_at(coefficients, phase)
    level, white_part, flicker_part = leeson(offsets, h, white, frequency, flicker, signs)

    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * coil_henries())
    q_max = capacitance * amplitude
    fine = isf_at(coefficients, np.linspace(0, 2 * math.pi, 720, endpoint=False))
    return OscillatorNoise(
        offsets=np.asarray(offsets, float), phase_noise=level, white_part=white_part, flicker_part=flicker_part,
        frequency=carrier, amplitude=amplitude, q_max=q_max,
        gamma_rms=float(q_max * np.sqrt(np.mean(fine ** 2))), gamma_dc=float(q_max * coefficients[0]),
        gamma_rms_effective=float(q_max * np.sqrt(np.mean(h ** 2 * white) / np.mean(white))),
        flicker_corner=flicker_corner(np.asarray(offsets, float), white_part, flicker_part),
        kick_charge=KICK_CHARGE, nonlinearity=nonlinearity,
        isf_phase=response.phase, isf=per_charge * q_max, isf_coefficients=coefficients * q_max,
        point_phase=phase, white=white, flicker_frequency=frequency,
        flicker=sum(flicker.values()))


# Charge pump

def gated_density(frequency, density_on, density_off, on_share, reference=REFERENCE, tail=None):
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

def deviation(time, signal, tone, period_guess):
    """Peak frequency deviation (Hz) at the tone, and the mean frequency, from the zero crossings.

    The crossing times are fitted as t = t0 + m T + c m² + A sin(2π f t) + B cos(2π f t), rising and
    falling together, so the steady frequency and a slow drift are removed. A frequency deviation Δf cos(2π f t)
    moves the crossings by Δf / (2π f f0) in time, so Δf = 2π f f0 sqrt(A² + B²).
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    columns, crossings = [], []
    for kind, direction in enumerate(("rise", "fall")):
        found = measure.edges(time, signal, 0.0, direction, minimum=int(2 / (tone * period_guess)))
        steps = np.diff(found)
        if np.any(steps < 0.5 * period_guess) or np.any(steps > 1.5 * period_guess):
            raise NoiseError("zero crossings are not one a cycle")
        crossings.append(found)
        columns.append((kind, np.arange(len(found), dtype=float)))
    crossing = np.concatenate(crossings)
    if crossing.max() - crossing.min() < 2 / tone:
        raise NoiseError("fewer than two cycles of the tone")
    cycle = np.concatenate([cycle for _, cycle in columns])
    kind = np.concatenate([np.full(len(cycle), k) for k, cycle in columns])
    scale = max(cycle.max(), 1.0)
    angle = 2 * math.pi * tone * crossing
    matrix = np.column_stack([kind == 0, kind == 1, cycle, (cycle / scale) ** 2 * scale,
                              np.sin(angle), np.cos(angle)]).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, crossing, rcond=None)
    period = solution[2]
    return 2 * math.pi * tone / period * math.hypot(solution[4], solution[5]), 1 / period


def pushing(setup, code, vctrl, amplitude=PUSH_AMPLITUDE, tone=PUSH_TONE):
    """Peak frequency deviation (Hz) for a sine of `amplitude` at `tone` on VDD, oscillator locked at `vctrl`.

    One transient of the oscillator with its bias, its divider load, and the idle pump and filter on vctrl,
    with the tone on the common supply from the start. The crossings after PUSH_SETTLE are demodulated over
    PUSH_CYCLES cycles of the tone.
    """
    period = 1 / TARGET
    stop = PUSH_SETTLE + PUSH_CYCLES / tone
    step = period / PUSH_STEPS
    supply = f"dc {{vdd}} sin({{vdd}} {amplitude:g} {tone:g})"
    lines = oscillator_lines(setup, code, supply) + locked_lines(vctrl)
    lines += [".options method=trap", ".save v(tank_p) v(tank_n) v(vctrl)"]
    name = "pushing"
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    control = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(tank_p) v(tank_n) v(vctrl)"]
    spice.run(setup, name, "\n".join(lines), "\n".join(control))
    time, columns = measure.read_wrdata(data, ["tank_p", "tank_n", "vctrl"])
    if time[-1] < stop * 0.999:
        raise NoiseError(f"{name}: transient stopped at {time[-1]:.4g} s")
    late = time >= PUSH_SETTLE
    found, _ = deviation(time[late], columns["tank_p"][late] - columns["tank_n"][late], tone, period)
    return found


# Plot

def plot_phase_noise(offsets, sources, path, title):
    """A small PNG of phase noise (dBc/Hz) against offset, one curve a source, and their power sum."""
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
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
