"""Closed-loop bench: lock from a preset phase and voltage error, then a small reference step."""

import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mazik import measure, spice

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
REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
MAXSTEP = 10.4e-12
SETTLED = 50e-12
PRESET = 0.05
LEAD = 1e-9
STEP = 0.2e-9
WINDOW = 10

# Run plan, with the step and stop times for the transistor loop and for a loop with behavioural blocks.
# The behavioural loop runs at the plan's nominal gain and settles more slowly than the transistor loop.
PUMP_ON = 50e-9
OPEN_LOOP_STOP = PUMP_ON + 25e-9
PLAN = {"schematic": (0.65e-6, 1.15e-6), "behavioural": (1.3e-6, 2.3e-6)}

# Filter node preset with vctrl, inside the filter instance
FILTER_NODE = "xpll.xfilter.zero"


@dataclass
class LockPoint:
    band: int
    vctrl: float
    gain: float


@dataclass
class Result:
    figures: dict
    time: np.ndarray
    vctrl: np.ndarray
    reference_edges: np.ndarray
    errors: np.ndarray
    step_at: float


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
    parts = [spice.hand_netlist(skip=replaced)] + [(BEHAVIOURAL / f"{block}.sp").read_text() for block in behavioural]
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


def lock_point(setup, behavioural):
    if "vco" in behavioural:
        return behavioural_lock_point(TARGET_HZ)
    from mazik import vco
    band, vctrl, gain = vco.lock_point(setup, TARGET_HZ)
    return LockPoint(int(band), float(vctrl), float(gain))


def window_centre(vdd):
    return (0.45 + vdd - 0.3) / 2


def reference_wave(pulses, vdd):
    """PWL pulse train with 100 ps edges, each pulse given by the mid-points of its rising and falling edges."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    words = [f"{time:.9e} {level:g}" for time, level in points]
    return "\n+ ".join(" ".join(words[k:k + 8]) for k in range(0, len(words), 8))


def deck(setup, behavioural, point, vctrl_start, reference_pulses, pump_on, stop, name):
    """One transient of the whole loop. Returns the path of its data file."""
    vdd = setup.vdd
    bits = [vdd if point.band >> k & 1 else 0.0 for k in range(4)]
    pump = f"pwl(0 0 {pump_on:.9e} 0 {pump_on + EDGE:.9e} {vdd})" if pump_on < stop else "dc 0"
    reference = f"pwl({reference_wave(reference_pulses, vdd)})" if len(reference_pulses) else "dc 0"

    # Divider states
    # The TSPC stages keep their state on dynamic nodes with no DC path, and without a state the whole
    # loop's operating point fails at the fast corner, so each divider starts from a valid one.
    states = []
    if "tspc_div2" not in behavioural:
        states += [f"v(xpll.{name}.feedback)=0" for name in ("xdiv2_first", "xdiv2_second", "xload_dummy")]
    if "tspc_div3" not in behavioural:
        states += [f"v(xpll.xdiv3.{name})={vdd}" for name in ("q1b", "q2b")]
    divider_states = f".ic {' '.join(states)}" if states else ""
    data = setup.folder / f"{name}.data"
    body = f"""{includes(setup, behavioural)}
.options method=trap klu

vsupply vdd 0 {{vdd}}
vreference reference_source 0 {reference}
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
vpump_en pump_en_source 0 {pump}
rpump_en pump_en_source pump_en 1k

xpll ref_in clk_i clk_ib clk_q clk_qb band0 band1 band2 band3 park en ref_clk fb_clk div8 phase_wide vctrl
+ bias_en pump_en vdd 0 mazik_pll

* Preset filter, and a kick that starts the tank
.ic v(vctrl)={vctrl_start:.6f} v({FILTER_NODE})={vctrl_start:.6f} v(xpll.tank_p)=0.05 v(xpll.tank_n)=-0.05
{divider_states}
.save v(ref_clk) v(fb_clk) v(xpll.fb) v(vctrl) v({FILTER_NODE}) i(vsupply)
"""
    # XSPICE parts would cut trtol to 1 and double the step count, so they keep the analog default.
    control = f"""set xtrtol=7
