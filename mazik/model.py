"""Loop model: oscillator fits, loop transfers, sampled step response, cold start and noise budget."""

import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DIVIDER = 24
TARGET_HZ = REFERENCE_HZ * DIVIDER
CODES = 16

# Park offsets for the gain at park, as in the vco bench
GAIN_OFFSET = 0.05


class ModelError(ValueError):
    pass


class MissingBand(ModelError):
    """A run reached a band that was measured at park alone."""

    def __init__(self, code):
        super().__init__(f"band {code} was measured at park alone, and its curve is needed")
        self.code = code


# Oscillator fit

@dataclass
class Band:
    """f(vctrl) of one band through the window ends and park, with the measured slope at park.

    Each side of park is a cubic Hermite piece. The end slopes follow the secants and are limited
    so that the curve stays monotonic (Fritsch and Carlson), because a fit that turns over would
    make the modelled loop's gain change sign.
    """
    low_v: float
    park_v: float
    high_v: float
    low_hz: float
    park_hz: float
    high_hz: float
    gain: float

    def __post_init__(self):
        values = (self.low_v, self.park_v, self.high_v, self.low_hz, self.park_hz, self.high_hz, self.gain)
        if not all(math.isfinite(value) for value in values):
            raise ModelError("a band value is not a finite number")
        if not self.low_v < self.park_v < self.high_v:
            raise ModelError("park lies outside the window")
        if not (self.low_hz > self.park_hz > self.high_hz and self.gain < 0):
            raise ModelError(f"band at {self.park_hz / 1e9:.4f} GHz does not fall with vctrl")
        left = (self.park_hz - self.low_hz) / (self.park_v - self.low_v)
        right = (self.high_hz - self.park_hz) / (self.high_v - self.park_v)
        self.slope_park = max(self.gain, 3 * max(left, right))
        self.slope_low = max(2 * left - self.slope_park, 3 * left)
        self.slope_high = max(2 * right - self.slope_park, 3 * right)
        self.slope_low = min(self.slope_low, 0.0)
        self.slope_high = min(self.slope_high, 0.0)

    def _piece(self, vctrl):
        if vctrl <= self.park_v:
            return self.low_v, self.park_v, self.low_hz, self.park_hz, self.slope_low, self.slope_park
        return self.park_v, self.high_v, self.park_hz, self.high_hz, self.slope_park, self.slope_high

    def frequency(self, vctrl):
        """Oscillator frequency in Hz; held at the end values beyond the window."""
        if vctrl <= self.low_v:
            return self.low_hz
        if vctrl >= self.high_v:
            return self.high_hz
        v0, v1, f0, f1, d0, d1 = self._piece(vctrl)
        width = v1 - v0
        t = (vctrl - v0) / width
        t2, t3 = t * t, t * t * t
        return ((2 * t3 - 3 * t2 + 1) * f0 + (t3 - 2 * t2 + t) * width * d0
                + (-2 * t3 + 3 * t2) * f1 + (t3 - t2) * width * d1)

    def gain_at(self, vctrl):
        """df/dvctrl in Hz/V."""
        if vctrl <= self.low_v or vctrl >= self.high_v:
            return 0.0
        v0, v1, f0, f1, d0, d1 = self._piece(vctrl)
        width = v1 - v0
        t = (vctrl - v0) / width
        t2 = t * t
        return ((6 * t2 - 6 * t) * f0 / width + (3 * t2 - 4 * t + 1) * d0
                + (-6 * t2 + 6 * t) * f1 / width + (3 * t2 - 2 * t) * d1)

    def vctrl_for(self, frequency_hz):
        """vctrl at which the band reaches the frequency, or None outside its range."""
        if not self.high_hz <= frequency_hz <= self.low_hz:
            return None
        low, high = self.low_v, self.high_v
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(middle) > frequency_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def shifted(self, offset_hz):
        return Band(self.low_v, self.park_v, self.high_v, self.low_hz + offset_hz, self.park_hz + offset_hz,
                    self.high_hz + offset_hz, self.gain)


@dataclass
class ParkBand:
    """A band measured at park alone. The band search reads its park frequency, and anything that
    needs its curve raises MissingBand, so that a bench can measure the curve and run again."""
    code: int
    park_hz: float

    def __post_init__(self):
        if not math.isfinite(self.park_hz):
            raise ModelError("a band value is not a finite number")

    def frequency(self, vctrl):
        raise MissingBand(self.code)

    def gain_at(self, vctrl):
        raise MissingBand(self.code)

    def vctrl_for(self, frequency_hz):
        raise MissingBand(self.code)

    def shifted(self, offset_hz):
        return ParkBand(self.code, self.park_hz + offset_hz)


