#!/usr/bin/env python3
"""model bench: every block measured at the corner, then the loop model at the lock point the search picks."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from mazik import model, spice, vco  # noqa: E402

# Wire on vctrl in netlist/pll.sp, outside the oscillator, pump and filter
VCTRL_WIRE = 20e-15

# Jitter band and its grid, and the supply tone
JITTER_OFFSETS = np.logspace(4, np.log10(50e6), 300)
SUPPLY_TONE = 10e6

# Time points through the pulses of the cycle with coincident edges, where the on-time is read
ON_TIME_STEP = 10e-12
ON_TIME_SPAN = (0.0, 1.2e-9)

# Phase errors of the detector and pump sweep (reference edge minus feedback edge)
DETECTOR_ERRORS = [-0.3e-9, -0.2e-9, -0.1e-9, 0.0, 0.1e-9, 0.2e-9, 0.3e-9]
FILTER_FREQUENCY = 1e6


class BenchError(RuntimeError):
    pass



def required(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value printed for {', '.join(missing)}")
    return [found[name] for name in names]


# Filter

def measure_filter(setup):
    """R1, C1 and the MIM part of C2 of the filter cell at this corner, from one AC point.

    With 1 V on vctrl, the current is jw(C2 + C1 v(zero)) and v(zero) = 1/(1 + jw R1 C1),
    so the real part of the current gives C1, the imaginary part C2, and v(zero) gives R1.
    """
    body = "\n".join([setup.includes(), "vsupply vdd 0 {vdd}", "vdrive vctrl 0 dc 0 ac 1",
                      "xfilter vctrl vdd 0 mazik_lf"])
    omega = 2 * np.pi * FILTER_FREQUENCY
    control = "\n".join([
        f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}",
        "let current = -i(vdrive)",
        "let zero_re = real(v(xfilter.zero))", "let zero_im = imag(v(xfilter.zero))",
        "let current_re = real(current)", "let current_im = imag(current)",
        "print zero_re zero_im current_re current_im"])
    found = spice.values(spice.run(setup, "model_filter", body, control))
    zero_re, zero_im, current_re, current_im = required(found, ["zero_re", "zero_im", "current_re", "current_im"],
                                                       "filter run")
    c1 = -current_re / (omega * zero_im)
    c2 = current_im / omega - c1 * zero_re
    zero = complex(zero_re, zero_im)
    r1 = ((1 / zero - 1) / (1j * omega * c1)).real
    if not (c1 > 0 and c2 > 0 and r1 > 0):
        raise BenchError(f"filter run gave R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r1, c1, c2


# Pump

def measure_pump(setup):
    """Source and sink current at the window ends and at park, and the pump port's capacitance."""
    import pump_block
    found = pump_block.static_run(setup)
    names = ["park_volts"] + [f"{state}_{level}" for level in ("low", "park", "high")
                                             for state in ("up", "dn")] + [f"port_{level}" for level in ("low", "park", "high")]
    required(found, names, "pump static run")
    low, high = 0.45, setup.vdd - 0.3
    volts = [low, found["park_volts"], high]
    source = [found[f"dn_{level}"] for level in ("low", "park", "high")]
    sink = [-found[f"up_{level}"] for level in ("low", "park", "high")]
    port = [found[f"port_{level}"] for level in ("low", "park", "high")]
    return model.Pump(volts, source, sink, setup.vdd), port


def detector(setup, vctrl):
    """Charge against phase error through the bias, PFD and pump at vctrl, and the on-time of UP and DN.

    The on-time is the overlap of UP and DN in the sweep's measured cycle with coincident edges, read on
    time points every ON_TIME_STEP through its pulses. Returns the slope of net charge a cycle against the
    phase error (A), its offset and largest deviation from the line, and the on-time (s).
    """
    from mazik import measure, pump
    _, _, measured = pump.sweep_plan(DETECTOR_ERRORS, pump.SETTLE_CYCLES)
    edge = measured[DETECTOR_ERRORS.index(0.0)]
    start, stop = edge + ON_TIME_SPAN[0], edge + ON_TIME_SPAN[1]
    ticks = [(0.0, 0.0)] + [(time, float(k % 2)) for k, time in enumerate(np.arange(start, stop, ON_TIME_STEP))]
    lines = ["", "* Time points through the pulses at coincident edges",
             f"vtick_on_time tick_on_time 0 {pump.pwl(ticks)}", "rtick_on_time tick_on_time 0 1meg",
             ".save v(up) v(dn)"]
    data = setup.folder / "model_charge_pulses.txt"
    data.unlink(missing_ok=True)
    charges = pump.charge_sweep(setup, DETECTOR_ERRORS, vctrl, name="model_charge", extra_lines=lines,
                                extra_control=["wrdata model_charge_pulses.txt v(up) v(dn)"])
    slope, offset, deviation = pump.line_fit(DETECTOR_ERRORS, charges)
    if not slope > 0:
        raise BenchError(f"charge falls with the phase error ({slope * 1e6:.1f} uA)")
    time, columns = measure.read_wrdata(data, ["up", "dn"])
    half = model.REFERENCE_PERIOD / 2
    cycle = (time > edge - half) & (time < edge + half)
    both_on = overlap(time[cycle], columns["up"][cycle], columns["dn"][cycle], setup.vdd / 2, edge - half)
    if not both_on > 0:
        raise BenchError(f"UP and DN do not overlap at zero phase error ({both_on * 1e12:.1f} ps)")
    return slope, offset, deviation, both_on


