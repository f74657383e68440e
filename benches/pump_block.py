"""Hand-run block bench of the bias, the charge pump and the loop filter."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mazik import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Crossings beyond the sign-off corners

EDGE = 60e-12
SOURCE_OHMS = 100
ENABLE_AT = 50e-9
PUMP_ENABLE_AT = 2.5e-6
STARTUP_STOP = 3e-6
SETTLE_VOLTS = 10e-3

# Pulses on the filter: (name, up width, dn width, start)
# The replica amplifier settles in about 100 ns, so pulses are 150 ns apart.
SHORT, LONG = 0.5e-9, 1e-9
PULSES = [("both", 0.3e-9, 0.3e-9, 20e-9), ("both2", 0.6e-9, 0.6e-9, 170e-9), ("up1", SHORT, 0, 320e-9),
          ("up2", LONG, 0, 470e-9), ("dn1", 0, SHORT, 620e-9), ("dn2", 0, LONG, 770e-9)]
PULSE_WINDOW = (-0.5e-9, 145e-9)
PULSE_STOP = 920e-9
PULSE_STEP = 100e-12
WIRES = [("ib_vco", "20f"), ("ib_cp", "20f"), ("ib_div", "20f"), ("ib_buf", "30f"), ("vpark", "10f"), ("vctrl", "20f"),
         ("up", "5f"), ("upb", "5f"), ("dn", "5f"), ("dnb", "5f")]

SEEDS = range(1, 21)

# Budgets at typical
MISMATCH_3SIGMA = 0.025
BIAS_SUPPLY = 0.2e-3
PUMP_SUPPLY = 0.3e-3


class BenchError(RuntimeError):
    pass


def device(name, drain, gate, source, body, kind, w, l, nf=1):
    """A kit MOSFET with junctions for nf fingers (drains inside when nf is even)."""
    if nf == 1:
        area, perimeter = 0.29 * w, 2 * (w + 0.29)
        return f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={w:g} l={l:g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    drain_area, drain_perimeter = 0.29 * w / 2, w + 0.29 * nf
    source_area, source_perimeter = 0.29 * w / nf * (nf / 2 + 1), 2 * (w / nf + 0.29) * (nf / 2 + 1)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={w:g} l={l:g} nf={nf} "
            f"ad={drain_area:.4g} as={source_area:.4g} pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")


def mirror_loads(cell, port, drain):
    """Copies of the devices in cells/CELL.sp whose gate is PORT, with their drains on DRAIN."""
    lines = []
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2] == port:
            ends = ["0" if node == "vss" else node for node in words[3:5]]
            lines.append(" ".join([f"{words[0]}_{cell}", drain, port] + ends + words[5:]))
    if not lines:
        raise BenchError(f"cells/{cell}.sp has no device gated by {port}")
    return lines


def level(name, vdd, park):
    return {"low": 0.45, "park": park, "high": vdd - 0.3}[name]


def bias_and_loads(setup, enable):
    """The bias with the next stages' inputs on its outputs, and the pump with the filter."""
    lines = [
        setup.includes(), "",
        "* Supplies, separate so that each cell's current is seen",
        "vbias_supply vdd_bias 0 {vdd}",
        "vpump_supply vdd_pump 0 {vdd}",
        "vload_supply vdd_load 0 {vdd}",
        "vload_drain load_drain 0 0.6",
        "",
        "* Enables, stimulus through a source resistance",
        f"venable enable_source 0 {enable}",
        f"renable enable_source en {SOURCE_OHMS}",
        "xbias en ib_vco ib_cp ib_div ib_buf vpark vdd_bias 0 mazik_bias",
        "",
        "* Oscillator reference, copied from vco_core (mirror, cascode with its gate at vss, decoupling)",
        "vvco_meter vco_reference ib_vco 0",
        device("vco_mirror", "vco_mid", "vco_reference", "vdd_load", "vdd_load", "pfet_01v8", 200, 0.5, 20),
        device("vco_cascode", "vco_reference", "0", "vco_mid", "vdd_load", "pfet_01v8", 200, 0.5, 20),
        "xvco_decouple vco_reference vdd_load sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
        "",
        "* Divider tails and the four buffers' tails",
    ]
    lines += mirror_loads("cml_div2", "ib_div", "load_drain")
    for copy in range(4):
        lines += [line.replace(" ", f"_{copy} ", 1) for line in mirror_loads("cml2cmos", "ib_buf", "load_drain")]
    lines += ["", "* Estimated wire loads, as in netlist/pll.sp"]
    lines += [f"cwire_{node} {node} 0 {load}" for node, load in WIRES]
    return lines