@dataclass
class Oscillator:
    """Every band of one corner, code 0 the highest frequency."""
    corner: str
    park_v: float
    window_v: tuple
    bands: list

    @classmethod
    def from_table(cls, table):
        """The bands of a table. A band whose window ends and gain are all None was measured at park alone."""
        required = ("corner", "park_v", "window_v", "band_hz", "band_low_hz", "band_high_hz", "gain_hz_per_v")
        missing = [name for name in required if name not in table]
        if missing:
            raise ModelError(f"oscillator table lacks {', '.join(missing)}")
        columns = [table[name] for name in required[3:]]
        if any(len(column) != CODES for column in columns):
            raise ModelError(f"oscillator table needs {CODES} values in each band column")
        low, high = (float(value) for value in table["window_v"])
        park = float(table["park_v"])
        bands = []
        for code, (f_park, f_low, f_high, gain) in enumerate(zip(*columns)):
            if f_park is None:
                raise ModelError(f"band {code} has no park frequency")
            if f_low is None and f_high is None and gain is None:
                bands.append(ParkBand(code, float(f_park)))
            elif None in (f_low, f_high, gain):
                raise ModelError(f"band {code} lacks a window end or its gain")
            else:
                bands.append(Band(low, park, high, float(f_low), float(f_park), float(f_high), float(gain)))
        return cls(table["corner"], park, (low, high), bands)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            table = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from error
        return cls.from_table(table)

    def shifted(self, offset_hz):
        """The same bands moved by a fixed frequency, to place the target anywhere between two bands."""
        return Oscillator(self.corner, self.park_v, self.window_v, [band.shifted(offset_hz) for band in self.bands])

    def park_frequencies(self):
        return [band.park_hz for band in self.bands]


def oscillator_points(low, high, gain_points=True):
    """(code, vctrl) points of a table run; vctrl is a volt value or (park, offset) as the vco bench takes it."""
    from mazik import vco
    offsets = (-GAIN_OFFSET, 0.0, GAIN_OFFSET) if gain_points else (0.0,)
    points = []
    for code in range(CODES):
        points += [(code, low)] + [(code, (vco.PARK, offset)) for offset in offsets] + [(code, high)]
    return points


def parabola_slope(low_v, park_v, high_v, low_hz, park_hz, high_hz):
    """Slope at park of the parabola through the window ends and park."""
    left, right = park_v - low_v, high_v - park_v
    return ((park_hz - low_hz) / left * right + (high_hz - park_hz) / right * left) / (left + right)


def measure_oscillator(setup, capacitance=False, gain_points=True):
    """Every code at both window ends and at park in one ngspice run.

    With gain_points each code is also run 50 mV either side of park, for its gain there. Without
    them the gain at park is the slope of the parabola through the three points, which saves 32
    transients. With capacitance, the run also gives vctrl's capacitance at both window ends (band 0).
    """
    from mazik import vco
    low, high = vco.window(setup)
    points = oscillator_points(low, high, gain_points)
    results, extra = vco.simulate(setup, points, tag="oscillator", capacitance=capacitance)
    frequency = np.array([result["frequency"] for result in results]).reshape(CODES, -1)
    park = extra["vpark_v"]
    if gain_points:
        middle, gain = frequency[:, 2], (frequency[:, 3] - frequency[:, 1]) / (2 * GAIN_OFFSET)
    else:
        middle = frequency[:, 1]
        gain = np.array([parabola_slope(low, park, high, f[0], f[1], f[2]) for f in frequency])
    table = {
        "corner": setup.corner,
        "park_v": park,
        "window_v": [low, high],
        "band_hz": middle.tolist(),
        "band_low_hz": frequency[:, 0].tolist(),
        "band_high_hz": frequency[:, -1].tolist(),
        "gain_hz_per_v": gain.tolist(),
    }
    return table, extra


BANKS = {"schematic": "schematic cells", "extracted": "the extracted bank and the schematic of every other cell"}


def write_table(corner, folder=None, bank="schematic"):
    from mazik import oscillator_table, spice
    setup = spice.Setup(corner, folder=folder or ROOT / "build" / "hand" / f"oscillator_{corner}",
                        extracted=("bank",) if bank == "extracted" else ())
    option = " --bank extracted" if bank == "extracted" else ""
    table = {
        "generator": f"python -m mazik.model tables --corner {corner}{option}",
        "run": f"vco bench deck (mazik.vco.simulate), {BANKS[bank]}, every code at the window ends, "
               "at park and 50 mV either side of park; gain from the two park offsets",
        "inputs": oscillator_table.input_record(corner),
    }
    table.update(measure_oscillator(setup)[0])
    Oscillator.from_table(table)
    path = CASES / f"oscillator_{corner}.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path