# Noise sources

def overlap(time, up, dn, threshold, start):
    """Time that the last UP and DN pulses after start are both high, from their crossings of threshold."""
    from mazik import measure
    widths = []
    for signal in (up, dn):
        rises = measure.edges(time, signal, threshold, "rise")
        falls = measure.edges(time, signal, threshold, "fall")
        rises = rises[rises > start]
        if len(rises) == 0:
            raise ValueError("no pulse after the settling cycles")
        after = falls[falls > rises[-1]]
        if len(after) == 0:
            raise ValueError("the last pulse does not end")
        widths.append((rises[-1], after[0]))
    return min(widths[0][1], widths[1][1]) - max(widths[0][0], widths[1][0])


def noise_figures(setup, loop, code, vctrl, both_on):
    """Integrated jitter and supply jitter of the loop from the noise sources at the lock point (estimates).

    both_on is the on-time of UP and DN in lock, which sets the pump's noise.
    """
    from mazik import noise
    oscillator = noise.oscillator_noise(setup, code, vctrl)
    pump = noise.pump_noise(setup, vctrl, both_on * model.REFERENCE_HZ)
    resistor = noise.resistor_noise(setup, vctrl)
    deviation = noise.pushing(setup, code, vctrl)

    def inside(spectrum):
        return spectrum.at(np.clip(JITTER_OFFSETS, spectrum.frequency[0], spectrum.frequency[-1]))

    level = model.output_phase_noise(loop, JITTER_OFFSETS, inside(pump), inside(resistor),
                                     oscillator(JITTER_OFFSETS))
    return {
        "jitter_rms_ps": model.jitter_rms(JITTER_OFFSETS, level) * 1e12,
        "supply_jitter_pp_ps": model.supply_jitter_pp(loop, deviation, SUPPLY_TONE) * 1e12,
        "phase_noise_100khz_dbc": float(np.interp(5, np.log10(JITTER_OFFSETS), level)),
        "phase_noise_1mhz_dbc": float(np.interp(6, np.log10(JITTER_OFFSETS), level)),
        "phase_noise_10mhz_dbc": float(np.interp(7, np.log10(JITTER_OFFSETS), level)),
        "free_running_1mhz_dbc": float(oscillator(1e6)),
        "oscillator_amplitude_v": oscillator.amplitude,
        "tail_sensitivity_khz_per_ua": oscillator.tail_sensitivity / 1e9,
        "pfd_on_time_ps": both_on * 1e12,
        "pushing_khz": deviation / 1e3,
    }


# Oscillator

def oscillator_parks(setup):
    """Every code at park, and vctrl's capacitance at both window ends (band 0), in one vco.Session.

    Each run stops once vco.MINIMUM_CYCLES cycles after vco.SHORT_SETTLE are in, as in the vco bench,
    which reads each frequency 0.1 to 0.5 MHz higher in vctrl's start-up dip than a fixed run does. The
    band search and the cold start read them. The window ends, the park offsets and the lock point come
    from fixed runs. The codes run from 15 down, so that each guess is the frequency of a band at or
    below it.
    """
    parks, guess = {}, vco.HIGHEST
    with vco.Session(setup, "oscillator") as session:
        for code in reversed(range(model.CODES)):
            parks[code] = session.point(code, (vco.PARK, 0.0), guess)["frequency"]
            guess = parks[code]
        extra = session.capacitance()
        extra["vpark_v"] = session.park
    return [parks[code] for code in range(model.CODES)], extra


def oscillator_curves(setup, codes, tag, lock_code=None):
    """Each code at both window ends, and the lock code at each of vco.PARK_OFFSETS from park, in one run.

    Returns {code: (f at the low end, f at the high end)} and {offset: f} of the lock code.
    """
    low, high = vco.window(setup)
    points = [(code, voltage) for code in codes for voltage in (low, high)]
    if lock_code is not None:
        points += [(lock_code, (vco.PARK, offset)) for offset in vco.PARK_OFFSETS]
    results, _ = vco.simulate(setup, points, tag=tag)
    frequencies = [result["frequency"] for result in results]
    ends = {code: (frequencies[2 * k], frequencies[2 * k + 1]) for k, code in enumerate(codes)}
    return ends, dict(zip(vco.PARK_OFFSETS, frequencies[2 * len(codes):]))


