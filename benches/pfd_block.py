"""Hand-run block bench of the PFD and the TSPC divider chain."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mazik import measure, spice  # noqa: E402

# Crossings beyond the sign-off corners

REFERENCE_PERIOD = 10e-9
EDGE = 100e-12
CLOCK_EDGE = 50e-12
SOURCE_OHMS = 50
FIRST_EDGE = 7e-9
PFD_STEP = 10e-12

# fb delay against the reference, positive when fb lags
OFFSETS = [0.0, 0.3e-9, -0.3e-9, 0.6e-9, -0.6e-9, 1.0e-9, -1.0e-9, 1.5e-9, -1.5e-9, 5e-9, -5e-9]
DEAD_ZONE = [5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12]

# Limits used here
ON_TIME_MAX = 300e-12
SKEW_MAX = 5e-12
WIDE_ABOVE = 1.5e-9
WIDE_BELOW = 0.3e-9
DEAD_ZONE_GAIN = 0.8
TOGGLE_MIN = 1.8e9
CHAIN_CLOCK = 1.2e9
TOGGLE_SWEEP = [1.8e9, 2.4e9, 3.0e9, 3.6e9, 4.2e9, 4.8e9]
LOW_SWEEP = [1.0e9, 600e6, 300e6, 100e6, 50e6, 20e6]
DIV3_STATES = [(1, 1), (0, 1), (1, 0), (0, 0)]


class BenchError(RuntimeError):
    pass


def pulse(vdd, delay, period, edge):
    return f"pulse(0 {vdd} {delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"


def read(setup, name, vectors):
    return measure.read_wrdata(setup.folder / f"{name}.data", vectors, single_scale=True)


def wrdata(name, vectors):
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.data {' '.join(f'v({v})' for v in vectors)}"


# PFD

def sequence():
    """fb offset of each reference cycle, sorted so that fb's period never falls below 6.5 ns."""
    return sorted(OFFSETS + DEAD_ZONE, reverse=True)