# Linear loop

@dataclass
class Loop:
    """Charge-pump loop at one operating point.

    pump_slope is the slope of net charge a reference cycle against the edge error (A, so 100 uA
    for an ideal 100 uA pump), and gain is the oscillator's |df/dvctrl| in Hz/V. The oscillator's
    gain is negative and the pump is wired to match, so the model works with magnitudes.
    """
    pump_slope: float
    gain: float
    r1: float
    c1: float
    c2: float
    divider: int = DIVIDER

    def __post_init__(self):
        values = (self.pump_slope, self.gain, self.r1, self.c1, self.c2)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError("loop parameters must be positive numbers")

    @property
    def detector_gain(self):
        """Average pump current per radian of reference phase error (A/rad)."""
        return self.pump_slope / (2 * math.pi)

    def impedance(self, s):
        c1, c2, r1 = self.c1, self.c2, self.r1
        return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))

    def open_loop(self, s):
        """Reference phase to divided phase, loop opened at the divider."""
        return self.detector_gain * self.impedance(s) * 2 * math.pi * self.gain / (s * self.divider)

    def closed_loop(self, s):
        """Output phase over reference phase; N at low frequency."""
        g = self.open_loop(s)
        return self.divider * g / (1 + g)

    def error(self, s):
        """Phase error at the detector over reference phase."""
        return 1 / (1 + self.open_loop(s))

    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r1 * self.c1 * self.c2)

    def crossover_hz(self):
        """Frequency where |open loop| falls through 1."""
        return _falling_through(lambda f: abs(self.open_loop(2j * math.pi * f)), 1.0)

    def phase_margin_deg(self):
        f = self.crossover_hz()
        return 180 + math.degrees(cmath.phase(self.open_loop(2j * math.pi * f)))

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency, above any peaking."""
        return _falling_through(lambda f: abs(self.closed_loop(2j * math.pi * f)) / self.divider, 1 / math.sqrt(2))

    def peaking_db(self):
        frequencies = np.logspace(3, 9, 2000)
        return 20 * math.log10(max(abs(self.closed_loop(2j * math.pi * f)) / self.divider for f in frequencies))


def _falling_through(magnitude, level, low=1e3, high=1e9, points=600):
    """Highest frequency on a log grid where magnitude(f) falls through level, refined by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = [magnitude(f) - level for f in grid]
    if values[0] <= 0 or values[-1] >= 0:
        raise ModelError("no crossing of the level between 1 kHz and 1 GHz")
    last = max(k for k in range(points - 1) if values[k] > 0 >= values[k + 1])
    a, b = grid[last], grid[last + 1]
    for _ in range(60):
        middle = math.sqrt(a * b)
        if magnitude(middle) > level:
            a = middle
        else:
            b = middle
    return math.sqrt(a * b)


# Filter state between reference edges

class Filter:
    """R1 in series with C1, C2 across, driven by a constant current between events.

    The total charge rises linearly and the voltage across R1 relaxes with tau = R1 C1 C2/(C1 + C2),
    so each interval is solved exactly.
    """

    def __init__(self, r1, c1, c2, vctrl, v1=None):
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total
        self.charge = c1 * (vctrl if v1 is None else v1) + c2 * vctrl
        self.across = 0.0 if v1 is None else vctrl - v1

    @property
    def vctrl(self):
        return (self.charge + self.c1 * self.across) / self.total

    def vctrl_after(self, current, dt):
        final = current * self.r1 * self.c1 / self.total
        across = final + (self.across - final) * math.exp(-dt / self.tau)
        return (self.charge + current * dt + self.c1 * across) / self.total

    def advance(self, current, dt):
        final = current * self.r1 * self.c1 / self.total
        self.across = final + (self.across - final) * math.exp(-dt / self.tau)
        self.charge += current * dt


# Event-driven loop

# Widest edge error that phase_wide lets pass, and the longest interval solved with one pump current.
# phase_wide's delay line is 0.60 ns at fast, and the detector's on-time adds about 0.2 ns to every
# pulse. Lock qualification takes this tightest case, 0.4 ns of edge error.
WIDE = 0.4e-9
PUMP_INTERVAL = 0.25e-9
NEWTON_STEPS = 8

GAUSS = [(0.0, 128 / 225), (-0.5384693101056831, 0.4786286704993665), (0.5384693101056831, 0.4786286704993665),
         (-0.9061798459386640, 0.2369268850561891), (0.9061798459386640, 0.2369268850561891)]


