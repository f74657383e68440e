"""Hand-run sizing bench for the CML divider, its four buffers and the spine loads."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mazik import divider, measure, spice  # noqa: E402

FREQUENCY = 2.4e9
AMPLITUDE = 0.75
SOURCE_OHMS = 50
SWEEP = [0.2e9, 0.5e9, 1.0e9, 2.0e9, 2.2e9, 2.6e9, 3.0e9, 4.0e9, 6.0e9, 8.0e9, 10.0e9]
SWEEP_AMPLITUDE = 0.6
REQUIRED = (2.2e9, 2.4e9, 2.6e9)
# The AC couplings (time constants 3 ns and 2 ns) have settled by 20 ns
SETTLE_SECONDS = 20e-9
SWEEP_SETTLE_SECONDS = 8e-9
MEASURE_CYCLES = 10
SUPPLIES = ["divider", "buffer_i", "buffer_q", "buffer_feedback", "buffer_dummy", "spine", "loads", "bias"]
OUTPUTS = ["clk_i", "clk_ib", "clk_q", "clk_qb"]
DIVIDER = ["i_p", "i_n", "q_p", "q_n"]


def deck(setup, frequency, amplitude):
    """Tank stand-in through its source impedance into the divider, the buffers and their loads."""
    supplies = "\n".join(f"vdd_{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    return setup.includes("netlist/spine.sp") + f"""
* Supplies, one a block
{supplies}

* Bias references as the bias cell builds them
ireference_div vdd_bias ib_div 50u
xreference_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ireference_buf vdd_bias ib_buf 50u
xreference_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tank stand-in, centred at 0 V like the tank
vtank_p source_p 0 sin(0 {amplitude} {frequency})
vtank_n source_n 0 sin(0 {-amplitude} {frequency})
rsource_p source_p tank_p {SOURCE_OHMS}
rsource_n source_n tank_n {SOURCE_OHMS}

{divider.LOADS}
* Estimated wire loads
cwire_tank_p tank_p 0 10f
cwire_tank_n tank_n 0 10f
cwire_i_p i_p 0 10f
cwire_i_n i_n 0 10f
cwire_q_p q_p 0 10f
cwire_q_n q_n 0 10f
cwire_feedback_p feedback_p 0 5f
cwire_feedback_n feedback_n 0 5f
cwire_dummy_p dummy_p 0 5f
cwire_dummy_n dummy_n 0 5f
cwire_ib_div ib_div 0 20f
cwire_ib_buf ib_buf 0 30f

* Kick out of the balanced state, which the symmetric divider would keep
ikick i_n 0 pulse(0 50u 0 10p 10p 20p 1)
"""


def control(setup, name, frequency, stop, steps_per_cycle):
    vectors = " ".join([f"v({node})" for node in DIVIDER + OUTPUTS] + [f"i(vdd_{supply})" for supply in SUPPLIES])
    return f"""
