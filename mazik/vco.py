"""Oscillator bench: tuning curves, band coverage, vctrl capacitance and ripple, start-up gain, device voltages and the lock point."""

import math
import re
from pathlib import Path

import numpy as np

from mazik import measure, spice, stress

CODES = list(range(16))
BITS = 4
WINDOW_LOW = 0.45
WINDOW_HEADROOM = 0.3
# Above 1.40 V the varactors' oxide would pass 1.95 V while a tank node swings 0.55 V below ground (fast)
WINDOW_TOP = 1.40
TARGET = 2.4e9
WINDOW_ENDS = ("low", "high")
PARK = "park"

# Transient settings
STEPS_PER_CYCLE = 50
HIGHEST = 2.8e9
STOP = 16e-9
SETTLE = 5e-9
MINIMUM_CYCLES = 20
MINIMUM_SWING = 0.2
CAP_FREQUENCY = 1e6

# Runs of the vco bench stopped at their measurement
# From 3 ns on, every tuning point's frequency lies within 0.6 MHz of its value from 5 ns on at
# typical, slow and fast. A run that has not shown 20 cycles by LOWEST's stop time fails.
SHORT_SETTLE = 3e-9
LOWEST = 1.8e9

# Lock point
PARK_OFFSETS = (-0.15, -0.05, 0.05, 0.15)
GAIN_STEP = 0.03
# The vco bench takes the gain at park alone about park, and reaches the lock point from those points
GAIN_OFFSETS = (-0.05, 0.05)

# Oscillator instance in the bench's deck
INSTANCE = "xvco tank_p tank_n vctrl_pin band0 band1 band2 band3 ib_vco en vdd_vco 0 mazik_vco"
STRESS_PARTS = ("xvco.xcore.", "xvco.xbank.")
STRESS_LISTED = 4

# Tail nodes over a cycle: supply, tail mirror's drain, tail cascode's drain
TAIL_NODES = ("vdd_vco", "xvco.xcore.tail_mid", "xvco.xcore.tail")
TAIL_DEVICES = {"mirror": "xtail_mirror", "cascode": "xtail_cascode"}
# Amplitude rule: one pair block at a quarter of the tail (one side's four blocks carry all of it at a peak)
REPLICA = "sky130_fd_pr__pfet_01v8 w=375 l=0.25 nf=75 ad=108.75 as=108.75 pd=418.5 ps=418.5"
REPLICA_BLOCKS = 4
REPLICA_MARGIN = 0.05

# Cells that the deck simulates, each subcircuit with its schematic's file in cells/
CELLS = {"mazik_bias": "bias", "mazik_vco_core": "vco_core", "mazik_bank": "bank", "mazik_cml_div2": "cml_div2",
         "mazik_lf": "lf"}


class BenchError(RuntimeError):
    pass


class MissingCell(BenchError):
    pass


def time_step():
    return 1.0 / (STEPS_PER_CYCLE * HIGHEST)


def longest_stop(settle):
    """Stop time that holds MINIMUM_CYCLES whole cycles after settling at LOWEST."""
    return settle + (MINIMUM_CYCLES + 1) / LOWEST + 2 * time_step()


def window(setup):
    return WINDOW_LOW, min(setup.vdd - WINDOW_HEADROOM, WINDOW_TOP)


def missing_cells(setup):
    text = setup.netlist.read_text()
    return [name for name in CELLS if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]


def check_cells(setup):
    """Refuse a cell netlist that lacks a cell of the deck. No ideal part stands in for a missing cell."""
    missing = missing_cells(setup)
    if missing:
        raise MissingCell(f"the cell netlist {setup.netlist} lacks {', '.join(missing)}, "
                          f"and the oscillator deck simulates {', '.join(CELLS)}")


def _bias_lines():
    return ["* Bias", "xbias en ib_vco ib_cp ib_div ib_buf vpark vdd 0 mazik_bias"]


def _load_lines(tank_p, tank_n):
    return ["* Load", f"xdivider {tank_p} {tank_n} i_p i_n q_p q_n ib_div vdd 0 mazik_cml_div2"]


def core_and_bank(setup):
    """The kit MOS devices of the core and the bank inside the bench's oscillator instance."""
    texts = [setup.netlist.read_text()] + [(spice.ROOT / name).read_text() for name in ("models/coil.sp", "netlist/vco.sp")]
    library = stress.subcircuits("\n".join(texts))
    devices = [device for device in stress.flatten(library, INSTANCE) if device.name.startswith(STRESS_PARTS)]
    if not devices:
        raise BenchError("no core or bank devices found under the oscillator instance")
    return devices


