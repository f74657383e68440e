"""Closed-loop bench: one transient from a preset vctrl offset and a 0.1 ns phase error, run until it settles."""

import contextlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mazik import measure, spice
from mazik.session import Session

ROOT = spice.ROOT
BEHAVIOURAL = ROOT / "models" / "behavioural"

# Behavioural block, and the cells it stands in for
BLOCKS = {
    "bias": ["bias"],
    "vco": ["vco_core", "bank"],
    "cml_div2": ["cml_div2"],
    "cml2cmos": ["cml2cmos"],
    "tspc_div2": ["tspc_div2"],
    "tspc_div3": ["tspc_div3"],
    "pfd": ["pfd"],
    "cp": ["cp"],
    "lf": ["lf"],
}
CONNECTING = ["models/coil.sp", "netlist/vco.sp", "netlist/spine.sp", "netlist/pll.sp"]

TARGET_HZ = 2.4e9
DIVISION = 24
REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
MAXSTEP = 10.4e-12

# Start
# The reference is STEP off a feedback edge and vctrl starts PRESET off lock, both asking for the same
# correction, which moves vctrl toward the window's centre. The run's length follows the start's size,
# since the judged window must drift by under DRIFT. A 0.2 ns step with 10 mV needed 67 to 75 cycles,
# and half of each needs 48 to 50. PRESET is the model's best preset of vctrl and C1 for this step.
STEP = 0.1e-9
PRESET = 0.005

# Open-loop tune run, and the window in which the tank's start pulls vctrl below the C1 node.
# The open-loop frequency still falls by up to 1.6 MHz a reference cycle while the tank's swing settles
# (slow), so the lock point comes from the last whole feedback cycle, after TUNE_FROM.
TUNE_STOP = 35e-9
TUNE_FROM = 20e-9
TUNE_EARLIEST = 10e-9
DIP_WINDOW = (1e-9, 6e-9)

# The pump starts enabled and its PFD cleared. The pump's output cascodes take about 90 ns to come up
# after an enable, so a pump enabled at the step would deliver its first charge late. The reference
# rises with each of the first TRACK feedback edges, which holds the loop at its preset, and the step
# comes on the next one.
TRACK = 3
AFTER_EDGE = 1.5e-9

# CML divider's output swing, for its starting state
CML_SWING = 0.4

# Lock judgement, in reference cycles after the step.
# The run has settled when WINDOW consecutive edge errors span less than SPAN. The flat top of an
# overshoot passes that too, so the lock rows judge the JUDGED errors after a settled window, and only
# when a straight line through them moves by less than DRIFT and the errors did not turn round between
# the two windows. A refused window slides on with the run, and a run with no judged window by
# MAXIMUM_CYCLES fails. After its overshoot the transistor loop returns to its offset with a time
# constant of about 9 cycles at every corner, so a judged window moving by under DRIFT has about 3 ps
# left to go. From the start of STEP and PRESET that takes 48 to 50 cycles, and MAXIMUM_CYCLES leaves
# 40 more.
WINDOW = 10
SPAN = 10e-12
JUDGED = 10
DRIFT = 3e-12
MAXIMUM_CYCLES = 90
SETTLED = 50e-12

# Ripple on vctrl, at the reference harmonics and at twice the oscillator frequency
RIPPLE_HARMONICS = (1, 2, 3)

# Admittance into vctrl, for the filter's values, up to two and a half times the loop's bandwidth.
# Above that the resting tank adds a series loss to the varactors' capacitance, and at fast the idle pump
# adds a conductance that wanders by about a tenth of 1/R1, neither of which the fit holds, so it may
# miss by up to FIT_LIMIT. With 10 MHz in the set the fit missed by 6.4% at slow.
FILTER_FREQUENCIES = (1e3, 1e4, 1e5, 3e5, 1e6, 2e6, 3e6, 5e6)
FIT_LIMIT = 0.05

# Phase errors of the pump's charge sweep, on the side of the step first
PUMP_ERRORS = (0.2e-9, 0.1e-9, 0.0, -0.05e-9)

# Filter node preset with vctrl, inside the filter instance
FILTER_NODE = "xpll.xfilter.zero"
VECTORS = ["ref_clk", "fb_clk", "fb", "vctrl", "filter", "supply"]
SAVED = f"v(ref_clk) v(fb_clk) v(xpll.fb) v(vctrl) v({FILTER_NODE}) i(vsupply)"


@dataclass
class LockPoint:
    band: int
    vctrl: float
    gain: float


@dataclass
class OpenLoop:
    feedback: np.ndarray
    frequency: float
    tuning: float


@dataclass
class Result:
    figures: dict
    time: np.ndarray
    vctrl: np.ndarray
    reference_edges: np.ndarray
    errors: np.ndarray
    predicted: np.ndarray
    step_edge: float
    judged: tuple = ()


class NotLocked(spice.SimulationError):
    pass