set numdgt=12
tran {MAXSTEP:g} {stop:.6e} 0 {MAXSTEP:g}
set wr_singlescale
set wr_vecnames
wrdata {data.name} v(ref_clk) v(fb_clk) v(xpll.fb) v(vctrl) v({FILTER_NODE}) i(vsupply)
"""
    log = spice.run(setup, name, body, control)

    # When the operating point fails, ngspice falls back to a transient op that drops every .ic.
    if "Transient op started" in log:
        raise spice.SimulationError(f"{name}: no operating point, and the transient op ignores the vctrl preset")
    return data


def read(path):
    """Time and vectors from a deck's data file.

    XSPICE event iterations repeat a time point, sometimes 1e-19 s apart, and the event-free sample is the
    last one written, so every sample that a later one follows within 0.1 fs is dropped.
    """
    names = ["ref_clk", "fb_clk", "fb", "vctrl", "filter", "supply"]
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable data ({error})") from None
    if table.shape[1] != len(names) + 1 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: {table.shape} table, not {len(names) + 1} finite columns")
    time = table[:, 0]
    if np.any(np.diff(time) < -1e-16):
        raise spice.SimulationError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 1e-16, True)
    return time[keep], {name: table[keep, k + 1] for k, name in enumerate(names)}


def open_loop(setup, behavioural, point, vctrl_start, prefix):
    """Feedback edges at the PFD input with the pump off, and the filter's C1 node at the pump's turn-on."""
    path = deck(setup, behavioural, point, vctrl_start, [], OPEN_LOOP_STOP, OPEN_LOOP_STOP, f"{prefix}_open")
    time, vectors = read(path)
    held = vectors["filter"][0]
    if abs(held - vctrl_start) > 5e-3:
        raise spice.SimulationError(f"the C1 node started at {held:.3f} V, not at its preset {vctrl_start:.3f} V")
    edges = measure.edges(time, vectors["fb"], setup.vdd / 2, "rise", minimum=3)
    late = edges[edges > PUMP_ON / 2]
    if len(late) < 3 or late[-1] < PUMP_ON:
        raise spice.SimulationError(f"the feedback divider gave {len(late)} edges after {PUMP_ON / 2 * 1e9:.0f} ns")
    cycles = np.diff(late)
    if np.any(np.abs(cycles / REFERENCE_PERIOD - 1) > 0.02):
        raise spice.SimulationError(f"feedback period {cycles.min() * 1e9:.3f} to {cycles.max() * 1e9:.3f} ns, not 10 ns")
    inside = (time >= late[0]) & (time <= late[-1])
    tuning = float(np.trapezoid(vectors["vctrl"][inside], time[inside]) / (late[-1] - late[0]))
    frequency = 24 * (len(late) - 1) / (late[-1] - late[0])
    return late, float(np.interp(PUMP_ON, time, vectors["filter"])), tuning, frequency


def reference_plan(feedback, step, step_time, stop):
    """Pump turn-on, reference pulses and step time, from the open-loop feedback edges.

    The first reference pulse follows a feedback edge by 0.5 ns and clears the PFD, which has been held
    with DN set by the free-running feedback. The pump turns on 4 ns before the next feedback edge, and
    the periodic reference leads that edge by 1 ns.
    """
    anchor = np.nonzero(feedback > PUMP_ON)[0][0]
    pump_on = feedback[anchor] - 4e-9
    pulses = [(feedback[anchor - 1] + 0.5e-9, feedback[anchor - 1] + 4.5e-9)]
    rises = feedback[anchor] - LEAD + REFERENCE_PERIOD * np.arange(int((stop - feedback[anchor]) / REFERENCE_PERIOD) + 1)
    step_at = rises[rises >= step_time][0] - REFERENCE_PERIOD / 2
    rises = rises + np.where(rises > step_at, step, 0.0)
    pulses += [(rise, rise + REFERENCE_PERIOD / 2) for rise in rises if rise + REFERENCE_PERIOD / 2 + EDGE < stop]
    return pump_on, pulses, step_at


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


def run(setup, behavioural=(), plot=None):
    behavioural = list(behavioural)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = usage.ru_utime + usage.ru_stime
    prefix = "loop_" + ("_".join(behavioural) if len(behavioural) < len(BLOCKS) else "behavioural") if behavioural else "loop"

    # Lock point at this corner
    point = lock_point(setup, behavioural)

    # Lock point in the loop itself.
    # The oscillator bench's load and time step differ from the loop's, which moves the lock by tens of mV,
    # so a first open-loop run measures the loop's own frequency and the lock point is moved by the gain.
    _, _, tuning, frequency = open_loop(setup, behavioural, point, point.vctrl, prefix + "_tune")
    locked = tuning + (TARGET_HZ - frequency) / point.gain
    toward_centre = 1.0 if window_centre(setup.vdd) >= locked else -1.0

    # Start slow, so the frequency error and the lagging feedback ask for the same correction
    vctrl_start = locked - np.sign(point.gain) * PRESET

    # Open loop, to place the reference 1 ns ahead of a feedback edge.
    # The tank's start-up and the idle pump's switches move the filter before the pump turns on, so the
    # closed-loop preset takes out the drift seen here.
    feedback, drifted, _, _ = open_loop(setup, behavioural, point, vctrl_start, prefix)
    preset = vctrl_start - (drifted - vctrl_start)

    # A vctrl rise lowers the frequency, so the reference moves later when the centre is above the lock.
    step = -toward_centre * STEP * np.sign(point.gain)
    step_time, stop = PLAN["behavioural" if behavioural else "schematic"]
    pump_on, pulses, step_at = reference_plan(feedback, step, step_time, stop)

    # Closed loop
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop_start = usage.ru_utime + usage.ru_stime
    path = deck(setup, behavioural, point, preset, pulses, pump_on, stop, prefix)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop_cpu = usage.ru_utime + usage.ru_stime - loop_start
    time, vectors = read(path)
    if abs(vectors["filter"][0] - preset) > 5e-3:
        raise spice.SimulationError(f"the C1 node started at {vectors['filter'][0]:.3f} V, not at its preset {preset:.3f} V")

    # Edge errors at the PFD's flip-flops
    threshold = setup.vdd / 2
    reference_clock = measure.edges(time, vectors["ref_clk"], threshold, "rise", minimum=WINDOW + 2)
    feedback_clock = measure.edges(time, vectors["fb_clk"], threshold, "rise", minimum=WINDOW + 2)
    reference_clock = reference_clock[reference_clock > pump_on]
    if len(reference_clock) < len(pulses) - 2:
        raise spice.SimulationError(f"{len(reference_clock)} reference clock edges for {len(pulses) - 1} reference pulses")
    errors = measure.phase_error(reference_clock, feedback_clock, REFERENCE_PERIOD).errors

    before = (reference_clock < step_at)
    last = np.nonzero(before)[0][-WINDOW:]
    lock_error = abs(measure.worst_abs(errors[last]))
    window_start = reference_clock[last[0]] - REFERENCE_PERIOD / 2
    window_stop = reference_clock[last[-1]] + REFERENCE_PERIOD / 2
    power = measure.power(time, vectors["supply"], setup.vdd, window_start, window_stop)

    figures = {
        "lock_error_ps": lock_error * 1e12,
        "power_mw": power * 1e3,
        "vctrl_min_v": float(vectors["vctrl"][time > pump_on].min()),
        "vctrl_max_v": float(vectors["vctrl"][time > pump_on].max()),
        "lock_band": point.band,
        "lock_vctrl_v": point.vctrl,
        "lock_gain_mhz_per_v": point.gain / 1e6,
        "loop_lock_vctrl_v": locked,
        "locked_vctrl_v": average(time, vectors["filter"], window_start, window_stop),
        "start_vctrl_v": float(np.interp(pump_on, time, vectors["filter"])),
        "step_ps": step * 1e12,
    }
    settle = settle_time(reference_clock, errors, pump_on, step_at)
    step_settle = settle_time(reference_clock, errors, step_at, stop)
    if settle is not None:
        figures["settle_us"] = settle * 1e6
    if step_settle is not None:
        figures["step_settle_us"] = step_settle * 1e6
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["loop_cpu_s"] = loop_cpu
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime - cpu_start

    # Step response for the model comparison
    after = reference_clock > step_at
    response = np.column_stack([reference_clock[after] - step_at, errors[after],
                                np.interp(reference_clock[after], time, vectors["vctrl"])])
    np.savetxt(setup.folder / f"{prefix}_step.csv", response, delimiter=",",
               header=f"time_s,edge_error_s,vctrl_v\nstep of {step:.3e} s at {step_at:.6e} s", comments="# ")

    result = Result(figures, time, vectors["vctrl"], reference_clock, errors, step_at)
    if plot:
        draw(result, plot, setup.corner, behavioural)
    return result


def draw(result, path, corner, behavioural):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 6))
    keep = slice(None, None, max(1, len(result.time) // 20000))
    upper.plot(result.time[keep] * 1e6, result.vctrl[keep])
    upper.set_ylabel("vctrl (V)")
    lower.plot(result.reference_edges * 1e6, result.errors * 1e12, ".-", markersize=2)
    lower.axhline(50, color="grey", linewidth=0.5)
    lower.axhline(-50, color="grey", linewidth=0.5)
    lower.set_ylim(-1200, 1200)
    lower.set_ylabel("feedback minus reference (ps)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline(result.step_at * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    if not behavioural:
        title = f"Closed loop at {corner}, schematic"
    elif len(behavioural) == len(BLOCKS):
        title = f"Closed loop at {corner}, behavioural blocks"
    else:
        title = f"Closed loop at {corner}, schematic with behavioural {', '.join(behavioural)}"
    upper.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def plot_path(setup, behavioural):
    suffix = "" if not behavioural else "_behavioural" if len(behavioural) == len(BLOCKS) else "_" + "_".join(behavioural)
    if os.environ.get("SIGNOFF_DIR"):
        return setup.folder / f"lock_{setup.corner}{suffix}.png"
    return ROOT / "build" / "plots" / f"lock_{setup.corner}{suffix}.png"