@dataclass
class Pump:
    """Source and sink current against vctrl, linear between measured points.

    Beyond the outer points each current falls linearly to zero 0.15 V from its rail, which stands
    in for the cascodes leaving saturation. Only a slipping loop reaches there.
    """
    volts: list
    source: list
    sink: list
    vdd: float = 1.8

    def __post_init__(self):
        if len(self.volts) < 1 or not len(self.volts) == len(self.source) == len(self.sink):
            raise ModelError("pump currents need one source and one sink value at each vctrl")
        if list(self.volts) != sorted(self.volts) or min(self.source + self.sink) <= 0:
            raise ModelError("pump currents must be positive at rising vctrl")
        self._source = ([self.volts[0] - 0.3] + list(self.volts) + [self.vdd - 0.15],
                        [self.source[0]] + list(self.source) + [0.0])
        self._sink = ([0.15] + list(self.volts) + [self.vdd + 0.3], [0.0] + list(self.sink) + [self.sink[-1]])

    @classmethod
    def ideal(cls, amps, vdd=1.8):
        """Equal currents at every vctrl, for the linear step response."""
        pump = cls([vdd / 2], [amps], [amps], vdd)
        pump._source = ([-1e3, 1e3], [amps, amps])
        pump._sink = ([-1e3, 1e3], [amps, amps])
        return pump

    def current(self, vctrl, direction):
        """Current into vctrl: DN (+1) sources, UP (-1) sinks."""
        if direction > 0:
            return float(np.interp(vctrl, *self._source))
        if direction < 0:
            return -float(np.interp(vctrl, *self._sink))
        return 0.0


class Run:
    """The loop from a reference edge onward: tri-state detector, pump, filter and oscillator.

    Time 0 is reference edge 0, already past. The divided phase starts at feedback_phase (in
    feedback cycles, between -1 and 1), so its first edge comes about (1 - feedback_phase)
    reference periods later. Each pulse's edge error (feedback minus reference) is kept when the
    pulse ends, and a pulse wider than WIDE marks its reference cycle as wide, as phase_wide does.
    """

    def __init__(self, frequency, pump, state, feedback_phase=0.0, reference_shift=None):
        self.frequency = frequency
        self.pump = pump
        self.state = state
        if not -1.0 < feedback_phase < 1.0:
            raise ModelError("the feedback phase at the start must lie within one cycle")
        self.phase = feedback_phase
        self.shift = reference_shift or (lambda k: 0.0)
        self.time = 0.0
        self.index = 1
        self.direction = 0
        self.pulse_start = None
        self.errors = []
        self.wide = False
        self.clean = 0

    def reference_edge(self, k):
        return k * REFERENCE_PERIOD + self.shift(k)

    def _cycles(self, current, dt):
        """Divided cycles over dt from now with a constant pump current."""
        if dt <= 0:
            return 0.0
        total = 0.0
        for node, weight in GAUSS:
            total += weight * self.frequency(self.state.vctrl_after(current, dt * (node + 1) / 2))
        return total * dt / 2 / DIVIDER

    def _feedback_time(self, current, dt):
        """Time from now to the next feedback edge inside dt (Newton from the present frequency)."""
        needed = 1.0 - self.phase
        guess = min(dt, needed * DIVIDER / self.frequency(self.state.vctrl))
        low, high = 0.0, dt
        for _ in range(NEWTON_STEPS):
            value = self._cycles(current, guess) - needed
            if abs(value) < 1e-10:
                break
            if value > 0:
                high = guess
            else:
                low = guess
            rate = self.frequency(self.state.vctrl_after(current, guess)) / DIVIDER
            step = guess - value / rate
            guess = step if low <= step <= high else (low + high) / 2
        return guess

    def _move(self, current, dt, cycles):
        self.state.advance(current, dt)
        self.phase += cycles
        self.time += dt

    def _end_pulse(self, sign):
        width = self.time - self.pulse_start
        self.errors.append(sign * width)
        if width > WIDE:
            self.wide = True
        self.direction = 0
        self.pulse_start = None

    def step(self):
        """Advance to the next reference edge; returns True when a reference edge was handled."""
        current = self.pump.current(self.state.vctrl, self.direction) if self.direction else 0.0
        reference = self.reference_edge(self.index)
        dt = reference - self.time
        if self.direction:
            dt = min(dt, PUMP_INTERVAL)
        cycles = self._cycles(current, dt)
        if self.phase + cycles >= 1.0:
            dt = self._feedback_time(current, dt)
            self._move(current, dt, self._cycles(current, dt))
            self.phase = 0.0
            if self.direction < 0:
                self._end_pulse(+1)
            elif self.direction == 0:
                self.direction, self.pulse_start = 1, self.time
            return False
        self._move(current, dt, cycles)
        if self.time < reference:
            return False
        self.index += 1
        if self.direction > 0:
            self._end_pulse(-1)
        elif self.direction == 0:
            self.direction, self.pulse_start = -1, self.time
        elif self.time - self.pulse_start > WIDE:
            self.wide = True
        self.clean = 0 if self.wide else self.clean + 1
        self.wide = False
        return True

    def until(self, edges, qualify=None):
        """Run to the given reference edge count, or until qualify clean cycles have passed."""
        while self.index < edges:
            if self.step() and qualify and self.clean >= qualify:
                return True
        return False