def deck(setup, saved=()):
    """The oscillator with its bias, its load and the loop filter. Sources are stimulus behind kit resistors."""
    check_cells(setup)
    lines = [setup.includes("models/coil.sp", "netlist/vco.sp"), ".options method=trap", "",
             "* Supply, the oscillator's through an ammeter",
             "vsupply vdd 0 {vdd}",
             "vsupply_vco vdd vdd_vco 0",
             "",
             "* Oscillator",
             INSTANCE,
             "",
             "* Control voltage behind 1.2 kOhm into the loop filter",
             "vvctrl vctrl_source 0 dc 1.0 ac 1",
             "xvctrl_source vctrl_source vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=4"]
    lines += ["xfilter vctrl vdd 0 mazik_lf", "vvctrl_meter vctrl vctrl_pin 0", "", "* Band and enable"]
    for bit in range(BITS):
        lines += [f"vband{bit} band{bit}_source 0 0",
                  f"xband{bit}_source band{bit}_source band{bit} 0 sky130_fd_pr__res_high_po w=1.41 l=4"]
    lines += ["ven en_source 0 {vdd}", "xen_source en_source en 0 sky130_fd_pr__res_high_po w=1.41 l=4", ""]
    lines += _bias_lines() + [""] + _load_lines("tank_p", "tank_n")
    save = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(vpark)", "v(vctrl)", "v(vctrl_pin)", "i(vvctrl_meter)"]
    save += [f"v({node})" for node in saved if f"v({node})" not in save]
    lines += ["", "* Start-up kick", ".ic v(tank_p)=0.05 v(tank_n)=-0.05", ""]
    lines += [".save " + " ".join(save[k:k + 6]) for k in range(0, len(save), 6)]
    return "\n".join(lines)


def _vdsat_lines(prefix="xvco.xcore"):
    """Print the saturation voltage of the tail mirror and the tail cascode at the operating point."""
    lines = []
    for key, device in TAIL_DEVICES.items():
        lines += [f"let {key}_vdsat = abs(@m.{prefix}.{device}.msky130_fd_pr__pfet_01v8[vdsat])", f"print {key}_vdsat"]
    return lines


def _band_lines(setup, code):
    return [f"alter vband{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def _vctrl_lines(voltage):
    """vctrl is a number in volts, text that ngspice reads as one, or (PARK, offset) taken from the bias's
    vpark inside the run."""
    if isinstance(voltage, tuple):
        return [f"let vctrl_value = $park + {voltage[1]:.4f}", "alter vvctrl dc=$&vctrl_value"]
    if isinstance(voltage, str):
        return [f"alter vvctrl dc={voltage}"]
    return [f"alter vvctrl dc={voltage:.4f}"]


WAVEFORMS = ["v(tank_p)", "v(tank_n)", "i(vsupply_vco)", "v(vctrl)"]


def waveform_vectors(saved):
    """The vectors that each transient writes: the tank, the oscillator's supply, vctrl and the saved nodes."""
    return WAVEFORMS + [f"v({node})" for node in saved if f"v({node})" not in WAVEFORMS]


def _control(setup, points, tag, capacitance, saved):
    step = time_step()
    # One file a point from the end of settling: time, then one column a vector
    lines = ["set wr_singlescale", "set wr_vecnames",
             "op", "set park = $&v(vpark)", "let vpark_v = v(vpark)", "print vpark_v", "destroy all"]
    vectors = " ".join(waveform_vectors(saved))
    for number, (code, voltage) in enumerate(points):
        lines += _band_lines(setup, code) + _vctrl_lines(voltage)
        lines += [f"tran {step:.4g} {STOP:.4g} {SETTLE:.4g} {step:.4g}", f"wrdata {tag}_{number:03d}.txt {vectors}",
                  "destroy all"]
    if capacitance:
        lines += _capacitance_lines(setup)
    return "\n".join(lines)


def _capacitance_lines(setup):
    lines = _band_lines(setup, 0)
    for name, voltage in zip(("vctrl_cap_low", "vctrl_cap_high"), window(setup)):
        lines += _vctrl_lines(voltage)
        lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let {name} = imag(i(vvctrl_meter)) / (2 * pi * {CAP_FREQUENCY:g} * real(v(vctrl_pin)))",
                  f"print {name}", "destroy all"]
    return lines


