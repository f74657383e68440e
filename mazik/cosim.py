"""Behavioural loop with the control logic in d_cosim: oscillator and pump fits, builds, deck and monitor figures."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from mazik import measure, spice

ROOT = spice.ROOT
MODELS = ROOT / "models" / "cosim"
OSCILLATOR_SOURCE = MODELS / "oscillator.va"
LOGIC_TOP = "mazik_cosim"
LOGIC_BENCH = [MODELS / "mazik_cosim.sv", MODELS / "monitor_sequencer.sv"]
# The C++ of the logic and Verilator's library are compiled unoptimised, which halves the build,
# while the loop's time goes to the analog solver.
LOGIC_COMPILE = ["-MAKEFLAGS", "OPT_FAST=-O0", "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O0"]

BITS = 4
DIVISION = 8
TARGET_HZ = 2.4e9
REFERENCE_HZ = 100e6
PCLK_HZ = 100e6
REFERENCE_DELAY = 3.7e-9

# Sequencer stages, as monitor_sequencer.sv numbers them
STAGES = {0: "start", 1: "settle", 2: "quiet", 3: "wrong", 4: "stop", 5: "done", 7: "failed"}
STATUS_BITS = {"locked": 0, "cal_done": 1, "cal_fail": 2, "lock_lost": 3, "freq_err": 4, "ref_lost": 5}
MONITOR_FLAGS = ("freq_err", "ref_lost")


class CosimError(RuntimeError):
    pass


# Oscillator fit

@dataclass
class OscillatorFit:
    """f = f0 (1 + sum of bank[k] over the set bits + span tanh((vctrl - centre) / width)) ** -exponent.

    Each term stands for a capacitance relative to the tank's fixed part, and the tanh is the
    varactor's C-V, which flattens outside the window as the measured curves do. The LC law has an
    exponent of 0.5. The fitted exponent comes out near 1 on the schematic, because the swing and the
    bank's switches change with the band, and with 0.5 the fit missed by 8 MHz at typical.
    """
    f0: float
    bank: tuple
    span: float
    centre: float
    width: float
    exponent: float = 0.5
    residual_hz: float = 0.0

    def frequency(self, code, vctrl):
        code = np.asarray(code)
        bits = sum(self.bank[k] * ((code >> k) & 1) for k in range(BITS))
        tuning = self.span * np.tanh((np.asarray(vctrl) - self.centre) / self.width)
        return self.f0 * (1 + bits + tuning) ** -self.exponent

    def parameters(self):
        names = {"f0": self.f0, "var_span": self.span, "var_centre": self.centre, "var_width": self.width,
                 "exponent": self.exponent}
        names.update({f"bank{k}": self.bank[k] for k in range(BITS)})
        return names


def fit_oscillator(points):
    """Least-squares fit of OscillatorFit to (code, vctrl, frequency in Hz) points."""
    rows = np.array([(float(code), float(vctrl), float(frequency)) for code, vctrl, frequency in points])
    if rows.ndim != 2 or len(rows) < 9:
        raise CosimError(f"the oscillator fit needs at least 9 points, got {len(rows)}")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 2] <= 0):
        raise CosimError("an oscillator point is not a finite positive frequency")
    codes = rows[:, 0].astype(int)
    if np.any(codes != rows[:, 0]) or codes.min() < 0 or codes.max() >= 1 << BITS:
        raise CosimError("a band code is not an integer from 0 to 15")
    vctrl, frequency = rows[:, 1], rows[:, 2]
    if len(np.unique(vctrl)) < 4:
        raise CosimError("the oscillator fit needs at least 4 distinct vctrl values")
    used = {k for k in range(BITS) if np.any((codes >> k) & 1)}
    if used != set(range(BITS)):
        raise CosimError("every bank bit must be set in some point")

    def model(values):
        f0, b0, b1, b2, b3, span, centre, width, exponent = values
        return OscillatorFit(f0, (b0, b1, b2, b3), span, centre, width, exponent).frequency(codes, vctrl)

    def residual(values):
        return model(values) / frequency - 1

    # Start from the LC law, the highest band and the spread of the points
    top = frequency[codes == codes.min()].max()
    spread = (top / frequency.min()) ** 2 - 1
    start = [top * 1.02, spread / 15, 2 * spread / 15, 4 * spread / 15, 8 * spread / 15, 0.05,
             float(np.median(vctrl)), 0.3, 0.5]
    lower = [0.5 * top, -1, -1, -1, -1, 0, vctrl.min() - 1, 0.02, 0.2]
    upper = [4 * top, 2, 2, 2, 2, 1, vctrl.max() + 1, 3, 2]
    solution = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    if not solution.success:
        raise CosimError(f"the oscillator fit did not converge: {solution.message}")
    f0, b0, b1, b2, b3, span, centre, width, exponent = solution.x
    fit = OscillatorFit(f0, (b0, b1, b2, b3), span, centre, width, exponent)
    fit.residual_hz = float(np.max(np.abs(fit.frequency(codes, vctrl) - frequency)))
    return fit


def far_band(fit, low, high, target_hz=TARGET_HZ):
    """The band whose range over the window lies farthest from the target, with that distance in Hz."""
    best = None
    for code in range(1 << BITS):
        top, bottom = fit.frequency(code, low), fit.frequency(code, high)
        distance = max(bottom - target_hz, target_hz - top, 0.0)
        if best is None or distance > best[1]:
            best = (code, float(distance))
    return best


# Pump fit

@dataclass
class PumpFit:
    """Sink current on UP and source current on DN, in amperes, against vctrl, from the transistor pump."""
    vctrl: np.ndarray
    up: np.ndarray
    dn: np.ndarray

    def table(self, currents):
        """pwl() pairs for a B source, held at the end values a volt beyond the sweep."""
        volts = [self.vctrl[0] - 1.0] + list(self.vctrl) + [self.vctrl[-1] + 1.0]
        amps = [currents[0]] + list(currents) + [currents[-1]]
        return ", ".join(f"{v:.4g}, {i:.5g}" for v, i in zip(volts, amps))


def fit_pump(vctrl, up, dn):
    """PumpFit from a sweep, checked for order, sign and a sensible size."""
    vctrl, up, dn = (np.asarray(values, float) for values in (vctrl, up, dn))
    if not (len(vctrl) == len(up) == len(dn)) or len(vctrl) < 4:
        raise CosimError("the pump sweep needs at least 4 points of vctrl, UP and DN current")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise CosimError("a pump current is not a finite number")
    if np.any(np.diff(vctrl) <= 0):
        raise CosimError("the pump sweep's vctrl does not rise")
    middle = len(vctrl) // 2
    if up[middle] <= 0 or dn[middle] <= 0:
        raise CosimError("the pump's UP current must sink and its DN current must source at mid-window")
    return PumpFit(vctrl, np.clip(up, 0, None), np.clip(dn, 0, None))


# Builds

def build_oscillator(folder):
    """Compile the oscillator with OpenVAF into the folder."""
    target = Path(folder) / "oscillator.osdi"
    done = subprocess.run(["openvaf", str(OSCILLATOR_SOURCE), "-o", str(target)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not target.exists():
        raise CosimError(f"openvaf failed:\n{done.stdout[-2000:]}")
    return target


def logic_sources():
    """The control logic's sources in rtl/, with the bench's top and sequencer."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise CosimError("rtl/ holds no SystemVerilog")
    return rtl + LOGIC_BENCH