def step_response(step_s, icp, gain, r1, c1, c2, cycles=150, pump_slope=None):
    """Edge error at the detector (s, feedback minus reference) for each reference cycle after a reference step.

    The loop is evaluated event by event at the reference and feedback edges, which suits a sampled
    detector at fref/fbw = 50. Each pulse drives the filter with the pump current for exactly its
    width, and the oscillator's phase is integrated through the filter's exact response. The
    reference edges move later by step_s from edge 1 onward, so a positive step first gives a
    negative error (feedback early). gain is |Kvco| in Hz/V and pump_slope defaults to icp.
    """
    slope = icp if pump_slope is None else pump_slope
    state = Filter(r1, c1, c2, 0.0)
    run = Run(lambda vctrl: TARGET_HZ - gain * vctrl, Pump.ideal(slope), state, feedback_phase=0.0,
              reference_shift=lambda k: step_s if k >= 1 else 0.0)
    run.until(cycles + 2)
    errors = np.array(run.errors[:cycles])
    if len(errors) < cycles:
        raise ModelError("the step response lost pulses")
    return errors


def preset_response(vctrl_offset, error_s, icp, gain, r1, c1, c2, cycles=150, pump_slope=None):
    """Edge error at each reference cycle from a preset vctrl offset (both capacitors) and a first edge error.

    A positive offset lowers the frequency, and a positive error_s makes the first feedback edge late.
    """
    slope = icp if pump_slope is None else pump_slope
    state = Filter(r1, c1, c2, vctrl_offset)
    first = REFERENCE_PERIOD + error_s
    frequency = TARGET_HZ - gain * vctrl_offset
    run = Run(lambda vctrl: TARGET_HZ - gain * vctrl, Pump.ideal(slope), state,
              feedback_phase=1.0 - first * frequency / DIVIDER)
    run.until(cycles + 2)
    errors = np.array(run.errors[:cycles])
    if len(errors) < cycles:
        raise ModelError("the preset response lost pulses")
    return errors


# Noise budget

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 50e6)


def leeson(offset_hz, frequency_hz, quality, signal_watts, noise_factor, flicker_corner_hz=0.0, kelvin=300.0):
    """Single-sideband phase noise L(offset) in dBc/Hz, in Leeson's form."""
    offset = np.asarray(offset_hz, dtype=float)
    spread = 1 + (frequency_hz / (2 * quality * offset)) ** 2
    flicker = 1 + flicker_corner_hz / offset
    return 10 * np.log10(2 * noise_factor * BOLTZMANN * kelvin / signal_watts * spread * flicker)