def tone(time, signal, frequency, minimum_periods=4, minimum_samples=8):
    """Peak amplitude of the component of a signal at one frequency, over the last whole periods of the record.

    A straight line fitted over the same span is taken out first, so that a slow drift of the signal
    does not leak into the tone. The samples may be unevenly spaced, as ngspice writes them.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and signal must be one-dimensional arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period))
    if periods < minimum_periods:
        raise ValueError(f"{periods} whole periods of {frequency:.4g} Hz in the record, at least {minimum_periods} needed")
    start = time[-1] - periods * period
    inner = time > start
    span = np.concatenate(([start], time[inner]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inner]))
    if np.max(np.diff(span)) > period / minimum_samples:
        raise ValueError(f"samples too sparse for {frequency:.4g} Hz")
    values = values - np.polyval(np.polyfit(span - start, values, 1), span - start)
    angle = 2 * np.pi * frequency * (span - start)
    cosine = np.trapezoid(values * np.cos(angle), span)
    sine = np.trapezoid(values * np.sin(angle), span)
    return float(2 * np.hypot(cosine, sine) / (periods * period))


def oscillation(path, devices=None, settle=SETTLE, stop=STOP):
    """Frequency, differential peak, supply current and vctrl's ripple of one transient.

    The frequency and the supply current come from the whole cycles after settle. The swing, vctrl's
    ripple and, with the core and bank devices given, their largest device voltages come from SETTLE
    on, when the start-up's excess swing and vctrl's dip have died away. The file holds the run from
    settle to at least stop.
    """
    vectors = waveform_vectors(stress.nodes(devices) if devices else [])
    time, columns = measure.read_wrdata(path, vectors, single_scale=True)
    if time[-1] < stop * 0.999:
        raise BenchError(f"{path}: transient stopped at {time[-1]:.3g} s")
    late = time >= settle
    steady = time >= max(settle, SETTLE)
    differential = columns["v(tank_p)"] - columns["v(tank_n)"]
    peak = float(np.max(differential[steady]) - np.min(differential[steady])) / 2
    if peak < MINIMUM_SWING:
        raise BenchError(f"{path}: no oscillation (differential peak {peak:.3f} V)")
    edges = measure.edges(time[late], differential[late], 0.0, "rise", minimum=MINIMUM_CYCLES + 1)
    current = -measure.power(time, columns["i(vsupply_vco)"], 1.0, edges[0], edges[-1])
    frequency = measure.frequency(edges)
    vctrl = columns["v(vctrl)"][steady]
    result = {"frequency": frequency, "peak": peak, "current": current,
              "ripple_f0": tone(time[steady], vctrl, frequency),
              "ripple_2f0": tone(time[steady], vctrl, 2 * frequency),
              "ripple_pp": float(np.max(vctrl) - np.min(vctrl)),
              "tank_low": float(min(np.min(columns["v(tank_p)"][steady]), np.min(columns["v(tank_n)"][steady])))}
    if devices:
        result["stress"] = stress.each({name: columns[f"v({name})"][steady] for name in stress.nodes(devices)},
                                       devices)
        if all(f"v({node})" in columns for node in TAIL_NODES):
            supply, middle, tail = (columns[f"v({node})"][steady] for node in TAIL_NODES)
            result["mirror_vsd_min"] = float(np.min(supply - middle))
            result["cascode_vsd_min"] = float(np.min(middle - tail))
    return result


def simulate(setup, points, tag="tune", capacitance=False, devices=None):
    """Oscillation at each (code, vctrl) point in one ngspice run, with vpark and, if asked, vctrl's capacitance."""
    for stale in setup.folder.glob(f"{tag}_*.txt"):
        stale.unlink()
    saved = stress.nodes(devices) if devices else []
    log = spice.run(setup, tag, deck(setup, saved), _control(setup, points, tag, capacitance, saved))
    found = spice.values(log)
    names = ["vpark_v"] + (["vctrl_cap_low", "vctrl_cap_high"] if capacitance else [])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{tag}: {', '.join(missing)} not printed; see {setup.folder / tag}.log")
    results = [oscillation(setup.folder / f"{tag}_{number:03d}.txt", devices) for number in range(len(points))]
    return results, {name: found[name] for name in names}