def parse_blocks(text):
    """The blocks named on the command line, 'all' for every one."""
    if not text:
        return []
    names = list(BLOCKS) if text == "all" else [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise ValueError(f"no behavioural model for {', '.join(unknown)}; known: {', '.join(BLOCKS)}")
    return names


def includes(setup, behavioural):
    """Include lines: the corner's cell netlist, or one built here with behavioural blocks swapped in."""
    connecting = [name for name in CONNECTING if "vco" not in behavioural or name not in ("models/coil.sp", "netlist/vco.sp")]
    if not behavioural:
        return setup.includes(*connecting)

    replaced = {cell for block in behavioural for cell in BLOCKS[block]}
    drawn = [name for name in setup.extracted if name not in replaced]
    parts = [spice.hand_netlist(skip=replaced, extracted=drawn)] + [(BEHAVIOURAL / f"{block}.sp").read_text() for block in behavioural]
    netlist = setup.folder / "loop_cells.spice"
    netlist.write_text("\n".join(parts) + "\n")

    lines = [f'.include "{setup.header}"', f'.include "{netlist}"']
    return "\n".join(lines + [f'.include "{ROOT / name}"' for name in connecting])


def behavioural_lock_point(target_hz):
    """Band and vctrl of the behavioural oscillator, from its own parameter defaults."""
    text = (BEHAVIOURAL / "vco.sp").read_text()
    defaults = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", re.search(r"(?ms)^\.subckt mazik_vco.*?(?=^\*|^[a-z])", text)[0]))
    centre, gain, step, park = (float(defaults[name]) for name in ("centre", "gain", "step", "park"))
    band = int(np.clip(round(8 - (target_hz - centre) / step), 0, 15))
    vctrl = park + (target_hz - centre - step * (8 - band)) / gain
    return LockPoint(band, vctrl, gain)


def oscillator_runner(oscillator):
    """Oscillator points in a vco.Session, as vco.simulate() would run them, each stopped once its cycles are in."""
    from mazik import vco

    def run(points, tag):
        # A guess above every band needs at most one resume a point
        results = [oscillator.point(code, voltage, vco.HIGHEST, with_devices=False) for code, voltage in points]
        return results, {"vpark_v": oscillator.park}
    return run


def search_band(run):
    """The band search of vco.search_band(), its points run by run(points, tag): {code: frequency at park} of
    the two codes about the target."""
    from mazik import vco
    park, code = {}, 0
    for bit in reversed(range(vco.BITS)):
        trial = code | 1 << bit
        results, _ = run([(trial, (vco.PARK, 0.0))], f"search{bit}")
        park[trial] = results[0]["frequency"]
        if park[trial] > TARGET_HZ:
            code = trial
    missing = [c for c in (code, code + 1) if c in vco.CODES and c not in park]
    if missing:
        results, _ = run([(c, (vco.PARK, 0.0)) for c in missing], "search_neighbours")
        park.update({c: result["frequency"] for c, result in zip(missing, results)})
    return {c: park[c] for c in (code, code + 1) if c in park}


def lock_point(setup, behavioural, oscillator=None):
    """Band, vctrl and gain for the target as the vco bench finds them: a search at park, the gain at park and
    three points about the guess."""
    if "vco" in behavioural:
        return behavioural_lock_point(TARGET_HZ)
    from mazik import vco
    run = oscillator_runner(oscillator)
    at_park = {}

    def search(points, tag):
        results, extra = run(points, tag)
        at_park.update({code: result for (code, _), result in zip(points, results)})
        return results, extra

    frequencies = search_band(search)
    details = vco.lock_details(setup, TARGET_HZ, frequencies, at_park, vco.GAIN_OFFSETS, run)
    return LockPoint(int(details["code"]), float(details["vctrl"]), float(details["gain"]))


def window_centre(vdd):
    return (0.45 + vdd - 0.3) / 2


def reference_wave(pulses, vdd):
    """PWL points with 100 ps edges, each pulse given by the mid-points of its rising and falling edges."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.12e} {level:g}" for time, level in points)


def body(setup, behavioural, point, filter_start, vctrl_start, pump=False, pulses=()):
    """The whole loop from preset voltages, with the pump off or on from the start, and the reference pulses."""
    vdd = setup.vdd
    bits = [vdd if point.band >> k & 1 else 0.0 for k in range(4)]

    # Divider states
    # The TSPC stages keep their state on dynamic nodes with no DC path, and without a state the whole
    # loop's operating point fails at the fast corner, so each divider starts from a valid one.
    states = []
    if "tspc_div2" not in behavioural:
        states += [f"v(xpll.{name}.feedback)=0" for name in ("xdiv2_first", "xdiv2_second", "xload_dummy")]
    if "tspc_div3" not in behavioural:
        states += [f"v(xpll.xdiv3.{name})={vdd}" for name in ("q1b", "q2b")]
    # The CML divider's latches are symmetric, so its outputs start from one state of its cycle.
    states += [f"v(xpll.i_p)={vdd}", f"v(xpll.i_n)={vdd - CML_SWING:.3f}"]
    if pump and "pfd" not in behavioural:
        states += [f"v(xpll.xpfd.{name})={vdd}" for name in ("up_n", "dn_n")]
    initial_states = f".ic {' '.join(states)}" if states else ""
    return f"""{includes(setup, behavioural)}
.options method=trap klu

vsupply vdd 0 {{vdd}}
vreference reference_source 0 pwl({reference_wave(pulses, vdd)} 1 0)
rreference reference_source ref_in 50

* Controls through resistors
vband0 band0_source 0 {bits[0]}
rband0 band0_source band0 1k
vband1 band1_source 0 {bits[1]}
rband1 band1_source band1 1k
vband2 band2_source 0 {bits[2]}
rband2 band2_source band2 1k
vband3 band3_source 0 {bits[3]}
rband3 band3_source band3 1k
vpark park_source 0 0
rpark park_source park 1k
ven en_source 0 {{vdd}}
ren en_source en 1k
vbias_en bias_en_source 0 {{vdd}}
rbias_en bias_en_source bias_en 1k
vpump_en pump_en_source 0 {vdd if pump else 0}
rpump_en pump_en_source pump_en 1k

xpll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8 phase_wide vctrl
+ bias_en pump_en vdd 0 mazik_pll

* Preset filter, a kick that starts the tank, divider and PFD states
.ic v(vctrl)={vctrl_start:.6f} v({FILTER_NODE})={filter_start:.6f} v(xpll.tank_p)=0.05 v(xpll.tank_n)=-0.05
{initial_states}
.save {SAVED}
"""


def start(session, stop, until):
    """Run the transient from zero to until, within a transient that could reach stop."""
    # XSPICE parts would cut trtol to 1 and double the step count, so they keep the analog default.
    session.command("set xtrtol=7\nset numdgt=12")
    session.command(f"stop when time > {until:.6e}")
    output = session.command(f"tran {MAXSTEP:g} {stop:.6e} 0 {MAXSTEP:g}")
    # When the operating point fails, ngspice falls back to a transient op that drops every .ic.
    if "Transient op started" in output:
        raise spice.SimulationError(f"{session.name}: no operating point, and the transient op ignores the vctrl preset")


def resume(session, until):
    session.command(f"delete all\nstop when time > {until:.6e}\nresume")


def snapshot(session, setup, names=VECTORS):
    """The named vectors from the start of the transient to where it stands."""
    path = setup.folder / f"{session.name}.data"
    saved = " ".join(SAVED.split()[VECTORS.index(name)] for name in names)
    session.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {path.name} {saved}")
    return read(path, names)


def read(path, names=VECTORS):
    """Time and vectors from a deck's data file."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable data ({error})") from None
    return clean(table, names, path)


def clean(table, names, path):
    """Time and vectors from a table of time and one column a name.

    XSPICE event iterations repeat a time point, sometimes 1e-19 s apart, and the event-free sample is the
    last one written, so every sample that a later one follows within 0.1 fs is dropped.
    """
    if table.shape[1] != len(names) + 1 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: {table.shape} table, not {len(names) + 1} finite columns")
    time = table[:, 0]
    if np.any(np.diff(time) < -1e-16):
        raise spice.SimulationError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 1e-16, True)
    return time[keep], {name: table[keep, k + 1] for k, name in enumerate(names)}