def build_logic(folder, parameters, sources=None):
    """Verilate the logic with the bench's top into a shared object for d_cosim, in its own folder.

    vlnggen names its output after the first argument that ends in .v, so with .sv sources it writes
    '.so', which is renamed here.
    """
    folder = Path(folder) / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    arguments = ["--top-module", LOGIC_TOP, "-Wno-fatal", "--x-assign", "0", "--x-initial", "0"] + LOGIC_COMPILE
    arguments += [f"-G{name}={value}" for name, value in parameters.items()]
    arguments += [str(path) for path in (sources or logic_sources())]
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CosimError("ngspice is not on the PATH")
    vlnggen = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"
    if not vlnggen.exists():
        raise CosimError(f"ngspice's vlnggen script is missing ({vlnggen})")
    environment = dict(os.environ, MAKEFLAGS="-j1")
    done = subprocess.run([ngspice, "-b", str(vlnggen), "--"] + arguments, cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vlnggen.log").write_text(done.stdout)
    built = folder / ".so"
    if done.returncode != 0 or not built.exists():
        raise CosimError(f"vlnggen failed; see {folder / 'vlnggen.log'}")
    target = folder / f"{LOGIC_TOP}.so"
    built.rename(target)
    return target


# Deck

LOGIC_INPUTS = ["pclk", "presetn", "ref_clk", "fb_clk", "div8", "phase_wide"]
LOGIC_OUTPUTS = (["bias_en", "osc_en", "pump_en", "park"] + [f"band{k}" for k in reversed(range(BITS))]
                 + ["irq", "reference_on", "stage2", "stage1", "stage0"] + [f"status{k}" for k in reversed(range(16))])
RECORDED = (["stage2", "stage1", "stage0"] + [f"status{k}" for k in range(len(STATUS_BITS))]
            + [f"band{k}" for k in range(BITS)] + ["irq", "reference_on", "park", "pump_en", "phase_wide"])
EDGE = 100e-12
RESET_AT = 50e-9
MAX_STEP = 200e-12
TRUNCATION_TOLERANCE = 7


@dataclass
class LoopSetup:
    """What the behavioural loop takes from the corner: fits, park voltage, supply and the built models."""
    oscillator: OscillatorFit
    pump: PumpFit
    vpark: float
    vctrl_cap: float
    vdd: float
    osdi: Path
    logic: Path
    includes: str


def deck(loop, stop_time, record="events.vcd", trace="vctrl.txt"):
    """Body and control of the behavioural loop run, which stops when the sequencer is done."""
    vdd = loop.vdd
    parameters = " ".join(f"{name}={value:.8g}" for name, value in loop.oscillator.parameters().items())
    half = f"{vdd / 2:.4g}"
    body = [
        loop.includes, ".options method=trap", "",
        "vsupply vdd 0 {vdd}", "",
        "* Reference with 100 ps edges, gated off when the sequencer stops it",
        "* Its delay keeps its edges away from those of the bus clock, which runs at the same rate.",
        f"vreference reference_source 0 pulse(0 {{vdd}} {REFERENCE_DELAY:g} {EDGE:g} {EDGE:g} {0.5 / REFERENCE_HZ - EDGE:.6g} {1 / REFERENCE_HZ:.6g})",
        "areference [reference_source] [reference_raw] threshold",
        f".model threshold adc_bridge(in_low={half} in_high={half} rise_delay=10e-12 fall_delay=10e-12)",
        "agate [reference_raw reference_on] reference gate",
        ".model gate d_and(rise_delay=10e-12 fall_delay=10e-12)", "",
        "* Bus clock and reset",
        "apclk 0 pclk bus_clock",
        f".model bus_clock d_osc(cntl_array=[-1 1] freq_array=[{PCLK_HZ:g} {PCLK_HZ:g}] duty_cycle=0.5 init_phase=0"
        " rise_delay=10e-12 fall_delay=10e-12)",
        f"vreset reset_source 0 pwl(0 0 {RESET_AT:g} 0 {RESET_AT + EDGE:g} {{vdd}})",
        "areset [reset_source] [presetn] threshold", "",
        "* Control logic and sequencer",
        f"acontrol [{' '.join(LOGIC_INPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] logic",
        f'.model logic d_cosim simulation="{loop.logic}" delay=10e-12', "",
        "* Oscillator, enabled by the bias and its own enable",
        "arunning [bias_en osc_en] running gate",
        "abridge [running band0 band1 band2 band3 park pump_en] [running_v band0_v band1_v band2_v band3_v park_v pump_en_v] bridge",
        ".model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        "noscillator divided vctrl band0_v band1_v band2_v band3_v running_v vdd 0 oscillator",
        f".model oscillator mazik_oscillator {parameters} vctrl_cap={loop.vctrl_cap:.4g} division={DIVISION}",
        "", "* Dividers and phase detector",
        "adivided [divided] [div8] threshold",
        "xdivider div8 fb mazik_cosim_div3",
        "xpfd reference fb up dn ref_clk fb_clk phase_wide mazik_cosim_pfd", "",
        "* Pump from the transistor pump's currents, sinking on UP",
        "abridge_pump [up dn] [up_v dn_v] bridge",
        f"bpump vctrl 0 i = v(pump_en_v) / {vdd:.4g} * (v(up_v) / {vdd:.4g} * pwl(v(vctrl), {loop.pump.table(loop.pump.up)})"
        f" - v(dn_v) / {vdd:.4g} * pwl(v(vctrl), {loop.pump.table(loop.pump.dn)}))",
        f"vpark vpark 0 {loop.vpark:.4f}",
        f"bpark vctrl vpark i = (v(park_v) > {half} ? 1m : 1n) * v(vctrl, vpark)", "",
        "* Filter",
        "xfilter vctrl vdd 0 mazik_lf", "",
        "* End of the sequence, stages 5 and 7",
        "adone [stage2 stage0] done gate",
        "abridge_done [done] [done_v] bridge",
        f".ic v(vctrl)={loop.vpark:.4f} v(xfilter.zero)={loop.vpark:.4f}",
    ]
    # XSPICE cuts trtol to 1 once any A device is present, which nearly doubled the time points; xtrtol
    # restores the analog default.
    control = [
        f"pre_osdi {loop.osdi}",
        f"set xtrtol={TRUNCATION_TOLERANCE}",
        "stop when v(done_v) > " + half,
        f"tran 10n {stop_time:.6g} 0 {MAX_STEP:g}",
        "let stop_time = time[length(time) - 1]", "print stop_time",
        f"eprvcd {' '.join(RECORDED)} > {record}",
        "linearize v(vctrl)",
        f"wrdata {trace} v(vctrl)",
        "rusage totaltime",
    ]
    return "\n".join(body), "\n".join(control)


# Transistor measurements at the run's corner

GAIN_OFFSET = 0.05
# Pump table step, and the ramp that measures it, 18 us each way
PUMP_STEP = 0.05
PUMP_HOLD = 1e-6
PUMP_RAMP = 18e-6
PUMP_MAX_STEP = 50e-9
# The fit has one term a bank bit, so none, each bit alone and all set it.
FIT_CODES = (0, 1, 2, 4, 8, 15)
# Oscillator transients at 50 steps a cycle of 2.8 GHz, frequency over the last 5 ns, which hold
# 10 cycles of the lowest band at slow
OSCILLATOR_STOP = 10e-9
OSCILLATOR_SETTLE = 5e-9
MINIMUM_CYCLES = 8


def oscillator_points(setup):
    """(code, vctrl) of the fit: each fit code at both window ends, at park and 50 mV either side.

    vctrl is a number in volts, or (offset,) from the bias's vpark inside the run.
    """
    from mazik import vco
    low, high = vco.window(setup)
    return [(code, vctrl) for code in FIT_CODES
            for vctrl in (low, (-GAIN_OFFSET,), (0.0,), (GAIN_OFFSET,), high)]


def oscillator_control(setup, points, tag="oscillator"):
    """Control lines: vpark, a transient at each point, then vctrl's capacitance at both window ends."""
    from mazik import vco
    step = 1.0 / (vco.STEPS_PER_CYCLE * vco.HIGHEST)

    def vctrl_lines(vctrl):
        if isinstance(vctrl, tuple):
            return [f"let vctrl_value = $park + {vctrl[0]:.4f}", "alter vvctrl dc=$&vctrl_value"]
        return [f"alter vvctrl dc={vctrl:.4f}"]

    def band_lines(code):
        return [f"alter vband{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]

    lines = ["op", "set park = $&v(vpark)", "let vpark_v = v(vpark)", "print vpark_v", "destroy all"]
    for number, (code, vctrl) in enumerate(points):
        lines += band_lines(code) + vctrl_lines(vctrl)
        lines += [f"tran {step:.4g} {OSCILLATOR_STOP:.4g} 0 {step:.4g}",
                  f"wrdata {tag}_{number:03d}.txt v(tank_p) v(tank_n)", "destroy all"]
    lines += band_lines(0)
    for name, vctrl in zip(("vctrl_cap_low", "vctrl_cap_high"), vco.window(setup)):
        lines += vctrl_lines(vctrl)
        lines += [f"ac lin 1 {vco.CAP_FREQUENCY:g} {vco.CAP_FREQUENCY:g}",
                  f"let {name} = imag(i(vvctrl_meter)) / (2 * pi * {vco.CAP_FREQUENCY:g} * real(v(vctrl_pin)))",
                  f"print {name}", "destroy all"]
    return "\n".join(lines)


def oscillation_frequency(path):
    """Frequency of one oscillator transient from its rising zero crossings after start-up."""
    from mazik import vco
    time, columns = measure.read_wrdata(path, ["tank_p", "tank_n"])
    if time[-1] < OSCILLATOR_STOP * 0.999:
        raise CosimError(f"{path}: transient stopped at {time[-1]:.3g} s")
    late = time >= OSCILLATOR_SETTLE
    differential = columns["tank_p"][late] - columns["tank_n"][late]
    peak = float(np.max(differential) - np.min(differential)) / 2
    if peak < vco.MINIMUM_SWING:
        raise CosimError(f"{path}: no oscillation (differential peak {peak:.3f} V)")
    try:
        edges = measure.edges(time[late], differential, 0.0, "rise", minimum=MINIMUM_CYCLES + 1)
    except ValueError as error:
        raise CosimError(f"{path}: {error}") from error
    return measure.frequency(edges)


def oscillator_table(setup, tag="oscillator"):
    """The oscillator at each fit point, vpark and vctrl's capacitance at both window ends, in one run."""
    from mazik import vco
    points = oscillator_points(setup)
    for stale in setup.folder.glob(f"{tag}_*.txt"):
        stale.unlink()
    log = spice.run(setup, tag, vco.deck(setup), oscillator_control(setup, points, tag))
    found = spice.values(log)
    missing = [name for name in ("vpark_v", "vctrl_cap_low", "vctrl_cap_high") if name not in found]
    if missing:
        raise CosimError(f"{tag}: {', '.join(missing)} not printed; see {setup.folder / tag}.log")
    park = found["vpark_v"]
    rows = []
    for number, (code, vctrl) in enumerate(points):
        voltage = park + vctrl[0] if isinstance(vctrl, tuple) else vctrl
        rows.append([code, voltage, oscillation_frequency(setup.folder / f"{tag}_{number:03d}.txt")])
    return {
        "corner": setup.corner,
        "park_v": park,
        "window_v": list(vco.window(setup)),
        "points": rows,
        "vctrl_cap_f": [found["vctrl_cap_low"], found["vctrl_cap_high"]],
    }


def table_points(table):
    """(code, vctrl, frequency) points of an oscillator table, checked for size and for every fit code."""
    try:
        points = [(int(code), float(vctrl), float(frequency)) for code, vctrl, frequency in table["points"]]
    except (KeyError, TypeError, ValueError) as error:
        raise CosimError(f"oscillator table is incomplete: {error}") from error
    missing = sorted(set(FIT_CODES) - {code for code, _, _ in points})
    if missing:
        raise CosimError(f"oscillator table lacks codes {', '.join(map(str, missing))}")
    return points


def pump_sweep(setup):
    """The transistor pump's UP and DN currents against vctrl from rail to rail, with the bias cell.

    vctrl is ramped slowly up and back down, and the two branches are averaged at each step of the
    table, so that the output's capacitive current and the pump's lag cancel.
    """
    low, high = 0.0, setup.vdd
    ramp = (f"pwl(0 {low:.4g} {PUMP_HOLD:g} {low:.4g} {PUMP_HOLD + PUMP_RAMP:g} {high:.4g} "
            f"{3 * PUMP_HOLD + PUMP_RAMP:g} {high:.4g} {3 * PUMP_HOLD + 2 * PUMP_RAMP:g} {low:.4g} "
            f"{4 * PUMP_HOLD + 2 * PUMP_RAMP:g} {low:.4g})")
    body = [
        setup.includes(), "",
        "vsupply vdd 0 {vdd}",
        "venable enable_source 0 {vdd}",
        "renable enable_source en 100",
        "xbias en ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias",
        "",
        "* Oscillator reference diode and cascode, as in vco_core",
        "xvco_mirror vco_mid ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4",
        "xvco_cascode ib_vco 0 vco_mid vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4",
        "",
        "* Pump inputs through a source resistance",
    ]
    for name in ("up", "upb", "dn", "dnb", "park", "pump_en"):
        body += [f"v{name} {name}_source 0 0", f"r{name} {name}_source {name} 100"]
    body += ["xpump up upb dn dnb vctrl park vpark ib_cp pump_en vdd 0 mazik_cp", f"vhold vctrl 0 {ramp}"]
    stop = 4 * PUMP_HOLD + 2 * PUMP_RAMP
    control = ["alter vpump_en dc={:.4g}".format(setup.vdd)]
    for direction, (up, dn) in (("up", (setup.vdd, 0)), ("dn", (0, setup.vdd))):
        control += [f"alter vup dc={up:.4g}", f"alter vupb dc={setup.vdd - up:.4g}",
                    f"alter vdn dc={dn:.4g}", f"alter vdnb dc={setup.vdd - dn:.4g}",
                    f"tran {PUMP_MAX_STEP:g} {stop:g} 0 {PUMP_MAX_STEP:g}",
                    f"wrdata pump_{direction}.txt v(vctrl) i(vhold)", "destroy all"]
    for stale in setup.folder.glob("pump_*.txt"):
        stale.unlink()
    spice.run(setup, "pump", "\n".join(body), "\n".join(control))
    vctrl = np.linspace(low, high, int(round((high - low) / PUMP_STEP)) + 1)
    currents = {}
    for direction in ("up", "dn"):
        path = setup.folder / f"pump_{direction}.txt"
        if not path.exists():
            raise CosimError(f"{path} was not written")
        try:
            time, columns = measure.read_wrdata(path, ["vctrl", "current"])
        except ValueError as error:
            raise CosimError(str(error)) from error
        currents[direction] = ramp_average(time, columns["vctrl"], columns["current"], vctrl,
                                           (PUMP_HOLD, PUMP_HOLD + PUMP_RAMP),
                                           (3 * PUMP_HOLD + PUMP_RAMP, 3 * PUMP_HOLD + 2 * PUMP_RAMP))
    # i(vhold) flows from vctrl into the holding source, so a sinking UP reads negative
    return fit_pump(vctrl, -currents["up"], currents["dn"])


def ramp_average(time, voltage, current, grid, rising, falling):
    """Current at each grid voltage, the mean of a rising and a falling ramp of the voltage.

    rising and falling are the (start, end) times of the two ramps, which must each span the grid.
    """
    branches = []
    for (start, end), sign in ((rising, 1), (falling, -1)):
        inside = (time >= start * (1 - 1e-9)) & (time <= end * (1 + 1e-9))
        volts, amps = voltage[inside], current[inside]
        if len(volts) < len(grid) or np.any(sign * np.diff(volts) <= 0):
            raise CosimError("a pump ramp is too short or does not move one way")
        if volts.min() > grid[0] + 1e-6 or volts.max() < grid[-1] - 1e-6:
            raise CosimError(f"a pump ramp spans {volts.min():.3f} to {volts.max():.3f} V, short of the table")
        order = np.argsort(volts)
        branches.append(np.interp(grid, volts[order], amps[order]))
    return (branches[0] + branches[1]) / 2


# Recorded events

VCD_VARIABLE = re.compile(r"^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$")


def read_vcd(path):
    """{node: [(time in s, level)]} from the event file that ngspice's eprvcd writes."""
    path = Path(path)
    if not path.exists():
        raise CosimError(f"{path} was not written")
    lines = path.read_text().splitlines()
    scale = None
    names, changes = {}, {}
    time = None
    in_header = True
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
                if not match:
                    raise CosimError(f"{path}:{number}: unreadable timescale")
                scale = int(match[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match[2]]
            elif match := VCD_VARIABLE.match(line):
                names[match[1]] = match[2]
                changes[match[2]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise CosimError(f"{path}:{number}: unreadable time {line}")
            time = int(line[1:]) * scale
        elif line in ("$dumpvars", "$end"):
            time = 0.0 if time is None else time
        elif line[0] in "01xzXZ" and line[1:] in names:
            level = int(line[0]) if line[0] in "01" else None
            changes[names[line[1:]]].append((0.0 if time is None else time, level))
        else:
            raise CosimError(f"{path}:{number}: unreadable line {line}")
    if scale is None or not names:
        raise CosimError(f"{path}: no timescale or no variables")
    if in_header:
        raise CosimError(f"{path}: the header never ends")
    return changes


def _timeline(changes, nodes):
    """[(time, {node: level})] after every instant at which one of the nodes changes."""
    missing = [node for node in nodes if node not in changes]
    if missing:
        raise CosimError(f"the event file lacks {', '.join(missing)}")
    events = sorted((time, node, level) for node in nodes for time, level in changes[node])
    state = {node: None for node in nodes}
    timeline = []
    for index, (time, node, level) in enumerate(events):
        state[node] = level
        if index + 1 == len(events) or events[index + 1][0] != time:
            timeline.append((time, dict(state)))
    return timeline


def monitor_figures(changes, reference_hz=REFERENCE_HZ):
    """Flags raised in each stage of the sequence, from the recorded stage and STATUS nodes.

    A flag counts where its STATUS bit rises while the stage lasts. The run must reach the end of
    the sequence, or nothing is judged.
    """
    stage_nodes = ["stage2", "stage1", "stage0"]
    flag_nodes = {name: f"status{STATUS_BITS[name]}" for name in ("freq_err", "ref_lost", "lock_lost")}
    band_nodes = [f"band{k}" for k in range(BITS)]
    timeline = _timeline(changes, stage_nodes + list(flag_nodes.values()) + band_nodes)

    rises = {(stage, name): 0 for stage in STAGES.values() for name in flag_nodes}
    starts = {}
    previous = {name: 0 for name in flag_nodes}
    band_at_quiet = None
    for time, state in timeline:
        bits = [state[node] for node in stage_nodes]
        if None in bits:
            raise CosimError(f"the stage is unknown at {time * 1e6:.3f} us")
        stage = STAGES.get(bits[0] * 4 + bits[1] * 2 + bits[2])
        if stage is None:
            raise CosimError(f"stage code {bits} at {time * 1e6:.3f} us is not one of the sequence")
        if stage not in starts:
            starts[stage] = time
            if stage == "quiet":
                band_at_quiet = sum((state[node] or 0) << k for k, node in enumerate(band_nodes))
        for name, node in flag_nodes.items():
            level = state[node] or 0
            if level and not previous[name]:
                rises[(stage, name)] += 1
            previous[name] = level

    if "failed" in starts:
        raise CosimError(f"the loop did not lock (sequence failed at {starts['failed'] * 1e6:.2f} us)")
    missing = [stage for stage in ("settle", "quiet", "wrong", "stop", "done") if stage not in starts]
    if missing:
        raise CosimError(f"the sequence never reached {', '.join(missing)}")
    return {
        "wrong_band_flagged": int(rises[("wrong", "freq_err")] > 0),
        "reference_stop_flagged": int(rises[("stop", "ref_lost")] > 0),
        "false_flags": sum(rises[("quiet", name)] for name in MONITOR_FLAGS),
        "lock_lost_quiet": rises[("quiet", "lock_lost")],
        "lock_us": starts["settle"] * 1e6,
        "quiet_cycles": round((starts["wrong"] - starts["quiet"]) * reference_hz),
        "wrong_band_flag_us": (starts["stop"] - starts["wrong"]) * 1e6,
        "reference_stop_flag_us": (starts["done"] - starts["stop"]) * 1e6,
        "quiet_band": band_at_quiet,
    }


def stage_spans(changes):
    """[(stage name, start, end)] from the recorded stage nodes; the last stage ends at the last event."""
    timeline = _timeline(changes, ["stage2", "stage1", "stage0"])
    spans = []
    for time, state in timeline:
        code = (state["stage2"] or 0) * 4 + (state["stage1"] or 0) * 2 + (state["stage0"] or 0)
        name = STAGES.get(code, "unknown")
        if spans and spans[-1][0] == name:
            continue
        if spans:
            spans[-1][2] = time
        spans.append([name, time, time])
    return [tuple(span) for span in spans]


def plot_sequence(folder, path, title):
    """vctrl through the monitor sequence with its stages, from a run's trace and event file, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    changes = read_vcd(folder / "events.vcd")
    spans = stage_spans(changes)
    end = spans[-1][1] + 0.05 * spans[-1][1]
    spans[-1] = (spans[-1][0], spans[-1][1], end)

    # linearize carries the trace on to the requested stop time, past where the run stopped
    trace = np.loadtxt(folder / "vctrl.txt")
    trace = trace[trace[:, 0] <= spans[-1][1]]
    colours = {"start": "#dddddd", "settle": "#eeeeee", "quiet": "#d8ecd8", "wrong": "#f3dcc8", "stop": "#d8dcf3"}
    figure, axes = pyplot.subplots(figsize=(8, 4))
    for name, start, end in spans:
        if name in colours and end > start:
            axes.axvspan(start * 1e6, end * 1e6, color=colours[name], linewidth=0)
        if name in colours and end - start > 0.04 * spans[-1][2]:
            axes.text((start + end) / 2 * 1e6, 1.02, name, transform=axes.get_xaxis_transform(), ha="center",
                      fontsize=8)
    axes.plot(trace[:, 0] * 1e6, trace[:, 1], color="black", linewidth=0.8)
    for name, marker in (("freq_err", "v"), ("ref_lost", "^")):
        node = f"status{STATUS_BITS[name]}"
        times = [time for (time, level), (_, before) in zip(changes[node][1:], changes[node][:-1])
                 if level == 1 and before == 0]
        axes.plot([time * 1e6 for time in times], np.interp(times, trace[:, 0], trace[:, 1]), marker,
                  linestyle="none", label=f"{name} read", markersize=7)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("vctrl (V)")
    axes.set_title(title, fontsize=10, pad=16)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path