def oscillator_table(setup, parks, park_v, ends, shape=1.0):
    """Table of every band at park, with the window ends and gain of the bands in ends.

    The gain at park is the slope of the parabola through the window ends and park, scaled by shape.
    """
    low, high = vco.window(setup)
    gains = {code: shape * model.parabola_slope(low, park_v, high, f_low, parks[code], f_high)
             for code, (f_low, f_high) in ends.items()}
    codes = range(model.CODES)
    return {"corner": setup.corner, "park_v": park_v, "window_v": [low, high], "band_hz": list(parks),
            "band_low_hz": [ends[code][0] if code in ends else None for code in codes],
            "band_high_hz": [ends[code][1] if code in ends else None for code in codes],
            "gain_hz_per_v": [gains.get(code) for code in codes]}


def cold_start_sweep(setup, parks, park_v, ends, shape, pump, parts, report=print):
    """The model's cold start sweep, measuring the window ends of any band that a retry reaches.

    ends ({code: (f low, f high)}) gains each band measured here. Returns the worst ColdStart, every
    result, and the table and oscillator that the sweep ran on.
    """
    while True:
        table = oscillator_table(setup, parks, park_v, ends, shape)
        oscillator = model.Oscillator.from_table(table)
        try:
            worst, results = model.cold_start_sweep(oscillator, pump, parts)
            return worst, results, table, oscillator
        except model.MissingBand as missing:
            if missing.code in ends:
                raise
            report(f"band {missing.code}, reached by a retry, is measured at the window ends")
            more, _ = oscillator_curves(setup, [missing.code], f"oscillator_retry{missing.code:02d}")
            ends.update(more)


# Bench