option method=trap
save {vectors}
tran {1 / (frequency * steps_per_cycle):.4g} {stop!r} 0 {1 / (frequency * steps_per_cycle):.4g}
wrdata {setup.folder / (name + '.txt')} {vectors}
"""


def simulate(setup, name, frequency, amplitude, settle, output_cycles, steps_per_cycle):
    stop = float(f"{settle + output_cycles * 2 / frequency:.4e}")
    spice.run(setup, name, deck(setup, frequency, amplitude), control(setup, name, frequency, stop, steps_per_cycle))
    vectors = [f"v({node})" for node in DIVIDER + OUTPUTS] + [f"i(vdd_{supply})" for supply in SUPPLIES]
    scale, columns = measure.read_wrdata(setup.folder / f"{name}.txt", vectors)
    return scale, columns, stop


def window(scale, signal, start):
    kept = scale >= start
    return scale[kept], signal[kept]


def transition(scale, signal, low, high, direction):
    """Mean 20 to 80 % transition time, each far-level crossing paired with the last near-level one before it."""
    first, last = (low, high) if direction == "rise" else (high, low)
    starts = measure.edges(scale, signal, first, direction)
    ends = measure.edges(scale, signal, last, direction, minimum=2)
    times = []
    for end in ends:
        before = starts[starts < end]
        if len(before):
            times.append(end - before[-1])
    if len(times) < 2:
        raise ValueError(f"{len(times)} complete {direction} transitions")
    return float(np.mean(times))


def block_figures(setup):
    """Quadrature, duty, edges and currents at the nominal input."""
    scale, columns, stop = simulate(setup, "divider_block", FREQUENCY, AMPLITUDE, SETTLE_SECONDS, MEASURE_CYCLES, 200)
    start = stop - MEASURE_CYCLES * 2 / FREQUENCY
    vdd = setup.vdd
    figures = {}

    # Edges at the buffer outputs and the divider outputs
    rises, falls = {}, {}
    for node in OUTPUTS:
        t, v = window(scale, columns[f"v({node})"], start)
        rises[node] = measure.edges(t, v, vdd / 2, "rise", minimum=MEASURE_CYCLES - 1)
        falls[node] = measure.edges(t, v, vdd / 2, "fall", minimum=MEASURE_CYCLES - 1)
        figures[f"duty_{node}_pct"] = measure.duty_cycle(rises[node], falls[node])
        figures[f"rise_{node}_ps"] = 1e12 * transition(t, v, 0.2 * vdd, 0.8 * vdd, "rise")
        figures[f"fall_{node}_ps"] = 1e12 * transition(t, v, 0.2 * vdd, 0.8 * vdd, "fall")
    output_period = measure.period(rises["clk_i"])[0]
    if abs(output_period * FREQUENCY / 2 - 1) > 0.01:
        raise ValueError(f"clk_i period {output_period * 1e12:.1f} ps is not twice the input period")
    figures["output_period_ps"] = 1e12 * output_period
    figures["iq_error_deg"] = measure.quadrature_error(rises["clk_i"], rises["clk_q"], output_period)
    figures["iq_error_inverted_deg"] = measure.quadrature_error(rises["clk_ib"], rises["clk_qb"], output_period)

    # Differential crossings of the CML outputs
    t, i_difference = window(scale, columns["v(i_p)"] - columns["v(i_n)"], start)
    _, q_difference = window(scale, columns["v(q_p)"] - columns["v(q_n)"], start)
    i_rises = measure.edges(t, i_difference, 0.0, "rise", minimum=MEASURE_CYCLES - 1)
    q_rises = measure.edges(t, q_difference, 0.0, "rise", minimum=MEASURE_CYCLES - 1)
    figures["cml_iq_error_deg"] = measure.quadrature_error(i_rises, q_rises, output_period)
    figures["cml_duty_i_pct"] = measure.duty_cycle(i_rises, measure.edges(t, i_difference, 0.0, "fall"))
    figures["cml_swing_i_v"] = float(np.max(i_difference) - np.min(i_difference)) / 2

    # Supply currents, as the power that a 1 V supply would deliver
    for supply in SUPPLIES:
        figures[f"current_{supply}_ma"] = 1e3 * measure.power(scale, columns[f"i(vdd_{supply})"], 1.0, start, stop)
    figures["duty_worst_pct"] = 50 + measure.worst_abs([figures[f"duty_{node}_pct"] - 50 for node in OUTPUTS])
    return figures


def divides(setup, frequency):
    """True when I and Q both run at half the input frequency, in quadrature, over every measured cycle."""
    name = f"divider_sweep_{frequency / 1e9:.2f}"
    scale, columns, stop = simulate(setup, name, frequency, SWEEP_AMPLITUDE, SWEEP_SETTLE_SECONDS, MEASURE_CYCLES, 50)
    start = stop - MEASURE_CYCLES * 2 / frequency
    expected = 2 / frequency
    t, i_difference = window(scale, columns["v(i_p)"] - columns["v(i_n)"], start)
    _, q_difference = window(scale, columns["v(q_p)"] - columns["v(q_n)"], start)
    try:
        i_rises = measure.edges(t, i_difference, 0.0, "rise", minimum=MEASURE_CYCLES - 1)
        q_rises = measure.edges(t, q_difference, 0.0, "rise", minimum=MEASURE_CYCLES - 1)
    except ValueError:
        return False
    cycles = np.concatenate([np.diff(i_rises), np.diff(q_rises)])
    if np.any(np.abs(cycles / expected - 1) > 0.02):
        return False
    try:
        error = measure.quadrature_error(i_rises, q_rises, expected)
    except ValueError:
        return False
    return abs(error) < 20


def working_range(working):
    """The unbroken run of working sweep points around the nominal input, in GHz."""
    frequencies = sorted(working)
    centre = frequencies.index(FREQUENCY)
    if not working[FREQUENCY]:
        return float("nan"), float("nan")
    low = high = centre
    while low > 0 and working[frequencies[low - 1]]:
        low -= 1
    while high < len(frequencies) - 1 and working[frequencies[high + 1]]:
        high += 1
    return frequencies[low] / 1e9, frequencies[high] / 1e9


def run_corner(corner, folder):
    setup = spice.Setup(corner, folder=Path(folder) / corner)
    began = time.monotonic()
    figures = block_figures(setup)
    working = {frequency: divides(setup, frequency) for frequency in sorted(set(SWEEP + list(REQUIRED)))}
    figures["lowest_working_ghz"], figures["highest_working_ghz"] = working_range(working)
    figures["seconds"] = time.monotonic() - began

    print(f"corner {corner} ({setup.vdd} V, {setup.temp} C)")
    for name, value in figures.items():
        print(f"  {name} = {value:.4g}")
    failed = [f"{frequency / 1e9:.2f}" for frequency, good in working.items() if not good]
    print(f"  sweep at {SWEEP_AMPLITUDE} V: fails at {', '.join(failed) or 'no point'} GHz"
          f" (swept {min(working) / 1e9:.1f} to {max(working) / 1e9:.1f} GHz)")
    missing = [frequency for frequency in REQUIRED if not working[frequency]]
    if missing:
        print(f"  divider fails inside 2.2 to 2.6 GHz at {corner}")
    return not missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="corner to run; repeat for more (default: typical, slow and fast)")
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "divider_block"), help="run folder")
    arguments = parser.parse_args()
    good = True
    for corner in arguments.corner or ["typical", "slow", "fast"]:
        good &= run_corner(corner, arguments.folder)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