class Session:
    """The oscillator's deck in one ngspice session, whose transients stop once their crossings are in.

    A transient first runs to where a guess of its frequency puts the wanted rising crossings of the
    tank, and is resumed just past the last of them at the period so far while it falls short. A guess at
    or under the oscillator's frequency needs no resume. The kit's models and the operating point load
    once for every point. The vco, model and loop benches measure points (point), and the pump bench
    times crossings from the start of each transient (run_to).
    """

    def __init__(self, setup, tag, devices=None):
        from mazik import session

        self.setup, self.tag, self.devices = setup, tag, devices
        self.count = 0
        self.simulated = self.last_time = self.until = 0.0
        for stale in setup.folder.glob(f"{tag}_*.txt"):
            stale.unlink()
        self.check = setup.folder / f"{tag}_check.txt"
        self.session = session.Session(setup, tag, deck(setup, stress.nodes(devices) if devices else []))
        self.session.command("set wr_singlescale\nset wr_vecnames")
        found = spice.values(self.session.command(
            "op\nlet vpark_v = v(vpark)\nprint vpark_v\nset park = $&vpark_v\n"
            + "\n".join(_vdsat_lines()) + "\ndestroy all"))
        missing = [name for name in ["vpark_v"] + [f"{key}_vdsat" for key in TAIL_DEVICES] if name not in found]
        if missing:
            raise BenchError(f"{tag}: {', '.join(missing)} not printed; see {setup.folder / tag}.log")
        self.park = found["vpark_v"]
        self.vdsat = {key: found[f"{key}_vdsat"] for key in TAIL_DEVICES}

    def tune(self, code, voltage):
        """Band bits and vctrl (volts, or (PARK, offset) from the run's vpark) for the next transient."""
        self.session.command("\n".join(_band_lines(self.setup, code) + _vctrl_lines(voltage)))

    def run_to(self, count, stop, step, until=None, settle=0.0, start=True, edges=()):
        """Rising crossings of the tank after settle once count of them are in, or all there are by stop.

        With start, a transient from the operating point begins, and otherwise the stopped one resumes.
        It first stops at until, or where the given edges' period puts the crossing, and then at the
        period of the edges so far.
        """
        if until is None:
            until = self._until(count, edges, self.last_time, stop, step)
        until = min(until, stop)
        while True:
            self.until = until
            self.session.command("delete all" + (f"\nstop when time > {until:.6e}" if until < stop else ""))
            self.session.command(f"tran {step:.4g} {stop:.6e} {settle:.4g} {step:.4g}" if start else "resume")
            start = False
            self.session.command(f"wrdata {self.check.name} v(tank_p) v(tank_n)")
            time, columns = measure.read_wrdata(self.check, ["tank_p", "tank_n"], single_scale=True)
            edges = measure.edges(time, columns["tank_p"] - columns["tank_n"], 0.0, "rise", minimum=0)
            self.last_time = float(time[-1])
            if len(edges) >= count or until >= stop:
                return edges
            until = self._until(count, edges, self.last_time, stop, step)

    @staticmethod
    def _until(count, edges, now, stop, step):
        """Two steps past where the wanted crossing should fall at the period of the edges so far."""
        if len(edges) < 2:
            return stop
        period = (edges[-1] - edges[0]) / (len(edges) - 1)
        return min(max(edges[-1] + (count - len(edges)) * period + 2 * step, now + 2 * step), stop)

    def end(self):
        """Close the transient and count its simulated time."""
        self.simulated += self.last_time
        self.session.command("delete all\ndestroy all")

    def point(self, code, voltage, guess_hz, with_devices=True):
        """Oscillation at one (code, vctrl) point, its run stopped once MINIMUM_CYCLES cycles are in."""
        step, settle = time_step(), SHORT_SETTLE
        longest = longest_stop(settle)
        devices = self.devices if with_devices else None
        path = self.setup.folder / f"{self.tag}_{self.count:03d}.txt"
        self.count += 1
        self.tune(code, voltage)
        self.run_to(MINIMUM_CYCLES + 1, longest, step, settle + (MINIMUM_CYCLES + 1) / guess_hz + 2 * step, settle)
        vectors = waveform_vectors(stress.nodes(devices) if devices else [])
        self.session.command(f"wrdata {path.name} {' '.join(vectors)}")
        self.end()
        return oscillation(path, devices, settle, self.until)

    def capacitance(self):
        """vctrl's capacitance at both window ends (band 0)."""
        found = spice.values(self.session.command("\n".join(_capacitance_lines(self.setup))))
        names = ("vctrl_cap_low", "vctrl_cap_high")
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"{self.tag}: {', '.join(missing)} not printed; see {self.setup.folder / self.tag}.log")
        return {name: found[name] for name in names}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# Start-up of a hand run: en rises at START_EN, a 10 fC kick into one tank node stands in for noise
START_EN = 10e-9
START_KICK = 20e-9
START_STOP = 2.5e-6
START_FINAL = 50e-9
START_SHARE = 0.9


def start_up(setup, code=8, stop=START_STOP):
    """Time from en to the tank's differential peak reaching 90 % of its final value, with bias and en together."""
    check_cells(setup)
    lines = deck(setup).split("\n")
    lines = [line for line in lines if not line.startswith(("ven ", ".ic "))]
    lines += [f"ven en_source 0 pwl(0 0 {START_EN:g} 0 {START_EN + 100e-12:g} {{vdd}})",
              f"ikick 0 tank_p pwl(0 0 {START_KICK:g} 0 {START_KICK + 1e-12:g} 1e-4 {START_KICK + 101e-12:g} 1e-4 "
              f"{START_KICK + 102e-12:g} 0)"]
    # The tail gate's bypass, where the core has one
    bypass = re.search(r"(?m)^xbypass\s", setup.netlist.read_text()) is not None
    vectors = ["v(tank_p)", "v(tank_n)"] + (["v(xvco.xcore.bypass)"] if bypass else [])
    lines.append(".save " + " ".join(vectors))
    step = time_step()
    name = "start_up"
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    control = _band_lines(setup, code) + ["alter vvctrl dc=0.9", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                          f"wrdata {name}.txt {' '.join(vectors)}"]
    time, columns = spice.run_transient(setup, name, "\n".join(lines), "\n".join(control), data,
                                        [vector[2:-1] for vector in vectors], stop, BenchError)
    differential = np.abs(columns["tank_p"] - columns["tank_n"])
    final = float(np.max(differential[time > stop - START_FINAL]))
    if final < MINIMUM_SWING:
        raise BenchError(f"{name}: no oscillation at the end (peak {final:.3f} V)")
    reached = time[(differential >= START_SHARE * final) & (time > START_EN)]
    found = {"start_up_ns": (reached[0] - START_EN) * 1e9, "start_up_peak_v": final}
    if bypass:
        closed = time[(columns["xvco.xcore.bypass"] < setup.vdd / 2) & (time > START_EN)]
        if len(closed) == 0:
            raise BenchError(f"{name}: the tail gate's bypass is still on at {stop:.3g} s")
        found["bypass_off_ns"] = (closed[0] - START_EN) * 1e9
    return found