class Reader:
    """The named vectors of a stopped transient from its start, of which ngspice writes only the samples
    added since the last read.

    A vector cut from the transient's plot keeps that plot's scale, so the new samples are copied into a
    plot of their own, written, and the plot destroyed.
    """

    def __init__(self, session, setup, names):
        self.session = session
        self.names = names
        self.path = setup.folder / f"{session.name}_part.data"
        self.saved = [SAVED.split()[VECTORS.index(name)] for name in names]
        self.plot = session.command("echo plot=$curplot").split("plot=")[-1].split()[0]
        self.table = np.empty((0, len(names) + 1))

    def read(self):
        first = len(self.table)
        cuts = [f"let loop_part_{k} = {vector}[{first},loop_part_last]" for k, vector in enumerate(["time"] + self.saved)]
        copies = [f"let {name} = {self.plot}.loop_part_{k + 1}" for k, name in enumerate(self.names)]
        self.session.command("\n".join(["let loop_part_last = length(time) - 1", *cuts, "setplot new",
                                         f"let time = {self.plot}.loop_part_0", *copies, "setscale time",
                                         "set wr_singlescale", "set wr_vecnames", f"wrdata {self.path.name} {' '.join(self.names)}",
                                         "destroy $curplot", f"setplot {self.plot}"]))
        try:
            part = np.loadtxt(self.path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise spice.SimulationError(f"{self.path}: unreadable data ({error})") from None
        if part.shape[1] != self.table.shape[1]:
            raise spice.SimulationError(f"{self.path}: {part.shape} table, not {self.table.shape[1]} columns")
        self.table = np.vstack([self.table, part])
        return clean(self.table, self.names, self.path)


def check_preset(vectors, vctrl_start):
    held = vectors["filter"][0]
    if abs(held - vctrl_start) > 5e-3:
        raise spice.SimulationError(f"the C1 node started at {held:.3f} V, not at its preset {vctrl_start:.3f} V")


def open_loop(setup, time, vectors, vctrl_start, since):
    """Feedback edges at the PFD input with the pump off, and the frequency and mean vctrl after since."""
    check_preset(vectors, vctrl_start)
    edges = measure.edges(time, vectors["fb"], setup.vdd / 2, "rise", minimum=3)
    late = edges[edges > since]
    # Where the edges fall so that one lies after since, the cycle ending on it starts before since
    if len(late) < 2 and len(edges) >= 2 and edges[-2] > TUNE_EARLIEST:
        late = edges[-2:]
    if len(late) < 2:
        raise spice.SimulationError(f"the feedback divider gave {len(late)} edges after {since * 1e9:.0f} ns")
    cycles = np.diff(late)
    if np.any(np.abs(cycles / REFERENCE_PERIOD - 1) > 0.02):
        raise spice.SimulationError(f"feedback period {cycles.min() * 1e9:.3f} to {cycles.max() * 1e9:.3f} ns, not 10 ns")
    tuning = average(time, vectors["vctrl"], late[0], late[-1])
    frequency = DIVISION * (len(late) - 1) / (late[-1] - late[0])
    return OpenLoop(edges, frequency, tuning)


def reference_plan(applied, feedback, period, now, step, stop, track=TRACK):
    """Reference pulses from now on, given those applied so far and the feedback edges seen so far.

    Reference rise k goes with feedback edge k. The first track rises come with their feedback edges,
    predicted from the last one seen and the period. From feedback edge track on, the reference is periodic
    and leads that edge by step. Returns the pulses and the time of the step's reference rise.
    """
    if len(feedback) == 0 or not period > 0:
        raise spice.SimulationError("no feedback edge or period to place the reference on")
    pulses = [pulse for pulse in applied if pulse[0] < now]
    kept = len(pulses)
    seen = len(feedback) - 1

    def edge(k):
        return feedback[k] if k <= seen else feedback[-1] + (k - seen) * period

    for k in range(len(pulses), track):
        pulses.append((edge(k), edge(k) + REFERENCE_PERIOD / 2))
    step_at = edge(track) - step
    rises = step_at + REFERENCE_PERIOD * np.arange(int((stop - step_at) / REFERENCE_PERIOD) + 1)
    pulses += [(rise, rise + REFERENCE_PERIOD / 2) for rise in rises if rise + REFERENCE_PERIOD / 2 + EDGE < stop]
    if pulses[kept][0] < now + EDGE:
        raise spice.SimulationError(f"the next reference rise falls before {now * 1e9:.2f} ns, where the run stands")
    return pulses, step_at


@dataclass
class Lock:
    """Judgement of an edge error sequence: the judged errors lie at start up to stop, when locked."""
    locked: bool
    reason: str
    start: int = 0
    stop: int = 0
    error: float = float("nan")
    offset: float = float("nan")
    drift: float = float("nan")


def drift(errors):
    """Change of a least-squares straight line through errors one cycle apart, from the first to the last."""
    errors = np.asarray(errors, dtype=float)
    cycles = np.arange(len(errors))
    return float(np.polyfit(cycles, errors, 1)[0] * cycles[-1])


def judge_lock(errors, window=WINDOW, span=SPAN, judged=JUDGED, bound=DRIFT):
    """Lock over the first judged errors that follow a settled window, stay settled and no longer move.

    A window has settled when its errors span less than span. The judged errors right after it must span
    less than span too, and a straight line through them must move by less than bound. A line through the
    settled window that moves by bound or more the other way means that the errors turned round between
    the two, on an overshoot's top, and refuses them as well. The lock error is the judged errors' worst
    absolute value.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("edge errors must be a finite sequence")
    if len(errors) < window + judged:
        return Lock(False, f"{len(errors)} edge errors, fewer than the {window + judged} that a judgement needs")
    refused = None
    for start in range(window, len(errors) - judged + 1):
        settled, values = errors[start - window:start], errors[start:start + judged]
        if np.ptp(settled) >= span or np.ptp(values) >= span:
            continue
        moved, before = drift(values), drift(settled)
        if abs(moved) < bound and not (moved * before < 0 and abs(before) >= bound):
            return Lock(True, "locked", start, start + judged, float(np.max(np.abs(values))), float(np.mean(values)), moved)
        refused = (start, moved, before)
    if refused:
        start, moved, before = refused
        return Lock(False, f"the errors settled, but went on moving: the last judged window, from cycle {start}, "
                           f"drifted by {moved * 1e12:.1f} ps after {before * 1e12:.1f} ps over the settled window")
    least = min(np.ptp(errors[k:k + window]) for k in range(len(errors) - window + 1))
    return Lock(False, f"no two windows of {window} and {judged} edge errors in a row each spanned less than "
                       f"{span * 1e12:.0f} ps (the least span of {window} was {least * 1e12:.1f} ps)")


def settle_time(reference_edges, errors, start, stop):
    """First reference edge after start from which every error up to stop stays under the bound."""
    inside = (reference_edges >= start) & (reference_edges < stop)
    times, values = reference_edges[inside], np.abs(errors[inside])
    if len(values) == 0 or values[-1] >= SETTLED:
        return None
    last_bad = np.nonzero(values >= SETTLED)[0]
    return float(times[last_bad[-1] + 1] if len(last_bad) else times[0]) - start


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ripple(time, values, frequencies, start, stop):
    """Peak amplitude of each frequency in a waveform between start and stop, after removing a straight line.

    The window should hold a whole number of cycles of every frequency. The samples need not be evenly spaced.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be one-dimensional arrays of the same length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise ValueError("non-finite values or time not increasing")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    inner = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(stop, time, values)]))
    if len(window) < 8:
        raise ValueError(f"{len(window)} samples in the window")
    slope, offset = np.polyfit(window - start, samples, 1)
    samples = samples - offset - slope * (window - start)
    amplitudes = []
    for frequency in frequencies:
        highest = 1 / (2 * np.max(np.diff(window)))
        if not 0 < frequency < highest:
            raise ValueError(f"{frequency:g} Hz lies outside 0 to {highest:g} Hz for these samples")
        phasor = np.trapezoid(samples * np.exp(-2j * np.pi * frequency * (window - start)), window)
        amplitudes.append(float(2 * abs(phasor) / (stop - start)))
    return amplitudes


