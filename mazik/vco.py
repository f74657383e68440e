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

# Lock point
PARK_OFFSETS = (-0.15, -0.05, 0.05, 0.15)
GAIN_STEP = 0.03

# Oscillator instance in the bench's deck
INSTANCE = "xvco tank_p tank_n vctrl_pin band0 band1 band2 band3 ib_vco en vdd_vco 0 mazik_vco"
STRESS_PARTS = ("xvco.xcore.", "xvco.xbank.")
STRESS_LISTED = 4

# Cells that the deck simulates, each subcircuit with its schematic's file in cells/
CELLS = {"mazik_bias": "bias", "mazik_vco_core": "vco_core", "mazik_bank": "bank", "mazik_cml_div2": "cml_div2",
         "mazik_lf": "lf"}


class BenchError(RuntimeError):
    pass


class MissingCell(BenchError):
    pass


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


def _band_lines(setup, code):
    return [f"alter vband{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def _vctrl_lines(voltage):
    """vctrl is a number in volts, or (PARK, offset) taken from the bias's vpark inside the run."""
    if isinstance(voltage, tuple):
        return [f"let vctrl_value = $park + {voltage[1]:.4f}", "alter vvctrl dc=$&vctrl_value"]
    return [f"alter vvctrl dc={voltage:.4f}"]


def _control(setup, points, tag, capacitance, saved):
    step = 1.0 / (STEPS_PER_CYCLE * HIGHEST)
    lines = ["op", "set park = $&v(vpark)", "let vpark_v = v(vpark)", "print vpark_v", "destroy all"]
    for number, (code, voltage) in enumerate(points):
        lines += _band_lines(setup, code) + _vctrl_lines(voltage)
        lines += [f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}",
                  f"wrdata {tag}_{number:03d}.txt v(tank_p) v(tank_n) i(vsupply_vco) v(vctrl)"]
        if saved:
            lines += [f"wrdata {tag}_{number:03d}_nodes.txt " + " ".join(f"v({node})" for node in saved)]
        lines += ["destroy all"]
    if capacitance:
        lines += _band_lines(setup, 0)
        for name, voltage in zip(("vctrl_cap_low", "vctrl_cap_high"), window(setup)):
            lines += _vctrl_lines(voltage)
            lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let {name} = imag(i(vvctrl_meter)) / (2 * pi * {CAP_FREQUENCY:g} * real(v(vctrl_pin)))",
                      f"print {name}", "destroy all"]
    return "\n".join(lines)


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


def oscillation(path, devices=None):
    """Frequency, differential peak, supply current and vctrl's ripple of one transient after start-up.

    With the core and bank devices given, it also reads their node voltages from the companion file
    and finds the largest device voltages over the same late part of the run.
    """
    time, columns = measure.read_wrdata(path, ["tank_p", "tank_n", "supply", "vctrl"])
    if time[-1] < STOP * 0.999:
        raise BenchError(f"{path}: transient stopped at {time[-1]:.3g} s")
    late = time >= SETTLE
    differential = columns["tank_p"] - columns["tank_n"]
    peak = float(np.max(differential[late]) - np.min(differential[late])) / 2
    if peak < MINIMUM_SWING:
        raise BenchError(f"{path}: no oscillation (differential peak {peak:.3f} V)")
    edges = measure.edges(time[late], differential[late], 0.0, "rise", minimum=MINIMUM_CYCLES + 1)
    current = -measure.power(time, columns["supply"], 1.0, edges[0], edges[-1])
    frequency = measure.frequency(edges)
    vctrl = columns["vctrl"][late]
    result = {"frequency": frequency, "peak": peak, "current": current,
              "ripple_f0": tone(time[late], vctrl, frequency),
              "ripple_2f0": tone(time[late], vctrl, 2 * frequency),
              "ripple_pp": float(np.max(vctrl) - np.min(vctrl)),
              "tank_low": float(min(np.min(columns["tank_p"][late]), np.min(columns["tank_n"][late])))}
    if devices:
        names = stress.nodes(devices)
        node_path = Path(path).with_name(Path(path).stem + "_nodes.txt")
        node_time, node_columns = measure.read_wrdata(node_path, names)
        if len(node_time) != len(time) or node_time[-1] != time[-1]:
            raise BenchError(f"{node_path}: its samples differ from {path}")
        result["stress"] = stress.each({name: values[late] for name, values in node_columns.items()}, devices)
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

    control, names = [], []
    for name, code, voltage, frequency in cases:
        control += [f"alter vband{bit} dc={setup.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        control += [f"alter vvctrl dc={voltage:.4f}", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                    "let core_conductance = real((i(vcore_n) - i(vcore_p)) / 2)",
                    "let rest_conductance = real((i(vrest_n) - i(vrest_p)) / 2)",
                    f"let {name} = -core_conductance / rest_conductance", f"print {name}", "destroy all"]
        names.append(name)
    control += bank_alone_control(setup)
    found = spice.values(spice.run(setup, "small_signal", "\n".join(body), "\n".join(control)))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"small_signal: {', '.join(missing[:3])} not printed")
    result = {name: found[name] for name in names}
    result["bank_q_min"] = bank_quality(bank_admittances(found))["q_min"]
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


def lock_details(setup, target_hz=TARGET, park_frequencies=None):
    """Band nearest the target at park, the vctrl that reaches the target, and the gain there and at park."""
    if park_frequencies:
        code = min(park_frequencies, key=lambda c: abs(park_frequencies[c] - target_hz))
    else:
        code, park_frequencies = search_band(setup, target_hz)
    offsets = (0.0,) + PARK_OFFSETS
    around, extra = simulate(setup, [(code, (PARK, offset)) for offset in offsets], tag="lock_park")
    frequencies = {offset: result["frequency"] for offset, result in zip(offsets, around)}
    details = lock_near(setup, code, extra["vpark_v"], frequencies, target_hz)
    details["park_frequencies"] = park_frequencies
    return details


def lock_near(setup, code, park, frequencies, target_hz=TARGET):
    """The vctrl that reaches the target in band `code`, and the gain there and at park.

    frequencies holds f at park and at each of PARK_OFFSETS from it ({offset: Hz}). A guess from
    them is refined by three transients around it.
    """
    offsets = (0.0,) + PARK_OFFSETS
    inner = PARK_OFFSETS[1:3]
    gain_park = (frequencies[inner[1]] - frequencies[inner[0]]) / (inner[1] - inner[0])
    guess = falling_crossing([park + offset for offset in offsets], [frequencies[offset] for offset in offsets],
                             target_hz)
    low, high = window(setup)
    guess = min(max(guess, low + GAIN_STEP), high - GAIN_STEP)
    near, _ = simulate(setup, [(code, guess + offset) for offset in (-GAIN_STEP, 0.0, GAIN_STEP)], tag="lock_near")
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


def tuning(setup):
    """Every band at both window ends and at park, and vctrl's capacitance at both ends."""
    low, high = window(setup)
    points = [(code, voltage) for code in CODES for voltage in (low, (PARK, 0.0), high)]
    results, extra = simulate(setup, points, tag="tune", capacitance=True, devices=core_and_bank(setup))
    table = {}
    for (code, voltage), result in zip(points, results):
        key = "park" if isinstance(voltage, tuple) else ("low" if voltage == low else "high")
        table.setdefault(code, {})[key] = result
    return table, extra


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
    table, extra = tuning(setup)
    found = figures(table)
    park_frequencies = {code: table[code]["park"]["frequency"] for code in CODES}
    lock = lock_details(setup, TARGET, park_frequencies)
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