def bank_alone_lines():
    """The bank alone, its tank nodes held at 0 V, the coil's centre tap, by AC sources 1 V apart in antiphase.

    vctrl and the band lines come from sources behind 1.2 kOhm kit resistors, as in the oscillator's deck.
    """
    lines = ["* Bank alone, tank nodes at the centre tap's level",
             "vbank_p bank_p 0 dc 0 ac 0.5", "vbank_n bank_n 0 dc 0 ac 0.5 180",
             "vbank_vctrl bank_vctrl_source 0 1",
             "xbank_vctrl_source bank_vctrl_source bank_vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=4"]
    for bit in range(BITS):
        lines += [f"vbank_band{bit} bank_band{bit}_source 0 0",
                  f"xbank_band{bit}_source bank_band{bit}_source bank_band{bit} 0 sky130_fd_pr__res_high_po w=1.41 l=4"]
    lines += ["xbank_alone bank_p bank_n bank_vctrl bank_band0 bank_band1 bank_band2 bank_band3 vdd 0 mazik_bank"]
    return lines


def bank_alone_control(setup, frequency=TARGET):
    """Control lines printing the bank's differential conductance and susceptance at every code and both window ends."""
    control = []
    for code in CODES:
        control += [f"alter vbank_band{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        for end, voltage in zip(WINDOW_ENDS, window(setup)):
            names = (f"bank_g_{code}_{end}", f"bank_b_{code}_{end}")
            control += [f"alter vbank_vctrl dc={voltage:.4f}", f"ac lin 1 {frequency:g} {frequency:g}",
                        "let bank_admittance = (i(vbank_n) - i(vbank_p)) / 2",
                        f"let {names[0]} = real(bank_admittance)", f"let {names[1]} = imag(bank_admittance)",
                        f"print {names[0]}", f"print {names[1]}", "destroy all"]
    return control


def bank_admittances(found):
    """{(code, end): differential admittance} from the printed values of bank_alone_control."""
    admittances, missing = {}, []
    for code in CODES:
        for end in WINDOW_ENDS:
            names = (f"bank_g_{code}_{end}", f"bank_b_{code}_{end}")
            if all(name in found for name in names):
                admittances[code, end] = complex(found[names[0]], found[names[1]])
            else:
                missing += [name for name in names if name not in found]
    if missing:
        raise BenchError(f"bank admittance not printed: {', '.join(missing[:4])}")
    return admittances


def bank_quality(admittances, frequency=TARGET):
    """Q of each point (susceptance over conductance), the least Q with its point, and each differential capacitance."""
    if not admittances:
        raise BenchError("no bank admittance")
    quality, capacitance = {}, {}
    for point, admittance in admittances.items():
        if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
            raise BenchError(f"bank admittance at code {point[0]}, {point[1]} end is not finite")
        if admittance.real <= 0:
            raise BenchError(f"the bank shows no loss at code {point[0]}, {point[1]} end")
        quality[point] = admittance.imag / admittance.real
        capacitance[point] = admittance.imag / (2 * math.pi * frequency)
    least = min(quality, key=quality.get)
    return {"quality": quality, "q_min": quality[least], "q_min_point": least, "capacitance": capacitance}


def small_signal(setup, cases):
    """Start-up gain for each (name, code, vctrl, frequency) case, and the bank's least Q at 2.4 GHz.

    The start-up gain is the core's negative conductance over the loss of the bank, coil and load, at the
    DC point. The bank's Q is taken alone at every code and both window ends.
    """
    check_cells(setup)
    body = [setup.includes("models/coil.sp"), "", "vsupply vdd 0 {vdd}", "ven en 0 {vdd}", ""]
    body += _bias_lines()
    body += ["", "* Core alone, tank held at 0 V",
             "vcore_p core_p 0 dc 0 ac 0.5", "vcore_n core_n 0 dc 0 ac 0.5 180",
             "xcore core_p core_n ib_vco en vdd 0 mazik_vco_core", "",
             "* Bank, coil and load without the core",
             "vrest_p rest_p 0 dc 0 ac 0.5", "vrest_n rest_n 0 dc 0 ac 0.5 180", "vvctrl vctrl 0 1"]
    body += [f"vband{bit} band{bit} 0 0" for bit in range(BITS)]
    body += ["xbank rest_p rest_n vctrl band0 band1 band2 band3 vdd 0 mazik_bank",
             "xcoil rest_p rest_n 0 0 mazik_coil",
             "cwire_p rest_p 0 15f", "cwire_n rest_n 0 15f"]
    body += _load_lines("rest_p", "rest_n")
    body += [""] + bank_alone_lines()
    body += ["", "* Replica of one pair block at its share of the tail current, gate and drain at the tank's centre",
             "ireplica 0 replica dc 0", f"xreplica 0 0 replica replica {REPLICA}"]

    control, names = ["op", "let tail_current = abs(@m.xcore.xtail_cascode.msky130_fd_pr__pfet_01v8[id])",
                      f"let replica_current = tail_current / {REPLICA_BLOCKS}", "print tail_current",
                      "alter ireplica dc = $&replica_current", "op",
                      "let replica_vsg = v(replica)",
                      "let replica_vdsat = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[vdsat])",
                      "print replica_vsg", "print replica_vdsat", "destroy all"], []
    for name, code, voltage, frequency in cases:
        control += [f"alter vband{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        control += [f"alter vvctrl dc={voltage:.4f}", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                    "let core_conductance = real((i(vcore_n) - i(vcore_p)) / 2)",
                    "let rest_conductance = real((i(vrest_n) - i(vrest_p)) / 2)",
                    f"let {name} = -core_conductance / rest_conductance", f"print {name}", "destroy all"]
        names.append(name)
    control += bank_alone_control(setup)
    found = spice.values(spice.run(setup, "small_signal", "\n".join(body), "\n".join(control)))
    missing = [name for name in names + ["tail_current", "replica_vsg", "replica_vdsat"] if name not in found]
    if missing:
        raise BenchError(f"small_signal: {', '.join(missing[:3])} not printed")
    result = {name: found[name] for name in names}
    result["bank_q_min"] = bank_quality(bank_admittances(found))["q_min"]
    result["tail_current"] = found["tail_current"]
    result["amplitude_limit"] = found["replica_vsg"] - found["replica_vdsat"] - REPLICA_MARGIN
    return result


def falling_crossing(voltages, frequencies, target):
    """vctrl at which a falling f(vctrl) through the points reaches the target, extrapolating at the ends."""
    order = np.argsort(voltages)
    voltages, frequencies = np.asarray(voltages, float)[order], np.asarray(frequencies, float)[order]
    if len(voltages) < 2 or np.any(np.diff(frequencies) >= 0):
        raise BenchError("frequency does not fall with vctrl around the lock point")
    if target > frequencies[0]:
        pair = [0, 1]
    elif target < frequencies[-1]:
        pair = [-2, -1]
    else:
        return float(np.interp(-target, -frequencies, voltages))
    slope = (frequencies[pair[1]] - frequencies[pair[0]]) / (voltages[pair[1]] - voltages[pair[0]])
    return float(voltages[pair[0]] + (target - frequencies[pair[0]]) / slope)


def search_band(setup, target_hz=TARGET):
    """Binary search at park, MSB first, keeping a bit while the frequency stays above the target."""
    park = {}
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        results, _ = simulate(setup, [(trial, (PARK, 0.0))], tag=f"search{bit}")
        park[trial] = results[0]["frequency"]
        if park[trial] > target_hz:
            code = trial
    missing = [c for c in (code, code + 1) if c in CODES and c not in park]
    if missing:
        results, _ = simulate(setup, [(c, (PARK, 0.0)) for c in missing], tag="search_neighbours")
        park.update({c: result["frequency"] for c, result in zip(missing, results)})
    candidates = [c for c in (code, code + 1) if c in park]
    return min(candidates, key=lambda c: abs(park[c] - target_hz)), park


def lock_details(setup, target_hz=TARGET, park_frequencies=None, park_results=None, offsets=PARK_OFFSETS,
                 runner=None):
    """Band nearest the target at park, the vctrl that reaches the target, and the gain there and at park.

    park_results ({code: result}) may hold the chosen band's run at park, which is then not repeated.
    The offsets from park must hold GAIN_OFFSETS, which give the gain at park. The lock point is first
    guessed from the points at park and the offsets, then found from three points about the guess.
    runner(points, tag) runs oscillator points as simulate() does, which it is by default.
    """
    run = runner or (lambda points, tag: simulate(setup, points, tag=tag))
    if park_frequencies:
        code = min(park_frequencies, key=lambda c: abs(park_frequencies[c] - target_hz))
    else:
        code, park_frequencies = search_band(setup, target_hz)
    if not set(GAIN_OFFSETS) <= set(offsets):
        raise ValueError(f"park offsets {offsets} lack {GAIN_OFFSETS}")
    at_park = (park_results or {}).get(code)
    offsets = tuple(offsets) if at_park else (0.0,) + tuple(offsets)
    around, extra = run([(code, (PARK, offset)) for offset in offsets], "lock_park")
    frequencies = {offset: result["frequency"] for offset, result in zip(offsets, around)}
    if at_park:
        frequencies[0.0] = at_park["frequency"]
    details = lock_near(setup, code, extra["vpark_v"], frequencies, target_hz, run)
    details["park_frequencies"] = park_frequencies
    return details


def lock_near(setup, code, park, frequencies, target_hz=TARGET, runner=None):
    """The vctrl that reaches the target in band `code`, and the gain there and at park.

    frequencies holds f at park and at offsets from it that include GAIN_OFFSETS ({offset: Hz}). A guess
    from them is refined by three transients around it, run by runner(points, tag) or simulate().
    """
    run = runner or (lambda points, tag: simulate(setup, points, tag=tag))
    below, above = GAIN_OFFSETS
    gain_park = (frequencies[above] - frequencies[below]) / (above - below)
    guess = falling_crossing([park + offset for offset in frequencies], list(frequencies.values()), target_hz)
    low, high = window(setup)
    guess = min(max(guess, low + GAIN_STEP), high - GAIN_STEP)
    near, _ = run([(code, guess + offset) for offset in (-GAIN_STEP, 0.0, GAIN_STEP)], "lock_near")
    near_frequencies = [result["frequency"] for result in near]
    gain = (near_frequencies[2] - near_frequencies[0]) / (2 * GAIN_STEP)
    if gain >= 0:
        raise BenchError(f"gain at the lock point is {gain / 1e6:.1f} MHz/V, not negative")
    vctrl = guess + (target_hz - near_frequencies[1]) / gain
    return {"code": code, "vctrl": vctrl, "gain": gain, "gain_park": gain_park, "park": park,
            "frequency_park": frequencies[0.0], "inside": low <= vctrl <= high}


def lock_point(setup, target_hz=TARGET):
    """(band code, vctrl for the target, gain in Hz/V at that vctrl) from a handful of transients."""
    details = lock_details(setup, target_hz)
    return details["code"], details["vctrl"], details["gain"]


def tuning(setup, run):
    """Every band at both window ends and at park, and vctrl's capacitance at both ends, in a Session.

    The bands run from the highest code down and each from the window's top down, so that in a bank
    whose frequency falls with code and vctrl each point's guess is the frequency of one at or below it.
    """
    low, high = window(setup)
    table = {}
    guess = HIGHEST
    for code in reversed(CODES):
        for key, voltage in (("high", high), ("park", (PARK, 0.0)), ("low", low)):
            table.setdefault(code, {})[key] = run.point(code, voltage, guess)
            guess = table[code][key]["frequency"]
        guess = table[code]["high"]["frequency"]
    extra = run.capacitance()
    extra["vpark_v"] = run.park
    return {code: table[code] for code in CODES}, extra


def figures(table):
    """Coverage, overlap and reach from f at the window ends and at park; f falls as vctrl rises.

    The overlap of two adjacent codes is the shared part of their frequency ranges over the step
    between them at park. A code that sits above its predecessor breaks the band search, so its
    overlap counts as negative whatever the ranges share.
    """
    f = {code: {key: table[code][key]["frequency"] for key in ("low", "park", "high")} for code in table}
    if not all(math.isfinite(value) for band in f.values() for value in band.values()):
        raise BenchError("a band frequency is not a finite number")
    codes = sorted(f)
    mean_step = (f[codes[0]]["park"] - f[codes[-1]]["park"]) / (len(codes) - 1)
    overlaps, reversed_steps = [], 0
    for k, k_next in zip(codes[:-1], codes[1:]):
        step = f[k]["park"] - f[k_next]["park"]
        shared = min(f[k]["low"], f[k_next]["low"]) - max(f[k]["high"], f[k_next]["high"])
        if step > 0:
            overlaps.append(100 * shared / step)
        else:
            reversed_steps += 1
            overlaps.append(-100 * abs(shared) / abs(mean_step))
    return {
        "band_low_ghz": min(f[c]["high"] for c in codes) / 1e9,
        "band_high_ghz": max(f[c]["low"] for c in codes) / 1e9,
        "overlap_pct": min(overlaps),
        "reversed_steps": reversed_steps,
        "reach_below_mhz": min(f[c]["park"] - f[c]["high"] for c in codes) / 1e6,
        "reach_above_mhz": min(f[c]["low"] - f[c]["park"] for c in codes) / 1e6,
    }


def curves(setup, voltages):
    """f(vctrl) of every band at the given voltages, for the tuning plot."""
    points = [(code, voltage) for code in CODES for voltage in voltages]
    results, extra = simulate(setup, points, tag="curve")
    frequencies = np.array([result["frequency"] for result in results]).reshape(len(CODES), len(voltages))
    return frequencies, extra["vpark_v"]


def plot_tuning(setup, path, count=8):
    """Tuning curves of every band over the window, from the schematic, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    low, high = window(setup)
    voltages = np.linspace(low, high, count)
    frequencies, park = curves(setup, voltages)
    figure, axes = pyplot.subplots(figsize=(8, 5))
    colours = pyplot.get_cmap("viridis")(np.linspace(0, 0.95, len(CODES)))
    for code in CODES:
        axes.plot(voltages, frequencies[code] / 1e9, marker=".", color=colours[code], label=f"band {code}")
    axes.axvline(park, color="grey", linestyle="--", linewidth=0.8, label=f"park {park:.2f} V")
    axes.axhspan(2.34, 2.46, color="grey", alpha=0.12, label="2.34 to 2.46 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    source = "extracted bank" if getattr(setup, "extracted", ()) else "schematic"
    axes.set_title(f"Oscillator tuning, {source}, {setup.corner} corner (vco bench)")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(alpha=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def device_voltages(table):
    """{figure: {device: (volts, band, vctrl)}}, each device's largest voltages over every band at both
    window ends and at park."""
    found = {}
    for code, row in table.items():
        for key, result in row.items():
            for device, figures in result["stress"].items():
                for figure, volts in figures.items():
                    kept = found.setdefault(figure, {})
                    if device not in kept or volts > kept[device][0]:
                        kept[device] = (volts, code, key)
    return found


def vctrl_ripple(table):
    """The largest vctrl ripple (peak at f0 and 2 f0, and peak to peak) over every band and vctrl."""
    results = [result for row in table.values() for result in row.values()]
    return {"ripple_f0": max(result["ripple_f0"] for result in results),
            "ripple_2f0": max(result["ripple_2f0"] for result in results),
            "ripple_pp": max(result["ripple_pp"] for result in results)}


def bench(setup, report=print):
    """The sign-off vco bench: prints its figures as 'name = number' lines and returns them."""
    check_cells(setup)
    with Session(setup, "tune", core_and_bank(setup)) as run:
        table, extra = tuning(setup, run)
        park_frequencies = {code: table[code]["park"]["frequency"] for code in CODES}

        # Lock point in the same session; the lock band's frequency at the window's top is under all of them
        def lock_runner(points, tag):
            guess = table[points[0][0]]["high"]["frequency"]
            results = [run.point(code, voltage, guess, with_devices=False) for code, voltage in points]
            return results, {"vpark_v": run.park}

        lock = lock_details(setup, TARGET, park_frequencies, {code: table[code]["park"] for code in CODES},
                            GAIN_OFFSETS, lock_runner)
    found = figures(table)
    low, high = window(setup)
    lowest = table[CODES[-1]]["high"]["frequency"]
    small = small_signal(setup, [("startup_gain", lock["code"], lock["park"], lock["frequency_park"]),
                                 ("startup_gain_min", CODES[-1], high, lowest)])

    report(f"corner {setup.corner}, vdd {setup.vdd:g} V, {setup.temp:g} C; frequency in GHz")
    report("band   f(window low)   f(park)   f(window high)   differential peak (V)")
    for code in CODES:
        row = table[code]
        report(f"{code:4d}   {row['low']['frequency'] / 1e9:13.4f}   {row['park']['frequency'] / 1e9:7.4f}"
               f"   {row['high']['frequency'] / 1e9:14.4f}   {row['park']['peak']:.3f}")
    if not lock["inside"]:
        report(f"lock vctrl {lock['vctrl']:.3f} V lies outside the window")
    found.update({
        "gain_mhz_per_v": lock["gain_park"] / 1e6,
        "vctrl_cap_low_ff": extra["vctrl_cap_low"] * 1e15,
        "vctrl_cap_high_ff": extra["vctrl_cap_high"] * 1e15,
        "vpark_v": extra["vpark_v"],
        "core_current_ma": table[lock["code"]]["park"]["current"] * 1e3,
        "lock_band": lock["code"],
        "lock_vctrl_v": lock["vctrl"],
        "lock_gain_mhz_per_v": lock["gain"] / 1e6,
        "lock_offset_v": lock["vctrl"] - lock["park"],
        "startup_gain": small["startup_gain"],
        "startup_gain_min": small["startup_gain_min"],
        "bank_q_min": small["bank_q_min"],
        "peak_min_v": min(table[code][key]["peak"] for code in CODES for key in ("low", "park", "high")),
    })
    results = [result for row in table.values() for result in row.values()]
    if not all("mirror_vsd_min" in result for result in results):
        raise BenchError("the tail nodes were not saved")
    found.update({
        "amplitude_v": table[lock["code"]]["park"]["peak"],
        "amplitude_max_v": max(result["peak"] for result in results),
        "amplitude_limit_v": small["amplitude_limit"],
        "amplitude_margin_v": small["amplitude_limit"] - max(result["peak"] for result in results),
        "tail_current_ma": small["tail_current"] * 1e3,
        "mirror_vdsat_v": run.vdsat["mirror"],
        "cascode_vdsat_v": run.vdsat["cascode"],
        "mirror_margin_v": min(result["mirror_vsd_min"] for result in results) - run.vdsat["mirror"],
        "cascode_margin_v": min(result["cascode_vsd_min"] for result in results) - run.vdsat["cascode"],
    })
    report("amplitude: differential peak at park in the lock band, and the largest at any point, against a replica of "
           "one pair block at full tail current (VSG - VDSAT - 50 mV)")
    report("tail margins: least source-drain voltage over a cycle at any point, less the device's VDSAT at the "
           "operating point")
    voltages = device_voltages(table)
    largest = {}
    report("largest device voltages over a cycle, at either window end or park")
    report("figure     volts   device, band, vctrl")
    for figure, kept in voltages.items():
        ranked = sorted(kept.items(), key=lambda item: -item[1][0])
        largest[figure] = ranked[0][1][0]
        for device, (volts, code, key) in ranked[:STRESS_LISTED]:
            report(f"{figure:8s} {volts:7.3f}   {device}, band {code}, {key}")
    ripple = vctrl_ripple(table)
    found.update({
        "max_oxide_v": largest["oxide"],
        "max_drain_v": largest["drain"],
        "max_junction_v": largest["junction"],
        "max_forward_v": largest["forward"],
        "tank_low_v": min(result["tank_low"] for row in table.values() for result in row.values()),
        "vctrl_ripple_f0_mv": ripple["ripple_f0"] * 1e3,
        "vctrl_ripple_2f0_mv": ripple["ripple_2f0"] * 1e3,
        "vctrl_ripple_pp_mv": ripple["ripple_pp"] * 1e3,
    })
    for name, value in found.items():
        report(f"{name} = {value:.6g}")
    return found