def jitter_rms(offset_hz, phase_noise_dbc, frequency_hz=TARGET_HZ, band=JITTER_BAND):
    """rms jitter (s) from L(f) over the band: sqrt(2 integral of L) / (2 pi f0), trapezoids on log-spaced points."""
    offset = np.asarray(offset_hz, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if offset.shape != level.shape or offset.size < 2 or not np.all(np.isfinite(level)):
        raise ModelError("phase noise needs one finite level at each offset")
    if np.any(np.diff(offset) <= 0) or offset[0] > band[0] * 1.0001 or offset[-1] < band[1] * 0.9999:
        raise ModelError("phase noise offsets must rise and cover the jitter band")
    inside = (offset >= band[0] * 0.9999) & (offset <= band[1] * 1.0001)
    power = 10 ** (level[inside] / 10)
    return math.sqrt(2 * float(np.trapezoid(power, offset[inside]))) / (2 * math.pi * frequency_hz)


def output_phase_noise(loop, offset_hz, pump_a2_hz, resistor_v2_hz, oscillator_dbc):
    """Output L(f) in dBc/Hz from the pump's current noise, R1's series noise and the free oscillator.

    R1's series noise voltage drives vctrl like a current vn/(R1 + 1/sC1), so it joins the pump's
    noise, and both are referred to the reference through the detector gain and shaped by the
    closed loop. The oscillator's own noise is shaped by the error transfer.
    """
    offset = np.asarray(offset_hz, dtype=float)
    s = 2j * np.pi * offset
    closed = np.array([loop.closed_loop(x) for x in s])
    error = np.array([loop.error(x) for x in s])
    resistor = np.asarray(resistor_v2_hz, dtype=float) * np.abs(1 / (loop.r1 + 1 / (s * loop.c1))) ** 2
    current = np.asarray(pump_a2_hz, dtype=float) + resistor
    # One-sided phase spectra in rad^2/Hz, and L is half of each
    loop_part = current / loop.detector_gain ** 2 * np.abs(closed) ** 2 / 2
    oscillator = 10 ** (np.asarray(oscillator_dbc, dtype=float) / 10) * np.abs(error) ** 2
    return 10 * np.log10(loop_part + oscillator)


def supply_jitter_pp(loop, deviation_hz, tone_hz, frequency_hz=TARGET_HZ):
    """Peak-to-peak jitter (s) for a supply tone that moves the free oscillator by deviation_hz (peak).

    The free oscillator's phase swings by deviation/tone radians, and the loop passes it through
    the error transfer at the tone.
    """
    if not (deviation_hz >= 0 and tone_hz > 0):
        raise ModelError("supply jitter needs a deviation and a tone frequency")
    phase = deviation_hz / tone_hz * abs(loop.error(2j * math.pi * tone_hz))
    return 2 * phase / (2 * math.pi * frequency_hz)


# Cold start

STARTUP_WAIT = 1.3e-6
TRIAL_SETTLE = 16
TRIAL_COUNT = 256
COUNT_DIVIDER = 8
THRESHOLD = 764
QUALIFY = 128
TIMEOUT = 6e-6
EXPECTED_COUNT = TARGET_HZ * TRIAL_COUNT * REFERENCE_PERIOD / COUNT_DIVIDER
TRIAL_TIME = (TRIAL_SETTLE + TRIAL_COUNT) * REFERENCE_PERIOD


def count_in(frequency_hz, phase):
    """div8 rising edges in one count window from a div8 phase; returns (count, phase at the end)."""
    start = phase + frequency_hz * TRIAL_SETTLE * REFERENCE_PERIOD / COUNT_DIVIDER
    end = start + frequency_hz * TRIAL_COUNT * REFERENCE_PERIOD / COUNT_DIVIDER
    return math.floor(end) - math.floor(start), end


def band_search(park_hz, count_phase=0.5, threshold=THRESHOLD):
    """Binary search, MSB first, keeping a bit while the count exceeds the threshold.

    Returns the selected code, the count of every trial code, and the div8 phase at the end.
    """
    code, counts, phase = 0, {}, count_phase
    for bit in reversed(range(4)):
        trial = code | 1 << bit
        counts[trial], phase = count_in(park_hz[trial], phase)
        if counts[trial] > threshold:
            code = trial
    return code, counts, phase


@dataclass
class ColdStart:
    lock_time: float
    code: int
    retried: bool
    vctrl: float
    search_code: int


def acquire(oscillator, code, pump, parts, release_phase):
    """Reference cycles from release to lock (None if not within the timeout) and vctrl at the end."""
    band = oscillator.bands[code]
    state = Filter(*parts, oscillator.park_v)
    run = Run(band.frequency, pump, state, feedback_phase=release_phase)
    locked = run.until(round(TIMEOUT / REFERENCE_PERIOD), qualify=QUALIFY)
    return (run.index if locked else None), state.vctrl


def cold_start(oscillator, pump, parts, count_phase=0.5, release_phase=0.5, cache=None):
    """Enable to lock with the sequencer's timing, including one retry with the neighbouring band."""
    park_hz = oscillator.park_frequencies()
    code, counts, phase = band_search(park_hz, count_phase)
    time = STARTUP_WAIT + 4 * TRIAL_TIME

    def attempt(trial_code):
        key = (trial_code, release_phase)
        if cache is None or key not in cache:
            result = acquire(oscillator, trial_code, pump, parts, release_phase)
            if cache is None:
                return result
            cache[key] = result
        return cache[key]

    cycles, vctrl = attempt(code)
    if cycles is not None:
        return ColdStart(time + cycles * REFERENCE_PERIOD, code, False, vctrl, code)
    time += TIMEOUT
    if code not in counts:
        counts[code], phase = count_in(park_hz[code], phase)
        time += TRIAL_TIME
    # The retry parks again and waits a trial's settling time before it releases.
    retry = code + (1 if counts[code] >= EXPECTED_COUNT else -1)
    if not 0 <= retry < CODES:
        return ColdStart(math.inf, code, True, vctrl, code)
    time += TRIAL_SETTLE * REFERENCE_PERIOD
    cycles, vctrl = attempt(retry)
    if cycles is None:
        return ColdStart(math.inf, retry, True, vctrl, code)
    return ColdStart(time + cycles * REFERENCE_PERIOD, retry, True, vctrl, code)


def placements(oscillator, points=12):
    """Oscillators with 2.4 GHz placed at evenly spread points between the bands around it at park.

    The band just above 2.4 GHz is moved from 2.4 GHz up to a whole step above it, so every
    distance from park that the search can leave is met, including both sides of the threshold.
    """
    park_hz = oscillator.park_frequencies()
    upper = max(c for c in range(CODES) if park_hz[c] >= TARGET_HZ) if park_hz[0] >= TARGET_HZ else 0
    step = park_hz[upper] - park_hz[upper + 1] if upper + 1 < CODES else park_hz[upper - 1] - park_hz[upper]
    return [oscillator.shifted(TARGET_HZ + step * (k + 0.5) / points - park_hz[upper]) for k in range(points)]


# Cases of the cold start sweep: count phases and release phases, and the placements of 2.4 GHz
SWEEP_COUNT_PHASES = 4
SWEEP_RELEASE_PHASES = 8
SWEEP_PLACED = 12


def sweep_cases(oscillator, placed=SWEEP_PLACED):
    """The corner's bands, then the same bands with 2.4 GHz placed between them."""
    return [("measured", oscillator)] + [(f"placed {k}", o) for k, o in enumerate(placements(oscillator, placed))]


def searched_codes(oscillator, count_phases=SWEEP_COUNT_PHASES, placed=SWEEP_PLACED):
    """Every band that the search selects in the cold start sweep. It reads the bands at park alone."""
    codes = set()
    for _, case in sweep_cases(oscillator, placed):
        for i in range(count_phases):
            codes.add(band_search(case.park_frequencies(), (i + 0.5) / count_phases)[0])
    return codes


def cold_start_sweep(oscillator, pump, parts, count_phases=SWEEP_COUNT_PHASES, release_phases=SWEEP_RELEASE_PHASES,
                     placed=SWEEP_PLACED):
    """Worst cold start over the count phase and the phase at release, on the corner's bands and
    with 2.4 GHz placed between bands. Returns the worst ColdStart and every result."""
    results = []
    for name, case in sweep_cases(oscillator, placed):
        cache = {}
        for i in range(count_phases):
            for j in range(release_phases):
                result = cold_start(case, pump, parts, (i + 0.5) / count_phases, (j + 0.5) / release_phases, cache)
                results.append((name, i, j, result))
    worst = max(results, key=lambda item: item[3].lock_time)
    return worst, results


# Sweeps outside sign-off

# Filter and pump of the sweeps: the filter cell's values and C2 with the oscillator and pump ports
# at typical, and the pump at the detector slope that the model bench measured at typical.
SWEEP_FILTER = (20e3, 26e-12, 2.04e-12)
SWEEP_PUMP_AMPS = 109e-6

# Temperature ramp: typical process at the low supply, coil Q following the metal's temperature
RAMP_TEMPERATURES = (-40, 27, 125)
RAMP_VDD = 1.71
RAMP_COIL_Q = {-40: 10, 27: 10, 125: 8}


def sweep_cold_start(report=print, count_phases=8, release_phases=16, placed=24):
    """Cold start at each committed table, with 2.4 GHz between bands and both phases swept."""
    worst_all = 0.0
    for corner in ("typical", "slow", "fast"):
        oscillator = Oscillator.load(CASES / f"oscillator_{corner}.json")
        worst, results = cold_start_sweep(oscillator, Pump.ideal(SWEEP_PUMP_AMPS), SWEEP_FILTER,
                                          count_phases, release_phases, placed)
        times = np.array([item[3].lock_time for item in results])
        retried = sum(item[3].retried for item in results)
        vctrl = [item[3].vctrl for item in results if math.isfinite(item[3].lock_time)]
        report(f"{corner}: {len(results)} cases, lock {np.min(times) * 1e6:.2f} to {np.max(times) * 1e6:.2f} us "
               f"(median {np.median(times) * 1e6:.2f}), {retried} retried, "
               f"{int(np.sum(~np.isfinite(times)))} without lock, vctrl at lock {min(vctrl):.3f} to {max(vctrl):.3f} V")
        report(f"{corner}: worst {worst[3].lock_time * 1e6:.2f} us at {worst[0]}, count phase "
               f"{(worst[1] + 0.5) / count_phases:.3f}, release phase {(worst[2] + 0.5) / release_phases:.3f}, "
               f"band {worst[3].code}")
        worst_all = max(worst_all, worst[3].lock_time)
    report(f"lock_time_us = {worst_all * 1e6:.4g}")
    return worst_all


def ramp_table(temperature):
    """Oscillator table at one ramp temperature, measured once and kept under build/."""
    from mazik import spice
    name = f"ramp_{temperature:+d}".replace("+", "p").replace("-", "m")
    path = ROOT / "build" / "ramp" / f"{name}.json"
    if not path.exists():
        spice.CORNERS[name] = {"process": "tt", "vdd": RAMP_VDD, "temp": temperature, "res": "nom", "cap": "nom",
                               "coil_q": RAMP_COIL_Q[temperature]}
        setup = spice.Setup(name, folder=ROOT / "build" / "ramp" / name)
        table, _ = measure_oscillator(setup)
        path.write_text(json.dumps(table, indent=1) + "\n")
    return Oscillator.load(path)


def band_at(tables, code, temperature):
    """One band at any temperature, each of its values interpolated quadratically between the tables."""
    temperatures = sorted(tables)
    order = min(2, len(temperatures) - 1)

    def value(name):
        points = [getattr(tables[t].bands[code], name) for t in temperatures]
        return float(np.polyval(np.polyfit(temperatures, points, order), temperature))

    first = tables[temperatures[0]].bands[code]
    return Band(first.low_v, value("park_v"), first.high_v, value("low_hz"), value("park_hz"), value("high_hz"),
                value("gain"))


def ramp_temperature(report=print, step=5):
    """Calibrate at a temperature, then ramp; lock holds while 2.4 GHz stays inside the calibrated band.

    Calibration at each end is followed by a ramp to the other end and back. For each calibration
    temperature the range over which lock holds is also reported, walking out from it both ways.
    """
    tables = {t: ramp_table(t) for t in RAMP_TEMPERATURES}
    coldest, hottest = RAMP_TEMPERATURES[0], RAMP_TEMPERATURES[-1]

    def walk(code, temperatures):
        """vctrl, bandwidth and margin along the path, up to the first temperature without lock."""
        points = []
        for temperature in temperatures:
            band = band_at(tables, code, temperature)
            vctrl = band.vctrl_for(TARGET_HZ)
            if vctrl is None:
                return points, temperature
            loop = Loop(SWEEP_PUMP_AMPS, abs(band.gain_at(vctrl)), *SWEEP_FILTER)
            points.append((temperature, vctrl, loop.bandwidth_hz(), loop.phase_margin_deg()))
        return points, None

    held = True
    for start in RAMP_TEMPERATURES:
        code, _, _ = band_search([band_at(tables, c, start).park_hz for c in range(CODES)])
        up, lost_up = walk(code, list(range(start, hottest, step)) + [hottest])
        down, lost_down = walk(code, list(range(start, coldest, -step)) + [coldest])
        low = down[-1][0] if down else start
        high = up[-1][0] if up else start
        points = up + down
        report(f"calibrated at {start} C (band {code}, vctrl {points[0][1]:.3f} V): lock holds from {low} to {high} C, "
               f"vctrl {min(p[1] for p in points):.3f} to {max(p[1] for p in points):.3f} V, bandwidth "
               f"{min(p[2] for p in points) / 1e6:.2f} to {max(p[2] for p in points) / 1e6:.2f} MHz, phase margin "
               f"at least {min(p[3] for p in points):.1f} deg")
        if start in (coldest, hottest):
            lost = lost_up if start == coldest else lost_down
            edge = points[-1] if start == hottest else up[-1]
            if lost is None:
                report(f"  ramp from {start} C to the other end and back: lock holds")
            else:
                held = False
                report(f"  ramp from {start} C to the other end: lock lost at {lost} C, where vctrl had reached "
                       f"{edge[1]:.3f} V (window {tables[start].window_v[0]:.2f} to {tables[start].window_v[1]:.2f} V)")
    report(f"temperature_ramp_lock_held = {int(held)}")
    return held


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Mazik loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="measure the oscillator's bands at one corner (hand run)")
    tables.add_argument("--corner", required=True)
    tables.add_argument("--bank", choices=list(BANKS), default="schematic",
                        help="the bank's schematic, or the netlist that make extract writes")
    commands.add_parser("cold-start-sweep", help="cold start on the committed tables, 2.4 GHz between bands")
    commands.add_parser("temperature-ramp", help="calibrate at each end of the temperature range and ramp")
    options = parser.parse_args(arguments)

    if options.command == "tables":
        print(f"wrote {write_table(options.corner, bank=options.bank)}")
    elif options.command == "cold-start-sweep":
        return 0 if sweep_cold_start() <= 25e-6 else 1
    elif options.command == "temperature-ramp":
        return 0 if ramp_temperature() else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