def model_error(measured, predicted, step):
    """Largest difference of two edge error responses at the same edges, as a share of the step in %."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.ndim != 1 or len(measured) == 0:
        raise ValueError(f"responses of {measured.shape} and {predicted.shape} edges do not pair up")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise ValueError("non-finite edge error")
    if not step:
        raise ValueError("zero step")
    return float(np.max(np.abs(measured - predicted)) / abs(step) * 100)


def vctrl_admittance(setup, behavioural, point, vctrl):
    """Admittance into vctrl at each of FILTER_FREQUENCIES, with the filter, the idle pump and the resting oscillator.

    The oscillator's tank rests at its DC point here, so the varactors' share is their capacitance at
    rest, not their average over a cycle of the swing.
    """
    vdd = setup.vdd
    bits = [vdd if point.band >> k & 1 else 0.0 for k in range(4)]
    connecting = [name for name in ("models/coil.sp", "netlist/vco.sp") if "vco" not in behavioural]
    lines = includes(setup, behavioural).split("\n")[:2] + [f'.include "{ROOT / name}"' for name in connecting]
    lines += ["", "vsupply vdd 0 {vdd}",
              "xbias vdd ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias",
              "xvco tank_p tank_n vctrl band0 band1 band2 band3 ib_vco vdd vdd 0 mazik_vco",
              "xpump 0 vdd 0 vdd vctrl 0 vpark ib_cp vdd vdd 0 mazik_cp",
              "xfilter vctrl vdd 0 mazik_lf",
              "cwire_vctrl vctrl 0 20f",
              "rdivider ib_div vdd 4k", "rbuffer ib_buf vdd 4k",
              f"vvctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += [f"vband{k} band{k} 0 {bits[k]}" for k in range(4)]
    control = ["op"]
    for number, frequency in enumerate(FILTER_FREQUENCIES):
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let admittance_real_{number} = -real(i(vvctrl))",
                    f"let admittance_imag_{number} = -imag(i(vvctrl))",
                    f"print admittance_real_{number} admittance_imag_{number}", "destroy all"]
    found = spice.values(spice.run(setup, "vctrl_admittance", "\n".join(lines), "\n".join(control)))
    names = [f"admittance_{part}_{number}" for number in range(len(FILTER_FREQUENCIES)) for part in ("real", "imag")]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"vctrl_admittance: {', '.join(missing[:3])} not printed")
    return np.array([found[f"admittance_real_{k}"] + 1j * found[f"admittance_imag_{k}"]
                     for k in range(len(FILTER_FREQUENCIES))])


def fit_filter(frequencies, admittance):
    """R1, C1 and C2 in all, and a shunt conductance, fitted to the admittance into vctrl.

    The node is C2 in parallel with R1 in series with C1, so for a given R1 C1 the admittance is linear in
    the conductance, C2 and C1. That time constant is searched on a log grid and refined by golden
    sections. Every frequency counts with its relative error.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.shape != admittance.shape or len(frequencies) < 4:
        raise ValueError(f"{len(frequencies)} frequencies and {admittance.shape} admittances; at least 4 pairs")
    if not (np.all(np.isfinite(admittance)) and np.all(frequencies > 0)):
        raise ValueError("non-finite admittance or a frequency not above zero")
    omega = 2 * np.pi * frequencies
    capacitance = admittance.imag / omega
    if capacitance[0] <= 0 or capacitance[-1] <= 0 or capacitance[0] <= capacitance[-1]:
        raise ValueError("the admittance is not that of a filter with C1 larger than C2")
    weight = 1 / np.abs(admittance)

    def solve(tau):
        columns = np.column_stack([np.ones_like(omega), 1j * omega, 1j * omega / (1 + 1j * omega * tau)])
        system = columns * weight[:, None]
        target = admittance * weight
        values = np.linalg.lstsq(np.vstack([system.real, system.imag]), np.concatenate([target.real, target.imag]),
                                 rcond=None)[0]
        residual = np.abs(columns @ values - admittance) * weight
        return float(np.max(residual)), values

    grid = np.logspace(-10, -4, 241)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, len(grid) - 1)])
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(np.exp(left))[0] < solve(np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    worst, (conductance, c2, c1) = solve(tau)
    if worst > FIT_LIMIT or not (c1 > 0 and c2 > 0):
        raise ValueError(f"the filter fit misses the admittance by {worst * 100:.1f} %")
    return {"r1": tau / c1, "c1": float(c1), "c2": float(c2), "conductance": float(conductance), "misfit": worst}



def loop_lock_point(setup, behavioural, prefix, point, oscillator, figures):
    """Lock point in the loop itself, from an open-loop run at the oscillator bench's lock point.

    The oscillator bench's load and time step differ from the loop's, which moves the lock by tens of mV,
    so a short open-loop run measures the loop's own frequency and the lock point is moved by the gain.
    The tank's start-up pulls vctrl below the C1 node through the varactors, and the closed-loop run
    presets vctrl higher by that dip, so that the oscillator does not drift while vctrl relaxes.
    Returns the open-loop run, the dip, the lock point and the gain there.
    """
    mark = spice.cpu_seconds()
    with Session(setup, prefix + "_tune", body(setup, behavioural, point, point.vctrl, point.vctrl)) as session:
        start(session, TUNE_STOP, TUNE_STOP)
        time, vectors = snapshot(session, setup)
    tune = open_loop(setup, time, vectors, point.vctrl, TUNE_FROM)
    dip = average(time, vectors["filter"] - vectors["vctrl"], *DIP_WINDOW)

    # Gain at the loop's own lock point, and that point again by the mean of both gains
    locked = tune.tuning + (TARGET_HZ - tune.frequency) / point.gain
    gain = lock_gain(setup, behavioural, point, locked, oscillator)
    locked = tune.tuning + (TARGET_HZ - tune.frequency) / ((point.gain + gain) / 2)
    figures["tune_frequency_mhz"] = (tune.frequency - TARGET_HZ) / 1e6
    figures["tune_vctrl_v"] = tune.tuning
    figures["tune_cpu_s"] = spice.cpu_seconds() - mark
    return tune, dip, locked, gain


def run(setup, behavioural=(), plot=None, hold=None):
    """The closed-loop bench. With hold, the step response runs that many reference cycles before it is judged."""
    behavioural = list(behavioural)
    cpu_start = spice.cpu_seconds()
    prefix = "loop_" + ("_".join(behavioural) if len(behavioural) < len(BLOCKS) else "behavioural") if behavioural else "loop"
    figures = {}
    threshold = setup.vdd / 2

    # Lock point at this corner, in an oscillator session that the gain run uses again.
    # The session's CPU time counts once it has closed, so search_cpu_s holds the gain points as well.
    with contextlib.ExitStack() as stack:
        oscillator = None
        if "vco" not in behavioural:
            from mazik import vco
            oscillator = stack.enter_context(vco.Session(setup, prefix + "_oscillator"))
        point = lock_point(setup, behavioural, oscillator)
        tune, dip, locked, gain = loop_lock_point(setup, behavioural, prefix, point, oscillator, figures)
    figures["search_cpu_s"] = spice.cpu_seconds() - cpu_start - figures["tune_cpu_s"]
    mark = spice.cpu_seconds()

    # The response moves vctrl toward the window's centre. A fast start and a leading feedback edge
    # both ask for the same correction, and with a negative gain that correction raises vctrl.
    upward = 1.0 if window_centre(setup.vdd) >= locked else -1.0
    preset = locked + np.sign(point.gain) * upward * PRESET
    lead = np.sign(point.gain) * upward * STEP
    figures["tune_cpu_s"] += spice.cpu_seconds() - mark

    # Loop parts for the model at the lock point
    mark = spice.cpu_seconds()
    parts = loop_parts(setup, behavioural, point, locked, np.sign(lead))
    figures["parts_cpu_s"] = spice.cpu_seconds() - mark

    # One transient: the reference follows the feedback for the first edges, then steps ahead, and the
    # loop runs until the edge error has settled
    mark = spice.cpu_seconds()
    stop = (TRACK + max(MAXIMUM_CYCLES, hold or 0) + 3) * REFERENCE_PERIOD
    expected = DIVISION / (TARGET_HZ + point.gain * (preset - locked))
    first = tune.feedback[0]
    pulses = [(first, first + REFERENCE_PERIOD / 2)]
    deck = body(setup, behavioural, point, preset, preset + dip, pump=True, pulses=pulses)
    with Session(setup, prefix, deck) as session:
        start(session, stop, first + AFTER_EDGE)
        step_at = None
        for _ in range(TRACK):
            time, vectors = snapshot(session, setup, ["fb", "filter"])
            feedback = measure.edges(time, vectors["fb"], threshold, "rise", minimum=1)
            period = feedback[-1] - feedback[-2] if len(feedback) > 1 else expected
            pulses, step_at = reference_plan(pulses, feedback, period, time[-1], lead, stop)
            session.command(f"alter @vreference[pwl] = [ {reference_wave(pulses, setup.vdd)} 1 0 ]")
            if len(feedback) >= TRACK:
                break
            resume(session, feedback[-1] + period + AFTER_EDGE)
        if len(feedback) < TRACK:
            raise spice.SimulationError(f"{len(feedback)} feedback edges before the step, not {TRACK}")
        figures["step_time_points"] = len(time)
        start_frequency = DIVISION / period
        last_period = (feedback[-2], feedback[-1])

        # Step response, one reference cycle at a time until lock is judged
        rises = np.array([rise for rise, _ in pulses if rise >= step_at - 1e-12])
        reader = Reader(session, setup, ["ref_clk", "fb_clk"])
        for cycles in range(hold or WINDOW + JUDGED, (hold or MAXIMUM_CYCLES) + 1):
            resume(session, rises[cycles - 1] + 0.6 * REFERENCE_PERIOD)
            time, vectors = reader.read()
            reference_clock, errors = edge_errors(time, vectors, threshold, step_at - REFERENCE_PERIOD / 2)
            lock = judge_lock(errors)
            if lock.locked and not hold:
                break
        time, vectors = snapshot(session, setup)
        usage = session.command("rusage all")
    figures["loop_cpu_s"] = spice.cpu_seconds() - mark
    check_preset(vectors, preset)
    if points := re.search(r"Transient timepoints\s*=\s*(\d+)", usage):
        figures["loop_time_points"] = int(points[1])
    step_edge = reference_clock[0] - REFERENCE_PERIOD / 2
    if not lock.locked:
        result = Result(figures, time, vectors["vctrl"], reference_clock, errors, np.full(len(errors), np.nan), step_edge)
        write_response(setup.folder / f"{prefix}_response.csv", result, vectors["filter"])
        if plot:
            draw(result, plot, setup, behavioural)
        raise NotLocked(f"no lock after {len(errors)} reference cycles: {lock.reason}")

    # Run up to the judged window's end
    reference_clock, errors = reference_clock[:lock.stop], errors[:lock.stop]
    judged = np.arange(lock.start, lock.stop)
    window_start = reference_clock[judged[0]] - REFERENCE_PERIOD / 2
    window_stop = reference_clock[judged[-1]] + REFERENCE_PERIOD / 2
    figures.update({
        "lock_error_ps": lock.error * 1e12,
        "locked_offset_ps": lock.offset * 1e12,
        "lock_drift_ps": lock.drift * 1e12,
        "power_mw": measure.power(time, vectors["supply"], setup.vdd, window_start, window_stop) * 1e3,
        "vctrl_min_v": float(vectors["vctrl"][time > step_edge].min()),
        "vctrl_max_v": float(vectors["vctrl"][time > step_edge].max()),
        "lock_band": point.band,
        "lock_vctrl_v": point.vctrl,
        "lock_gain_mhz_per_v": point.gain / 1e6,
        "loop_gain_mhz_per_v": gain / 1e6,
        "loop_lock_vctrl_v": locked,
        "locked_vctrl_v": average(time, vectors["filter"], window_start, window_stop),
        "start_vctrl_v": average(time, vectors["vctrl"], *last_period),
        "start_filter_v": average(time, vectors["filter"], *last_period),
        "start_dip_mv": dip * 1e3,
        "start_frequency_mhz": (start_frequency - TARGET_HZ) / 1e6,
        "first_error_ps": float(errors[0]) * 1e12,
        "lead_ps": lead * 1e12,
        "settle_cycles": lock.start,
        "run_cycles": lock.stop,
    })
    bound = settle_time(reference_clock, errors, step_edge, window_stop)
    if bound is not None:
        figures["settle_us"] = bound * 1e6

    # Ripple on vctrl over the lock window
    frequencies = [harmonic / REFERENCE_PERIOD for harmonic in RIPPLE_HARMONICS] + [2 * TARGET_HZ]
    amplitudes = ripple(time, vectors["vctrl"], frequencies, window_start, window_start + JUDGED * REFERENCE_PERIOD)
    for harmonic, amplitude in zip(RIPPLE_HARMONICS, amplitudes):
        figures[f"vctrl_ripple_{harmonic * 100}mhz_mv"] = amplitude * 1e3
    figures["vctrl_ripple_2f0_mv"] = amplitudes[-1] * 1e3

    # Model from the same state at the step, about the pump's locked offset.
    # vctrl and C1 start from their own offsets from the C1 voltage where the loop settled, because vctrl
    # may still be settling onto C1 after the tank's start.
    mark = spice.cpu_seconds()
    figures.update({"model_pump_slope_ua": parts["pump_slope"] * 1e6, "model_offset_ps": parts["offset"] * 1e12,
                    "model_r1_kohm": parts["r1"] / 1e3, "model_c1_pf": parts["c1"] * 1e12, "model_c2_pf": parts["c2"] * 1e12,
                    "model_filter_misfit_pct": parts["misfit"] * 100})
    measured = errors - parts["offset"]
    vctrl_offset = -np.sign(gain) * (figures["start_vctrl_v"] - figures["locked_vctrl_v"])
    filter_offset = -np.sign(gain) * (figures["start_filter_v"] - figures["locked_vctrl_v"])
    predicted = model_response(vctrl_offset, filter_offset, measured[0], parts, abs(gain), len(errors))
    figures["model_error_pct"] = model_error(measured, predicted, STEP)
    figures["model_cpu_s"] = spice.cpu_seconds() - mark
    figures["cpu_s"] = spice.cpu_seconds() - cpu_start

    result = Result(figures, time, vectors["vctrl"], reference_clock, errors, predicted + parts["offset"], step_edge,
                    (window_start, window_stop))
    write_response(setup.folder / f"{prefix}_response.csv", result, vectors["filter"])
    if plot:
        draw(result, plot, setup, behavioural)
    return result


def write_response(path, result, filter_node):
    """Edge errors of the transistors and the model at each reference edge, and the C1 node there."""
    np.savetxt(path, np.column_stack([result.reference_edges - result.step_edge, result.errors, result.predicted,
                                      np.interp(result.reference_edges, result.time, filter_node)]),
               delimiter=",", header="time_s,edge_error_s,model_error_s,c1_node_v", comments="# ")


def lock_gain(setup, behavioural, point, vctrl, oscillator=None):
    """Oscillator gain (Hz/V) in the oscillator bench, a secant through vctrl in the lock band."""
    if "vco" in behavioural:
        return point.gain
    from mazik import vco
    points = [(point.band, vctrl - vco.GAIN_STEP), (point.band, vctrl + vco.GAIN_STEP)]
    results, _ = oscillator_runner(oscillator)(points, "loop_gain")
    gain = (results[1]["frequency"] - results[0]["frequency"]) / (2 * vco.GAIN_STEP)
    if not gain < 0:
        raise spice.SimulationError(f"oscillator gain {gain / 1e6:.1f} MHz/V at {vctrl:.3f} V is not negative")
    return gain


def model_response(vctrl_offset, filter_offset, first_error, parts, gain, cycles):
    """Edge errors of the loop model from vctrl and C1 offsets and a first edge error, one a reference cycle.

    This is the model's own preset response with C1 free to start away from vctrl. Offsets are in volts
    that lower the frequency, gain is |df/dvctrl| and a positive error is a late feedback edge.
    """
    from mazik import model
    state = model.Filter(parts["r1"], parts["c1"], parts["c2"], vctrl_offset, filter_offset)
    first = model.REFERENCE_PERIOD + first_error
    frequency = model.TARGET_HZ - gain * vctrl_offset
    run = model.Run(lambda vctrl: model.TARGET_HZ - gain * vctrl, model.Pump.ideal(parts["pump_slope"]), state,
                    feedback_phase=1.0 - first * frequency / model.DIVIDER)
    run.until(cycles + 2)
    errors = np.array(run.errors[:cycles])
    if len(errors) < cycles:
        raise model.ModelError("the model's response lost pulses")
    return errors


def loop_parts(setup, behavioural, point, vctrl, lead):
    """Detector and pump slope, its locked edge offset, and the filter's R1, C1 and C2 in all, at this vctrl."""
    admittance = vctrl_admittance(setup, behavioural, point, vctrl)
    parts = fit_filter(FILTER_FREQUENCIES, admittance)
    if "pfd" in behavioural or "cp" in behavioural:
        parts["pump_slope"], parts["offset"] = behavioural_pump_current(), 0.0
    else:
        from mazik import pump
        errors = [-lead * error for error in PUMP_ERRORS]
        charges = pump.charge_sweep(setup, errors, vctrl, settle=1, name="loop_charge_sweep")
        slope, charge = pump.line_fit(errors, charges)[:2]
        # The sweep's error leads with the feedback; the loop's lags with it.
        parts["pump_slope"], parts["offset"] = slope, charge / slope
    if not parts["pump_slope"] > 0:
        raise spice.SimulationError(f"pump slope {parts['pump_slope'] * 1e6:.1f} uA is not positive")
    return parts


def behavioural_pump_current():
    text = (BEHAVIOURAL / "cp.sp").read_text()
    return float(re.search(r"current=([-+0-9.eE]+)u", text)[1]) * 1e-6


def edge_errors(time, vectors, threshold, after):
    """Reference clock edges after a time, and the feedback clock's error at each."""
    reference_clock = measure.edges(time, vectors["ref_clk"], threshold, "rise", minimum=2)
    feedback_clock = measure.edges(time, vectors["fb_clk"], threshold, "rise", minimum=2)
    reference_clock = reference_clock[reference_clock > after]
    if len(reference_clock) == 0:
        raise spice.SimulationError(f"no reference clock edge after {after * 1e9:.1f} ns")
    errors = measure.phase_error(reference_clock, feedback_clock, REFERENCE_PERIOD).errors
    return reference_clock, errors


def source(setup, behavioural=()):
    """Where the run's cells come from: the extracted bank, marked as such in a sign-off netlist or named in a
    hand run, and the schematic of every other cell."""
    drawn = list(setup.extracted)
    if not drawn and Path(setup.netlist).exists():
        text = Path(setup.netlist).read_text()
        drawn = [name for name, (subcircuit, _, _) in spice.EXTRACTED.items()
                 if re.search(rf"(?im)^\*\s*{subcircuit}\b.*\bextracted\b", text)]
    drawn = [name for name in drawn if not any(name in BLOCKS[block] for block in behavioural)]
    if len(behavioural) == len(BLOCKS):
        return "behavioural blocks"
    text = f"extracted {' and '.join(drawn)} and schematic" if drawn else "schematic"
    return text + (f" with behavioural {', '.join(behavioural)}" if behavioural else "")


def draw(result, path, setup, behavioural):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 6))
    keep = slice(None, None, max(1, len(result.time) // 20000))
    upper.plot(result.time[keep] * 1e6, result.vctrl[keep], linewidth=0.5)
    upper.set_ylabel("vctrl (V)")
    simulated = "behavioural blocks" if len(behavioural) == len(BLOCKS) else "transistors"
    lower.plot(result.reference_edges * 1e6, result.errors * 1e12, ".-", markersize=3, label=simulated)
    if np.all(np.isfinite(result.predicted)):
        lower.plot(result.reference_edges * 1e6, result.predicted * 1e12, "-", label="model")
    lower.axhline(50, color="grey", linewidth=0.5)
    lower.axhline(-50, color="grey", linewidth=0.5)
    lower.set_ylabel("feedback minus reference (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline(result.step_edge * 1e6, color="grey", linestyle=":", linewidth=0.8)
        if result.judged:
            axis.axvspan(result.judged[0] * 1e6, result.judged[1] * 1e6, color="grey", alpha=0.15, linewidth=0,
                         label="judged cycles" if axis is lower else None)
        axis.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)
    upper.set_title(f"Closed loop at {setup.corner}, {source(setup, behavioural)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def plot_path(setup, behavioural):
    suffix = "" if not behavioural else "_behavioural" if len(behavioural) == len(BLOCKS) else "_" + "_".join(behavioural)
    if os.environ.get("SIGNOFF_DIR"):
        return setup.folder / f"lock_{setup.corner}{suffix}.png"
    return ROOT / "build" / "plots" / f"lock_{setup.corner}{suffix}.png"