def run(setup, report=print):
    start = spice.cpu_seconds()
    vco.check_cells(setup)

    # Oscillator
    # Every band runs at park for the band search. The cold start needs the curve of each band that its
    # searches select, and the loop the lock band's gain at park and at the lock point. Every band's
    # curve has about the same shape, so the other bands' parabola slopes are scaled by the lock band's
    # ratio. A band that a retry reaches is measured when the cold start asks for it.
    parks, extra = oscillator_parks(setup)
    park_v = extra["vpark_v"]
    code, counts, _ = model.band_search(parks)
    searched = model.searched_codes(model.Oscillator.from_table(oscillator_table(setup, parks, park_v, {})))
    ends, around = oscillator_curves(setup, sorted(searched | {code}), "oscillator_curves", code)
    details = vco.lock_near(setup, code, park_v, {0.0: parks[code], **around})
    shape = details["gain_park"] / oscillator_table(setup, parks, park_v, ends)["gain_hz_per_v"][code]
    table = oscillator_table(setup, parks, park_v, ends, shape)
    oscillator = model.Oscillator.from_table(table)
    lock_vctrl, gain = details["vctrl"], details["gain"]
    low, high = oscillator.window_v
    oscillator_cap = float(np.interp(lock_vctrl, [low, high], [extra["vctrl_cap_low"], extra["vctrl_cap_high"]]))
    oscillator_seconds = spice.cpu_seconds() - start

    # Filter and pump
    r1, c1, c2_mim = measure_filter(setup)
    pump, port = measure_pump(setup)
    port_cap = float(np.interp(lock_vctrl, pump.volts, port))
    c2 = c2_mim + oscillator_cap + port_cap + VCTRL_WIRE
    icp = (pump.current(lock_vctrl, 1) - pump.current(lock_vctrl, -1)) / 2
    slope, offset, deviation, both_on = detector(setup, lock_vctrl)
    blocks_seconds = spice.cpu_seconds() - start

    # Linear loop at the lock point
    loop = model.Loop(slope, abs(gain), r1, c1, c2)

    # Noise budget
    noise_start = spice.cpu_seconds()
    noise = noise_figures(setup, loop, code, lock_vctrl, both_on)
    noise_seconds = spice.cpu_seconds() - noise_start

    # Cold start
    # The pump's currents are scaled by the measured slope over Icp, so that a pulse delivers the
    # charge that the detector and pump deliver together.
    cold_start = spice.cpu_seconds()
    ratio = slope / icp
    pulses = model.Pump(pump.volts, [ratio * x for x in pump.source], [ratio * x for x in pump.sink], setup.vdd)
    worst, results, table, oscillator = cold_start_sweep(setup, parks, park_v, ends, shape, pulses, (r1, c1, c2),
                                                         report)
    cold_start_seconds = spice.cpu_seconds() - cold_start
    retried = sum(1 for item in results if item[3].retried)
    failed = sum(1 for item in results if not np.isfinite(item[3].lock_time))

    report(f"corner {setup.corner}, vdd {setup.vdd:g} V, {setup.temp:g} C; schematic blocks, loop model")
    report("band   f(window low)   f(park)   f(window high)   gain at park (MHz/V)   search count")
    for k, band in enumerate(oscillator.bands):
        count = f"{counts[k]:d}" if k in counts else ""
        if isinstance(band, model.ParkBand):
            report(f"{k:4d}   {'':13s}   {band.park_hz / 1e9:7.4f}   {'':14s}   {'':20s}   {count}")
            continue
        report(f"{k:4d}   {band.low_hz / 1e9:13.4f}   {band.park_hz / 1e9:7.4f}   {band.high_hz / 1e9:14.4f}"
               f"   {band.gain / 1e6:20.1f}   {count}")
    report("bands measured at park alone leave their window ends blank: no band search of the cold start selects them")
    report(f"charge against phase error at {lock_vctrl:.3f} V: offset {offset * 1e15:.2f} fC, largest deviation "
           f"from the line {deviation * 1e15:.2f} fC")
    report(f"cold start: {len(results)} cases, {retried} with a retry, {failed} without lock; worst is "
           f"{worst[0]}, count phase {worst[1]}, release phase {worst[2]}, band {worst[3].code}")
    report("jitter_rms_ps and supply_jitter_pp_ps are estimates: ngspice has no periodic noise analysis, "
           "so the oscillator's noise comes from its impulse sensitivity and .noise at frozen bias points")

    figures = {
        "jitter_rms_ps": noise["jitter_rms_ps"],
        "supply_jitter_pp_ps": noise["supply_jitter_pp_ps"],
        "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
        "phase_margin_deg": loop.phase_margin_deg(),
        "lock_time_us": worst[3].lock_time * 1e6,
        "crossover_mhz": loop.crossover_hz() / 1e6,
        "peaking_db": loop.peaking_db(),
        "lock_band": code,
        "lock_vctrl_v": lock_vctrl,
        "lock_gain_mhz_per_v": gain / 1e6,
        "park_gain_over_parabola": shape,
        "park_v": oscillator.park_v,
        "icp_ua": icp * 1e6,
        "detector_slope_ua": slope * 1e6,
        "detector_ratio": slope / icp,
        "r1_kohm": r1 / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "c2_mim_pf": c2_mim * 1e12,
        "vctrl_cap_oscillator_pf": oscillator_cap * 1e12,
        "vctrl_cap_pump_pf": port_cap * 1e12,
        "phase_noise_100khz_dbc": noise["phase_noise_100khz_dbc"],
        "phase_noise_1mhz_dbc": noise["phase_noise_1mhz_dbc"],
        "phase_noise_10mhz_dbc": noise["phase_noise_10mhz_dbc"],
        "free_running_1mhz_dbc": noise["free_running_1mhz_dbc"],
        "oscillator_amplitude_v": noise["oscillator_amplitude_v"],
        "tail_sensitivity_khz_per_ua": noise["tail_sensitivity_khz_per_ua"],
        "pfd_on_time_ps": noise["pfd_on_time_ps"],
        "pushing_khz": noise["pushing_khz"],
        "cold_start_lock_vctrl_min_v": min(item[3].vctrl for item in results),
        "cold_start_lock_vctrl_max_v": max(item[3].vctrl for item in results),
        "bands_with_curves": len(ends),
        "oscillator_cpu_s": oscillator_seconds,
        "blocks_cpu_s": blocks_seconds - oscillator_seconds,
        "noise_cpu_s": noise_seconds,
        "cold_start_cpu_s": cold_start_seconds,
        "cpu_s": spice.cpu_seconds() - start,
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    with open(setup.folder / "model_parameters.json", "w") as file:
        json.dump({"table": table, "pump": {"volts": pump.volts, "source": pump.source, "sink": pump.sink},
                   "filter": [r1, c1, c2], "detector_slope": slope, "gain": gain, "lock_vctrl": lock_vctrl}, file)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/hand/model_CORNER)")
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="bank of a hand run: its schematic, or the netlist that make extract writes")
    options = parser.parse_args(arguments)

    begin = time.monotonic()
    folder = options.folder or ROOT / "build" / "hand" / f"model_{options.corner}"
    try:
        setup = spice.Setup(options.corner, folder=folder, extracted=("bank",) if options.bank == "extracted" else ())
        run(setup)
    except (spice.SimulationError, vco.BenchError, model.ModelError, BenchError,
            ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"bench_seconds = {time.monotonic() - begin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