def fb_wave(vdd, offsets):
    """PWL fb: one rising edge a reference cycle at its offset, high for up to half a period."""
    rises = [FIRST_EDGE] + [FIRST_EDGE + (k + 1) * REFERENCE_PERIOD + offset for k, offset in enumerate(offsets)]
    rises.append(FIRST_EDGE + (len(offsets) + 1) * REFERENCE_PERIOD)
    points = [(0.0, 0.0)]
    for k, rise in enumerate(rises):
        following = rises[k + 1] if k + 1 < len(rises) else rise + REFERENCE_PERIOD
        high = min(REFERENCE_PERIOD / 2, (following - rise) / 2) - EDGE
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd), (rise + 2 * EDGE + high, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pfd_deck(setup, load, offsets):
    stop = FIRST_EDGE + (len(offsets) + 1.5) * REFERENCE_PERIOD
    lines = [setup.includes(), "", "vsupply vdd 0 {vdd}", "vsupply_pfd supply_pfd 0 {vdd}",
             f"vreference reference_source 0 {pulse(setup.vdd, FIRST_EDGE, REFERENCE_PERIOD, EDGE)}",
             f"rreference reference_source ref_in {SOURCE_OHMS}",
             f"vfb fb_source 0 pwl({fb_wave(setup.vdd, offsets)})",
             f"rfb fb_source fb {SOURCE_OHMS}",
             "xpfd ref_in fb up upb dn dnb ref_clk fb_clk phase_wide supply_pfd 0 mazik_pfd",
             "",
             "* The logic's clock and flag inputs",
             "xlogic_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__clkinv_8",
             "xlogic_fb fb_clk 0 0 vdd vdd fb_logic sky130_fd_sc_hd__clkinv_8",
             "xlogic_wide phase_wide 0 0 vdd vdd wide_logic sky130_fd_sc_hd__clkinv_8",
             ""]
    if load == "pump":
        lines += [
            "* Pump, with ib_cp at 4/9 of VDD and vpark from a pfet_01v8 replica. vctrl is held at VDD/2",
            "* so that each cycle's charge is measured at the same output voltage.",
            "vib_cp ib_cp_source 0 {4*vdd/9}",
            "rib_cp ib_cp_source ib_cp 10k",
            "ipark vdd vpark dc 10u",
            "xpark_replica 0 0 vpark vpark sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32",
            "ven en 0 {vdd}",
            f"vpark park_source 0 pwl(0 {setup.vdd} 3n {setup.vdd} 3.1n 0)",
            "rpark park_source park 1k",
            "xpump up upb dn dnb vctrl park vpark ib_cp en vdd 0 mazik_cp",
            "vmeter vctrl 0 {vdd/2}",
        ]
    else:
        lines += ["* Pump-like load"]
        lines += [f"xload_{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9" for name in ("up", "upb", "dn", "dnb")]
    vectors = ["ref_in", "fb", "ref_clk", "fb_clk", "up", "dn", "upb", "dnb", "phase_wide"]
    lines.append(".save " + " ".join(f"v({v})" for v in vectors) + " i(vsupply_pfd)" + (" i(vmeter)" if load == "pump" else ""))
    control = (f"tran {PFD_STEP:.3e} {stop:.6e} 0 {PFD_STEP:.3e}\n"
               f"meas tran pfd_current avg i(vsupply_pfd) from={FIRST_EDGE:.6e} to={stop:.6e}\nprint pfd_current\n{wrdata('pfd', vectors)}")
    if load == "pump":
        control += "\nwrdata pfd_charge.data i(vmeter)"
    return "\n".join(lines), control, vectors


def pulse_in(rises, falls, start, stop):
    """The one high pulse that starts inside the window, as (rise, fall)."""
    inside = rises[(rises >= start) & (rises < stop)]
    if len(inside) != 1:
        raise BenchError(f"{len(inside)} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    after = falls[falls > inside[0]]
    if len(after) == 0:
        raise BenchError(f"no falling edge after {inside[0] * 1e9:.3f} ns")
    return inside[0], after[0]


def run_pfd(setup, load):
    offsets = sequence()
    body, control, vectors = pfd_deck(setup, load, offsets)
    log = spice.run(setup, "pfd", body, control)
    if "pfd_current" not in spice.values(log):
        raise BenchError("no PFD supply current in the run")
    current = -spice.values(log)["pfd_current"]
    scale, wave = read(setup, "pfd", vectors)
    half = setup.vdd / 2
    edges = {name: (measure.edges(scale, wave[name], half, "rise"), measure.edges(scale, wave[name], half, "fall"))
             for name in ("ref_in", "fb", "ref_clk", "fb_clk", "up", "dn", "upb", "dnb")}
    if load == "pump":
        charge_scale, currents = measure.read_wrdata(setup.folder / "pfd_charge.data", ["i"])
    results = []
    for k, offset in enumerate(offsets):
        reference_edge = FIRST_EDGE + (k + 1) * REFERENCE_PERIOD
        start, stop = reference_edge + min(offset, 0) - 0.6e-9, reference_edge + max(offset, 0) + 0.6e-9
        up = pulse_in(*edges["up"], start, stop)
        dn = pulse_in(*edges["dn"], start, stop)
        delays = []
        for name, clock in (("ref_in", "ref_clk"), ("fb", "fb_clk")):
            source = edges[name][0][(edges[name][0] > start) & (edges[name][0] < stop)][0]
            delays.append(edges[clock][0][edges[clock][0] > source][0] - source)
        # Complementary outputs: fall of the inverse minus rise of the pulse, and rise minus fall
        crossings = []
        for name, pulse_edges in (("up", up), ("dn", dn)):
            inverse_fall = edges[f"{name}b"][1][edges[f"{name}b"][1] > start][0]
            inverse_rise = edges[f"{name}b"][0][edges[f"{name}b"][0] > inverse_fall][0]
            crossings += [inverse_fall - pulse_edges[0], inverse_rise - pulse_edges[1]]
        window = (scale > start) & (scale < stop + 0.5e-9)
        # A wide DN pulse is sampled at its own reference edge, a wide UP pulse at the next one
        sample = int(np.searchsorted(scale, reference_edge + (0.5 if offset < 0 else 1.5) * REFERENCE_PERIOD))
        result = {
            "offset": offset,
            "up_width": up[1] - up[0],
            "dn_width": dn[1] - dn[0],
            "on_time": max(0.0, min(up[1], dn[1]) - max(up[0], dn[0])),
            "ref_delay": delays[0],
            "fb_delay": delays[1],
            "peak": min(np.max(wave["up"][window]), np.max(wave["dn"][window])),
            "phase_wide": wave["phase_wide"][sample] / setup.vdd,
            "crossings": crossings,
        }
        if load == "pump":
            # Net charge into vctrl over the cycle
            span = (charge_scale >= reference_edge - 5e-9) & (charge_scale <= reference_edge + 5e-9)
            result["charge"] = np.trapezoid(currents["i"][span], charge_scale[span])
        results.append(result)
    return results, current


def report_pfd(corner, run, load, vdd):
    results, current = run
    misses = []
    print(f"\nPFD at {corner}, {'pump cell' if load == 'pump' else '30 fF MIM'} on each output")
    print(" fb offset    UP width   DN width   on-time   ref delay   fb delay   skew   peak   phase_wide" + ("   charge" if load == "pump" else ""))
    print("       ps          ps         ps        ps          ps         ps     ps      V" + ("               fC" if load == "pump" else ""))
    for r in results:
        line = (f"{r['offset'] * 1e12:10.0f} {r['up_width'] * 1e12:11.1f} {r['dn_width'] * 1e12:10.1f} {r['on_time'] * 1e12:9.1f}"
                f" {r['ref_delay'] * 1e12:11.1f} {r['fb_delay'] * 1e12:10.1f} {(r['ref_delay'] - r['fb_delay']) * 1e12:6.2f}"
                f" {r['peak']:6.3f} {r['phase_wide']:12.2f}")
        if load == "pump":
            line += f" {r['charge'] * 1e15:8.2f}"
        print(line)

    print(f"PFD supply {current * 1e6:.1f} uA averaged over the sequence")
    zero = next(r for r in results if r["offset"] == 0)
    print("complementary crossings at zero offset (inverse edge minus pulse edge): "
          "upb fall {:+.1f} ps, upb rise {:+.1f} ps, dnb fall {:+.1f} ps, dnb rise {:+.1f} ps".format(*(x * 1e12 for x in zero["crossings"])))
    if zero["on_time"] > ON_TIME_MAX:
        misses.append(f"on-time {zero['on_time'] * 1e12:.0f} ps above {ON_TIME_MAX * 1e12:.0f} ps")
    for r in results:
        skew = abs(r["ref_delay"] - r["fb_delay"])
        if skew > SKEW_MAX:
            misses.append(f"path skew {skew * 1e12:.1f} ps at offset {r['offset'] * 1e12:.0f} ps")
        wide = r["phase_wide"] > 0.5
        if abs(r["offset"]) >= WIDE_ABOVE and not wide:
            misses.append(f"phase_wide low at offset {r['offset'] * 1e9:.1f} ns")
        if abs(r["offset"]) <= WIDE_BELOW and wide:
            misses.append(f"phase_wide high at offset {r['offset'] * 1e9:.1f} ns")
        if r["peak"] < 0.9 * vdd:
            misses.append(f"UP or DN below 90% swing at offset {r['offset'] * 1e12:.0f} ps")

    # Dead zone: the width difference must follow the offset
    small = [r for r in results if 0 < abs(r["offset"]) <= max(abs(x) for x in DEAD_ZONE)]
    gains = [((r["up_width"] - r["dn_width"]) - (zero["up_width"] - zero["dn_width"])) / r["offset"] for r in small]
    print(f"width gain near zero: {min(gains):.3f} to {max(gains):.3f}")
    if min(gains) < DEAD_ZONE_GAIN:
        misses.append(f"dead zone, width gain near zero down to {min(gains):.2f}")
    if load == "pump":
        slopes = [(r["charge"] - zero["charge"]) / r["offset"] for r in small]
        print(f"charge gain near zero: {min(slopes) * 1e6:.1f} to {max(slopes) * 1e6:.1f} uA")
    return misses


# TSPC dividers

def chain_deck(setup, frequency, stages, cycles):
    period = 1 / frequency
    lines = [setup.includes(), "", f"vclock clock_source 0 {pulse(setup.vdd, period / 2, period, CLOCK_EDGE)}",
             f"rclock clock_source clock {SOURCE_OHMS}", "vsupply_loads vdd 0 {vdd}"]
    node, vectors = "clock", ["clock"]
    for k, stage in enumerate(stages):
        lines.append(f"vsupply{k} supply{k} 0 {{vdd}}")
        if stage == "div2":
            lines.append(f"xstage{k} {node} out{k} outb{k} supply{k} 0 mazik_tspc_div2")
        else:
            lines.append(f"xstage{k} {node} out{k} supply{k} 0 mazik_tspc_div3")
        node = f"out{k}"
        vectors.append(node)

    # Next stages: another divider, or the PFD's fb input
    if stages[-1] == "div2":
        lines.append(f"xnext {node} next nextb vdd 0 mazik_tspc_div2")
    else:
        lines.append(f"xnext 0 {node} up upb dn dnb ref_clk fb_clk phase_wide vdd 0 mazik_pfd")
    if len(stages) > 1:
        lines.append("* div8 also clocks the logic")
        lines.append("xlogic out1 0 0 vdd vdd div8_logic sky130_fd_sc_hd__clkinv_8")
    lines.append(".save " + " ".join(f"v({v})" for v in vectors) + " " + " ".join(f"i(vsupply{k})" for k in range(len(stages))))

    stop = cycles * period
    measures = "\n".join(f"meas tran current{k} avg i(vsupply{k}) from={stop / 2:.6e} to={stop:.6e}\nprint current{k}"
                         for k in range(len(stages)))
    control = f"tran {period / 200:.3e} {stop:.6e} 0 {period / 200:.3e}\n{measures}\n{wrdata('chain', vectors)}"
    return "\n".join(lines), control, vectors


def run_chain(setup, frequency, stages, cycles=48):
    """Period of each output over the second half of the run, in clock periods, and each stage's supply current."""
    body, control, vectors = chain_deck(setup, frequency, stages, cycles)
    log = spice.run(setup, "chain", body, control)
    found = spice.values(log)
    missing = [f"current{k}" for k in range(len(stages)) if f"current{k}" not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the chain run")
    currents = [-found[f"current{k}"] for k in range(len(stages))]
    scale, wave = read(setup, "chain", vectors)
    settled = scale > scale[-1] / 2
    ratios = []
    for name in vectors[1:]:
        edges = measure.edges(scale[settled], wave[name][settled], setup.vdd / 2, "rise", minimum=0)
        low, high = np.min(wave[name][settled]), np.max(wave[name][settled])
        if len(edges) < 2 or low > 0.1 * setup.vdd or high < 0.9 * setup.vdd:
            ratios.append(float("nan"))
            continue
        mean, spread = measure.period(edges)
        ratios.append(mean * frequency if spread < 0.02 * mean else float("nan"))
    return ratios, currents


def toggles(setup, frequency):
    ratio = run_chain(setup, frequency, ("div2",), cycles=40)[0][0]
    return abs(ratio - 2) < 0.01


def run_div3_start(setup, frequency=300e6, cycles=15):
    period = 1 / frequency
    vdd = setup.vdd
    lines = [setup.includes(), "", "vsupply vdd 0 {vdd}",
             f"vclock clock_source 0 {pulse(vdd, period / 2, period, EDGE)}",
             f"rclock clock_source clock {SOURCE_OHMS}"]
    settings = []
    for k, (q1b, q2b) in enumerate(DIV3_STATES):
        lines += [f"xdiv{k} clock out{k} vdd 0 mazik_tspc_div3",
                  f"xpfd{k} ref{k} out{k} up{k} upb{k} dn{k} dnb{k} ref_clk{k} fb_clk{k} wide{k} vdd 0 mazik_pfd"]
        settings += [f"v(xdiv{k}.q1b)={q1b * vdd:g}", f"v(xdiv{k}.q2b)={q2b * vdd:g}", f"v(xdiv{k}.q1)={(1 - q1b) * vdd:g}",
                     f"v(xdiv{k}.nand1)={(1 - q1b * q2b) * vdd:g}", f"v(xdiv{k}.latch2)={q1b * vdd:g}",
                     f"v(xdiv{k}.eval1)={vdd:g}", f"v(xdiv{k}.eval2)={vdd:g}"]
    lines += [f"vref{k} ref{k} 0 0" for k in range(len(DIV3_STATES))]
    lines.append(".ic " + " ".join(settings))
    vectors = ["clock"] + [f"out{k}" for k in range(len(DIV3_STATES))]
    control = f"tran {period / 200:.3e} {cycles * period:.6e} 0 {period / 200:.3e}\n{wrdata('div3', vectors)}"
    spice.run(setup, "div3", "\n".join(lines), control)
    scale, wave = read(setup, "div3", vectors)
    clock = measure.edges(scale, wave["clock"], vdd / 2, "rise", minimum=cycles - 1)
    starts = []
    for k in range(len(DIV3_STATES)):
        rises = measure.edges(scale, wave[f"out{k}"], vdd / 2, "rise", minimum=2)
        index = [int(np.sum(clock < edge)) - 1 for edge in rises]
        steps = np.diff(index)
        if np.any(steps != 3):
            raise BenchError(f"tspc_div3 from state {DIV3_STATES[k]} gives output edges after clocks {index}")
        starts.append(index[0])
    return starts


def run_dividers(setup):
    figures = {}
    ratios, currents = run_chain(setup, CHAIN_CLOCK, ("div2", "div2", "div3"))
    figures["currents"] = currents
    for name, ratio, expected in zip(("div2", "div4", "div12"), ratios, (2, 4, 12)):
        figures[f"{name}_frequency"] = CHAIN_CLOCK / ratio if np.isfinite(ratio) else float("nan")
        figures[f"{name}_ok"] = abs(ratio - expected) < 0.01 * expected
    lowest = None
    for frequency in LOW_SWEEP:
        if not toggles(setup, frequency):
            break
        lowest = frequency
    figures["lowest_toggle"] = lowest
    highest = None
    if setup.corner in ("slow", "typical"):
        for frequency in TOGGLE_SWEEP:
            if not toggles(setup, frequency):
                break
            highest = frequency
    figures["highest_toggle"] = highest
    figures["div3_starts"] = run_div3_start(setup)
    return figures


def report_dividers(corner, figures):
    misses = []
    print(f"\nTSPC chain at {corner}, {CHAIN_CLOCK / 1e9:.1f} GHz clock")
    for name in ("div2", "div4", "div12"):
        value = figures[f"{name}_frequency"]
        current = figures["currents"][("div2", "div4", "div12").index(name)]
        print(f"  {name:6s} {value / 1e6:9.2f} MHz {'ok' if figures[name + '_ok'] else 'WRONG':6s} supply {current * 1e6:6.1f} uA")
        if not figures[f"{name}_ok"]:
            misses.append(f"{name} output at {value / 1e6:.2f} MHz")
    lowest, highest = figures["lowest_toggle"], figures["highest_toggle"]
    print(f"  tspc_div2 lowest toggle tested: {lowest / 1e6:.0f} MHz" if lowest else "  tspc_div2 fails at every low frequency tested")
    if lowest is None or lowest > 600e6:
        misses.append("tspc_div2 fails at or above 600 MHz")
    if figures["highest_toggle"] is not None or corner == "slow":
        print(f"  tspc_div2 highest toggle tested: {highest / 1e9:.1f} GHz (sweep top {TOGGLE_SWEEP[-1] / 1e9:.1f} GHz)"
              if highest else "  tspc_div2 fails at every high frequency tested")
    if corner == "slow" and (highest is None or highest < TOGGLE_MIN):
        misses.append("tspc_div2 below 1.8 GHz at slow")
    states = ", ".join(f"{q1b}{q2b}: clock {start + 1}" for (q1b, q2b), start in zip(DIV3_STATES, figures["div3_starts"]))
    print(f"  tspc_div3 first output edge after clock edge N from forced QB1 QB2 states ({states}), then every third edge")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["typical", "slow", "fast"], choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", help="run folder, one subfolder a corner (default build/pfd_block)")
    parser.add_argument("--load", choices=["pump", "mim"], default="pump" if (spice.ROOT / "cells/cp.sp").exists() else "mim")
    parser.add_argument("--skip", choices=["pfd", "dividers"], action="append", default=[])
    arguments = parser.parse_args()

    base = Path(arguments.folder) if arguments.folder else spice.ROOT / "build" / "pfd_block"
    misses = []
    for corner in arguments.corner:
        started = time.time()
        setup = spice.Setup(corner, folder=base / corner)
        try:
            if "pfd" not in arguments.skip:
                misses += [f"{corner}: {m}" for m in report_pfd(corner, run_pfd(setup, arguments.load), arguments.load, setup.vdd)]
            if "dividers" not in arguments.skip:
                misses += [f"{corner}: {m}" for m in report_dividers(corner, run_dividers(setup))]
        except (spice.SimulationError, BenchError, ValueError) as error:
            misses.append(f"{corner}: {error}")
        print(f"{corner}: {time.time() - started:.0f} s")

    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