def pump_lines(up, upb, dn, dnb, park, enable):
    lines = ["", "* Pump inputs, stimulus through a source resistance"]
    for name, wave in (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb), ("park", park), ("pump_en", enable)):
        lines += [f"v{name} {name}_source 0 {wave}", f"r{name} {name}_source {name} {SOURCE_OHMS}"]
    lines += [
        "", "* Pump on the filter, with a meter between them",
        "xpump up upb dn dnb pump_out park vpark ib_cp pump_en vdd_pump 0 mazik_cp",
        "vpump_meter pump_out vctrl 0",
        "xfilter vctrl vdd_pump 0 mazik_lf",
    ]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def required(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


# DC: currents with vctrl held, bias outputs, supplies

def static_run(setup):
    """Pump currents with vctrl held by the bench at each level, bias outputs and supply currents."""
    vdd = setup.vdd
    lines = bias_and_loads(setup, "{vdd}")
    lines += pump_lines("dc 0", "dc {vdd}", "dc 0", "dc {vdd}", "dc 0", "dc {vdd}")
    lines += ["", "* vctrl held by the bench for the current measurement", "vhold vctrl 0 dc 1.0 ac 1"]
    control = [
        "op",
        "let park_volts = v(vpark)",
        "print park_volts",
        "set park_value = $&park_volts",
        "let vco_amps = i(vvco_meter)",
        "let div_amps = @m.xbias.xdivider_diode.msky130_fd_pr__nfet_01v8[id]",
        "let buf_amps = @m.xbias.xbuffer_diode.msky130_fd_pr__nfet_01v8[id]",
        "let ib_cp_volts = v(ib_cp)",
        "let bias_amps = -i(vbias_supply)",
        "let pump_amps = -i(vpump_supply)",
        "print vco_amps div_amps buf_amps ib_cp_volts bias_amps pump_amps",
    ]
    for name in ("low", "park", "high"):
        hold = "$park_value" if name == "park" else f"{level(name, vdd, 0):.4f}"
        control += [f"alter vhold dc = {hold}"]
        for state, (up, dn) in (("up", (vdd, 0)), ("dn", (0, vdd)), ("off", (0, 0))):
            control += [
                f"alter vup dc = {up}", f"alter vupb dc = {vdd - up}",
                f"alter vdn dc = {dn}", f"alter vdnb dc = {vdd - dn}",
                "op",
                f"let {state}_{name} = i(vpump_meter)",
                f"let vctrl_{state}_{name} = v(vctrl)",
                f"print {state}_{name} vctrl_{state}_{name}",
            ]
        control += [f"let replica_{name} = v(xpump.replica) - v(vctrl)", f"let pump_amps_{name} = -i(vpump_supply)",
                    f"print replica_{name} pump_amps_{name}",
                    "ac lin 1 1e6 1e6",
                    f"let port_{name} = -imag(i(vpump_meter)) / (2 * 3.14159265 * 1e6)",
                    f"print port_{name}"]
    control += [
        "alter vup dc = 0", "alter vupb dc = {:.4g}".format(vdd), "alter vdn dc = 0", "alter vdnb dc = {:.4g}".format(vdd),
        "alter vhold dc = $park_value",
        "let source_gm = @m.xpump.xsource1.msky130_fd_pr__pfet_01v8[gm] / @m.xpump.xsource1.msky130_fd_pr__pfet_01v8[id]",
        "let sink_gm = @m.xpump.xsink1.msky130_fd_pr__nfet_01v8[gm] / @m.xpump.xsink1.msky130_fd_pr__nfet_01v8[id]",
        "print source_gm sink_gm",
        "alter vpump_en dc = 0",
        "op",
        "let pump_disabled_amps = -i(vpump_supply)",
        "let pump_disabled_out = i(vpump_meter)",
        "print pump_disabled_amps pump_disabled_out",
        "alter venable dc = 0",
        "op",
        "let bias_off_amps = -i(vbias_supply)",
        "let pump_off_amps = -i(vpump_supply)",
        "let vco_off_amps = i(vvco_meter)",
        "print bias_off_amps pump_off_amps vco_off_amps",
    ]
    log = spice.run(setup, "pump_static", "\n".join(lines), "\n".join(control))
    return spice.values(log)


# Start-up after en

def startup_run(setup):
    """The bias enabled with park held, so vctrl settles to vpark through the filter; the pump enabled later."""
    vdd = setup.vdd
    enable = pwl([(0, 0), (ENABLE_AT, 0), (ENABLE_AT + EDGE, vdd)])
    pump_enable = pwl([(0, 0), (PUMP_ENABLE_AT, 0), (PUMP_ENABLE_AT + EDGE, vdd)])
    lines = bias_and_loads(setup, enable)
    lines += pump_lines("dc 0", f"dc {vdd}", "dc 0", f"dc {vdd}", f"dc {vdd}", pump_enable)
    vectors = ["i(vvco_meter)", "v(ib_cp)", "v(vpark)", "v(vctrl)", "v(xpump.reference_top)", "v(ib_div)", "v(ib_buf)",
               "v(xpump.source_cascode_gate)", "v(xpump.sink_cascode_gate)"]
    control = [
        f"tran 1n {STARTUP_STOP:.3e} 0 1n",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata pump_startup.data {' '.join(vectors)}",
    ]
    spice.run(setup, "pump_startup", "\n".join(lines), "\n".join(control))
    time_axis, columns = measure.read_wrdata(setup.folder / "pump_startup.data", vectors, single_scale=True)
    if time_axis[-1] < STARTUP_STOP * 0.999:
        raise BenchError(f"start-up run stopped at {time_axis[-1]:.3e} s")

    def settled(values, tolerance, start=ENABLE_AT, stop=None):
        span = (time_axis >= start) & (time_axis <= (stop or time_axis[-1]))
        times, values = time_axis[span], values[span]
        outside = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
        if len(outside) == 0 or outside[-1] == len(values) - 1:
            raise BenchError("start-up: a signal did not settle")
        return times[outside[-1] + 1] - start

    vco = columns["i(vvco_meter)"]
    return {
        "ib_vco_ready": settled(vco, 0.05 * vco[-1]),
        "ib_vco_peak": float(np.max(vco) / vco[-1]),
        "ib_cp_ready": settled(columns["v(ib_cp)"], SETTLE_VOLTS),
        "ib_div_ready": settled(columns["v(ib_div)"], SETTLE_VOLTS),
        "ib_buf_ready": settled(columns["v(ib_buf)"], SETTLE_VOLTS),
        "pump_reference_ready": settled(columns["v(xpump.reference_top)"], SETTLE_VOLTS, stop=PUMP_ENABLE_AT),
        "pump_ready": max(settled(columns["v(xpump.source_cascode_gate)"], SETTLE_VOLTS, start=PUMP_ENABLE_AT),
                          settled(columns["v(xpump.sink_cascode_gate)"], SETTLE_VOLTS, start=PUMP_ENABLE_AT),
                          settled(columns["v(xpump.reference_top)"], SETTLE_VOLTS / 10, start=PUMP_ENABLE_AT)),
        "vpark_ready": settled(columns["v(vpark)"], SETTLE_VOLTS),
        "vctrl_parked": settled(columns["v(vctrl)"], SETTLE_VOLTS),
        "vctrl_park_error": float(columns["v(vctrl)"][-1] - columns["v(vpark)"][-1]),
    }


# Pulses on the filter

def pulse_run(setup, name, start_volts, port_farads):
    """Charge that each UP and DN pulse delivers into the filter, from vctrl preset to start_volts."""
    vdd = setup.vdd

    def wave(active, inverted):
        low, high = (vdd, 0) if inverted else (0, vdd)
        points = [(0, low)]
        for _, up_width, dn_width, start in PULSES:
            width = up_width if active == "up" else dn_width
            if width:
                points += [(start, low), (start + EDGE, high), (start + EDGE + width, high), (start + 2 * EDGE + width, low)]
        return pwl(points)

    lines = bias_and_loads(setup, "{vdd}")
    lines += pump_lines(wave("up", False), wave("up", True), wave("dn", False), wave("dn", True), "dc 0", "dc {vdd}")
    lines += [f".ic v(vctrl)={start_volts:.4f} v(xfilter.zero)={start_volts:.4f}"]
    vectors = ["i(vpump_meter)", "v(vctrl)", "v(xpump.replica)"]
    control = [
        f"tran 1p {PULSE_STOP:.3e} 0 {PULSE_STEP:.3e}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata pump_pulse_{name}.data {' '.join(vectors)}",
    ]
    spice.run(setup, f"pump_pulse_{name}", "\n".join(lines), "\n".join(control))
    time_axis, columns = measure.read_wrdata(setup.folder / f"pump_pulse_{name}.data", vectors, single_scale=True)
    if time_axis[-1] < PULSE_STOP * 0.999:
        raise BenchError(f"pulse run {name} stopped at {time_axis[-1]:.3e} s")
    current, vctrl = columns["i(vpump_meter)"], columns["v(vctrl)"]
    charges = {}
    for pulse, _, _, start in PULSES:
        window = (time_axis >= start + PULSE_WINDOW[0]) & (time_axis <= start + PULSE_WINDOW[1])
        if window.sum() < 10:
            raise BenchError(f"pulse run {name}: too few points around {pulse}")
        # The pump's own capacitance on vctrl keeps part of the charge until the filter has settled.
        held = port_farads * (vctrl[window][-1] - vctrl[window][0])
        charges[pulse] = float(np.trapezoid(current[window], time_axis[window])) + held
    # Current into the filter is positive: DN sources, UP sinks
    up = -(charges["up2"] - charges["up1"]) / (LONG - SHORT)
    dn = (charges["dn2"] - charges["dn1"]) / (LONG - SHORT)
    return {
        "up": up, "dn": dn,
        "up_offset": -charges["up1"] - up * SHORT,
        "dn_offset": charges["dn1"] - dn * SHORT,
        "both": charges["both"],
        "both2": charges["both2"],
        "swing": float(np.max(np.abs(columns["v(xpump.replica)"] - columns["v(vctrl)"])[time_axis > 10e-9])),
        "vctrl_start": float(columns["v(vctrl)"][0]),
    }


# Mismatch, sampled

def mismatch_run(setup, park_volts, seed):
    """UP and DN currents and the replica offset at park with the kit's mismatch on, for one seed."""
    vdd = setup.vdd
    lines = bias_and_loads(setup, "{vdd}")
    lines += pump_lines("dc 0", "dc {vdd}", "dc 0", "dc {vdd}", "dc 0", "dc {vdd}")
    lines += ["", f"vhold vctrl 0 {park_volts:.4f}", "", "* Mismatch on, one fixed seed", ".param MC_MM_SWITCH=1",
              f".option seed={seed}"]
    control = []
    for state, (up, dn) in (("up", (vdd, 0)), ("dn", (0, vdd)), ("off", (0, 0))):
        control += [
            f"alter vup dc = {up}", f"alter vupb dc = {vdd - up}", f"alter vdn dc = {dn}", f"alter vdnb dc = {vdd - dn}",
            "op", f"let sample_{state} = i(vpump_meter)", f"print sample_{state}",
        ]
    control += ["let sample_offset = v(xpump.replica) - v(vctrl)", "print sample_offset"]
    log = spice.run(setup, f"pump_mismatch_{seed}", "\n".join(lines), "\n".join(control))
    found = spice.values(log)
    up, dn, off, offset = required(found, ["sample_up", "sample_dn", "sample_off", "sample_offset"], f"mismatch seed {seed}")
    sink, source = -(up - off), dn - off
    return (sink - source) / ((sink + source) / 2), offset


# Mismatch by device area

def matching_constants():
    """Vth matching constants (V um) of the kit, per device."""
    text = (spice.COMBINED / "continuous" / "models_global.spice").read_text()
    constants = {}
    for kind in ("nfet_01v8", "pfet_01v8"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BenchError(f"no matching constant for {kind} in the kit")
        constants[kind] = float(match[1])
    return constants


def cell_devices(cell):
    found = {}
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        match = re.match(r"^[xX](\w+) .*?sky130_fd_pr__(\w+) .*?\bw=([0-9.]+) l=([0-9.]+)", line)
        if match:
            found[match[1].lower()] = (match[2], float(match[3]), float(match[4]))
    return found


def mismatch_sigma(source_gm, sink_gm):
    """UP/DN current mismatch, one sigma, from the unit devices' areas and gm/ID at park.

    The source's five units are compared with their diode, and the sink's five units with the unit that
    feeds that diode; the sink's own diode is common to both and cancels.
    """
    constants = matching_constants()
    devices = cell_devices("cp")
    try:
        sources = [devices[f"source{k}"] for k in range(1, 6)]
        sinks = [devices[f"sink{k}"] for k in range(1, 6)]
        p_reference, n_reference = devices["source_diode"], devices["source_feed"]
    except KeyError as missing:
        raise BenchError(f"cells/cp.sp lacks {missing}") from None

    def pair(units, reference, gm_over_id):
        kind = reference[0]
        unit_area = sum(w * l for _, w, l in units)
        reference_area = reference[1] * reference[2]
        return gm_over_id * constants[kind] * np.sqrt(1 / unit_area + 1 / reference_area)

    return float(np.hypot(pair(sources, p_reference, source_gm), pair(sinks, n_reference, sink_gm)))


def run_corner(corner, folder):
    setup = spice.Setup(corner, folder=folder / corner if folder else None)
    timings = {}

    started = time.monotonic()
    static = static_run(setup)
    timings["static"] = time.monotonic() - started
    names = ["park_volts", "vco_amps", "div_amps", "buf_amps", "ib_cp_volts", "bias_amps", "pump_amps",
             "source_gm", "sink_gm", "bias_off_amps", "pump_off_amps", "vco_off_amps", "pump_disabled_amps",
             "pump_disabled_out"]
    for name in ("low", "park", "high"):
        names += [f"up_{name}", f"dn_{name}", f"off_{name}", f"replica_{name}", f"vctrl_up_{name}", f"pump_amps_{name}",
                  f"port_{name}"]
    values = dict(zip(names, required(static, names, f"{corner} static run")))

    started = time.monotonic()
    startup = startup_run(setup)
    timings["startup"] = time.monotonic() - started

    pulses = {}
    started = time.monotonic()
    for name in ("low", "park", "high"):
        pulses[name] = pulse_run(setup, name, level(name, setup.vdd, values["park_volts"]), values[f"port_{name}"])
    timings["pulses"] = time.monotonic() - started

    started = time.monotonic()
    samples = np.array([mismatch_run(setup, values["park_volts"], seed) for seed in SEEDS])
    timings["mismatch"] = time.monotonic() - started

    sigma = mismatch_sigma(values["source_gm"], values["sink_gm"])
    report(corner, setup, values, startup, pulses, sigma, samples, timings)
    return timings


def report(corner, setup, values, startup, pulses, sigma, samples, timings):
    print(f"\n== {corner}: VDD {setup.vdd} V, {setup.temp:g} C (schematic, hand-run netlist)")
    print("Bias outputs")
    print(f"  ib_vco {values['vco_amps'] * 1e6:7.1f} uA into the vco_core reference, ib_div {values['div_amps'] * 1e6:5.1f} uA, "
          f"ib_buf {values['buf_amps'] * 1e6:5.1f} uA, ib_cp {values['ib_cp_volts']:.3f} V, vpark {values['park_volts']:.3f} V")
    print(f"  supply: bias {values['bias_amps'] * 1e3:.3f} mA (budget {BIAS_SUPPLY * 1e3:.1f}), "
          f"pump {values['pump_amps'] * 1e3:.3f} mA (budget {PUMP_SUPPLY * 1e3:.1f})")
    print(f"  pump en low, bias on: pump supply {values['pump_disabled_amps'] * 1e3:.3f} mA, output {values['pump_disabled_out'] * 1e9:.2f} nA")
    print(f"  both en low: bias {values['bias_off_amps'] * 1e9:.2f} nA, pump {values['pump_off_amps'] * 1e9:.2f} nA, "
          f"ib_vco {values['vco_off_amps'] * 1e9:.2f} nA")
    print(f"  start-up after en: ib_vco within 5% at {startup['ib_vco_ready'] * 1e9:.0f} ns (peak {startup['ib_vco_peak']:.3f} of final), "
          f"ib_cp {startup['ib_cp_ready'] * 1e9:.0f} ns, ib_div {startup['ib_div_ready'] * 1e9:.0f} ns, ib_buf {startup['ib_buf_ready'] * 1e9:.0f} ns, "
          f"pump reference {startup['pump_reference_ready'] * 1e9:.0f} ns (within 10 mV)")
    print(f"  pump en after the bias: output cascodes within 10 mV and reference within 1 mV at {startup['pump_ready'] * 1e9:.0f} ns")
    print(f"  park: vpark settled at {startup['vpark_ready'] * 1e9:.0f} ns, vctrl on the filter at {startup['vctrl_parked'] * 1e9:.0f} ns, "
          f"vctrl - vpark {startup['vctrl_park_error'] * 1e3:+.2f} mV")
    print("Pump, vctrl held by the bench (DC)")
    print("  level        vctrl V   Icp up uA  Icp dn uA  mismatch %  replica - vctrl mV  supply mA  port pF")
    for name in ("low", "park", "high"):
        up, dn = -(values[f"up_{name}"] - values[f"off_{name}"]), values[f"dn_{name}"] - values[f"off_{name}"]
        print(f"  {name:10s} {values[f'vctrl_up_{name}']:8.3f} {up * 1e6:11.2f} {dn * 1e6:10.2f} {(up - dn) / ((up + dn) / 2) * 100:11.2f} "
              f"{values[f'replica_{name}'] * 1e3:19.2f} {values[f'pump_amps_{name}'] * 1e3:10.3f} {values[f'port_{name}'] * 1e12:8.3f}")
    print(f"Pump, pulses on the filter ({SHORT * 1e9:g} and {LONG * 1e9:g} ns pulses, current from the difference)")
    print("  A lone pulse moves vctrl by about 90 mV a ns, outward at the window ends, so there the DC figures give compliance.")
    print("  level      vctrl V   Icp up uA  Icp dn uA  mismatch %  edge charge up/dn fC  UP+DN net fC 0.3/0.6 ns  as time ps  replica swing mV")
    for name in ("low", "park", "high"):
        result = pulses[name]
        up, dn = result["up"], result["dn"]
        print(f"  {name:8s} {result['vctrl_start']:8.3f} {up * 1e6:11.2f} {dn * 1e6:10.2f} {(up - dn) / ((up + dn) / 2) * 100:11.2f} "
              f"{result['up_offset'] * 1e15:10.2f} {result['dn_offset'] * 1e15:9.2f} {result['both'] * 1e15:12.3f} {result['both2'] * 1e15:8.3f} "
              f"{result['both'] / ((up + dn) / 2) * 1e12:11.2f} {result['swing'] * 1e3:17.1f}")
    print(f"UP/DN mismatch by device area: sigma {sigma * 100:.2f}%, 3 sigma {3 * sigma * 100:.2f}% (budget {MISMATCH_3SIGMA * 100:.1f}%)")
    mismatch, offset = samples[:, 0], samples[:, 1]
    print(f"Mismatch at park, {len(SEEDS)} seeds of the kit's mismatch model: UP/DN mean {mismatch.mean() * 100:+.2f}%, "
          f"sigma {mismatch.std(ddof=1) * 100:.2f}%, largest {np.max(np.abs(mismatch)) * 100:.2f}%; "
          f"replica offset mean {offset.mean() * 1e3:+.2f} mV, sigma {offset.std(ddof=1) * 1e3:.2f} mV, "
          f"largest {np.max(np.abs(offset)) * 1e3:.2f} mV")
    print(f"Simulation time: static {timings['static']:.1f} s, start-up {timings['startup']:.1f} s, "
          f"pulses {timings['pulses']:.1f} s, mismatch {timings['mismatch']:.1f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS), help="corner to run (repeatable)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/hand/CORNER)")
    arguments = parser.parse_args()
    try:
        for corner in arguments.corner or ["typical", "slow", "fast"]:
            run_corner(corner, arguments.folder)
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"pump_block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
