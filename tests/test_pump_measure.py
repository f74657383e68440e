import math
import re

import numpy as np
import pytest

from mazik import pump

REFERENCE_HZ = 100e6
GAIN = -100e6


def ripple(amplitudes, phases=None, cycles=6, points_per_cycle=400, drift=0.0):
    time = np.arange(cycles * points_per_cycle + 1) / (points_per_cycle * REFERENCE_HZ)
    phases = phases or [0.0] * len(amplitudes)
    values = 0.95 + drift * time
    for n, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        values = values + amplitude * np.cos(2 * np.pi * n * REFERENCE_HZ * time + phase)
    return time, values


# Harmonics of vctrl

def test_harmonics_recover_amplitude_and_phase():
    time, values = ripple([1e-3, 3e-4], phases=[0.4, -1.0])
    found = pump.harmonics(time, values, REFERENCE_HZ, 3)
    assert abs(found[0]) == pytest.approx(1e-3, rel=1e-3)
    assert abs(found[1]) == pytest.approx(3e-4, rel=1e-3)
    assert abs(found[2]) < 1e-7
    assert np.angle(found[0]) == pytest.approx(0.4, abs=1e-3)
    assert np.angle(found[1]) == pytest.approx(-1.0, abs=1e-3)


def test_harmonics_remove_a_drift():
    time, values = ripple([2e-4], drift=5e3)
    assert abs(pump.harmonics(time, values, REFERENCE_HZ, 1, detrend=True)[0] - 2e-4) < 2e-7
    # Without the drift removed, the ramp's own component (1.6e-5 V here) spoils the first harmonic
    assert abs(pump.harmonics(time, values, REFERENCE_HZ, 1)[0] - 2e-4) > 1e-5


def test_harmonics_use_the_last_cycles():
    time, values = ripple([1e-3], cycles=8)
    values = np.where(time < 4 / REFERENCE_HZ, values + 5e-3 * np.sin(2 * np.pi * REFERENCE_HZ * time), values)
    assert abs(pump.harmonics(time, values, REFERENCE_HZ, 1, cycles=3)[0]) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed", "mismatched"])
def test_harmonics_refuse_garbled_records(damage):
    time, values = ripple([1e-3])
    if damage == "nan":
        values[10] = np.nan
    elif damage == "short":
        time, values = time[:10], values[:10]
    elif damage == "reversed":
        time = time[::-1]
    else:
        values = values[:-1]
    with pytest.raises(ValueError):
        pump.harmonics(time, values, REFERENCE_HZ, 3)


def test_harmonics_refuse_a_record_shorter_than_a_period():
    time, values = ripple([1e-3], cycles=1)
    with pytest.raises(ValueError, match="shorter"):
        pump.harmonics(time[: len(time) // 2], values[: len(time) // 2], REFERENCE_HZ, 1)


# Spur by narrowband FM

def test_spur_of_a_first_harmonic():
    amplitude = 1e-3
    expected = 20 * math.log10(abs(GAIN) * amplitude / (2 * REFERENCE_HZ))
    assert pump.spur_dbc(GAIN, [amplitude], REFERENCE_HZ) == pytest.approx(expected, abs=0.01)


def test_spur_follows_amplitude_and_gain():
    base = pump.spur_dbc(GAIN, [1e-3], REFERENCE_HZ)
    assert pump.spur_dbc(GAIN, [2e-3], REFERENCE_HZ) - base == pytest.approx(6.02, abs=0.01)
    assert pump.spur_dbc(2 * GAIN, [1e-3], REFERENCE_HZ) - base == pytest.approx(6.02, abs=0.01)
    assert pump.spur_dbc(-GAIN, [1e-3], REFERENCE_HZ) == pytest.approx(base, abs=1e-6)


def test_spur_of_a_second_harmonic_is_halved_by_its_order():
    # Ripple at 2 f_ref gives sidebands at 2 f_ref of Kvco A2 / (2 x 2 f_ref)
    expected = 20 * math.log10(abs(GAIN) * 1e-3 / (2 * 2 * REFERENCE_HZ))
    assert pump.spur_dbc(GAIN, [0.0, 1e-3], REFERENCE_HZ) == pytest.approx(expected, abs=0.01)


def test_spur_takes_the_largest_line_in_either_order():
    first = pump.spur_dbc(GAIN, [1e-3, 1e-4], REFERENCE_HZ)
    second = pump.spur_dbc(GAIN, [1e-4, 1e-3], REFERENCE_HZ)
    assert first == pytest.approx(20 * math.log10(abs(GAIN) * 1e-3 / (2 * REFERENCE_HZ)), abs=0.1)
    assert second == pytest.approx(20 * math.log10(abs(GAIN) * 1e-3 / (4 * REFERENCE_HZ)), abs=0.1)


def jacobi_anger_line(k, betas, phases):
    """Line k of exp(j sum_n beta_n sin(n x + phase_n)) over its carrier, from the Jacobi-Anger expansion.

    exp(j beta sin(y)) = sum_m J_m(beta) exp(j m y), so with two harmonics the line at k collects
    J_m1(beta_1) J_m2(beta_2) exp(j (m1 phase_1 + m2 phase_2)) over every m1 + 2 m2 = k.
    """
    from scipy.special import jv

    def line(order):
        return sum(jv(order - 2 * m, betas[0]) * jv(m, betas[1]) * np.exp(1j * ((order - 2 * m) * phases[0] + m * phases[1]))
                   for m in range(-20, 21))

    return abs(line(k)) / abs(line(0))


@pytest.mark.parametrize("second_phase", [0.0, np.pi])
def test_spur_adds_harmonics_with_their_phases(second_phase):
    # Ripple of 0.5 V at f_ref and 2 f_ref with Kvco = -100 MHz/V gives beta = Kvco A_n / (n f_ref) of
    # -0.5 and -0.25 rad, where the products of the two harmonics are an eighth of the lines, so the
    # lines at +-f_ref depend on the harmonics' relative phase
    betas = [GAIN * 0.5 / REFERENCE_HZ, GAIN * 0.5 / (2 * REFERENCE_HZ)]
    offsets, ratios = pump.sidebands(GAIN, [0.5, 0.5 * np.exp(1j * second_phase)], REFERENCE_HZ)
    for k in (-2, -1, 1, 2, 3):
        expected = jacobi_anger_line(k, betas, [0.0, second_phase])
        assert ratios[list(offsets).index(k)] == pytest.approx(expected, rel=1e-9)


def test_spur_of_two_harmonics_by_hand():
    # To the first order in the second harmonic, the lines at -f_ref are
    # (J1(0.5) J0(0.25) -+ J1(0.5) J1(0.25)) / (J0(0.5) J0(0.25)), with J0(0.5) = 0.938470,
    # J1(0.5) = 0.242268, J0(0.25) = 0.984436 and J1(0.25) = 0.124026: 0.208449 / 0.923864 = 0.2256
    # with the harmonics in phase and 0.268545 / 0.923864 = 0.2907 in opposition. The terms of the next
    # order move both by under 0.001.
    offsets, aligned = pump.sidebands(GAIN, [0.5, 0.5], REFERENCE_HZ)
    _, opposed = pump.sidebands(GAIN, [0.5, -0.5], REFERENCE_HZ)
    line = list(offsets).index(-1)
    assert aligned[line] == pytest.approx(0.2256, abs=0.001)
    assert opposed[line] == pytest.approx(0.2907, abs=0.001)


@pytest.mark.parametrize("gain, amplitudes", [(0.0, [1e-3]), (GAIN, []), (GAIN, [np.nan]), (float("nan"), [1e-3])])
def test_spur_refuses_bad_inputs(gain, amplitudes):
    with pytest.raises(ValueError):
        pump.spur_dbc(gain, amplitudes, REFERENCE_HZ)


# Locked edge offset

def test_edge_offsets_sign_in_both_orders():
    references = 1e-8 * np.arange(1, 6)
    assert pump.edge_offsets(references, references + 12e-12) == pytest.approx(-12e-12 * np.ones(5), abs=1e-15)
    assert pump.edge_offsets(references, references - 30e-12) == pytest.approx(30e-12 * np.ones(5), abs=1e-15)


def test_edge_offsets_pair_each_reference_edge():
    references = 1e-8 * np.arange(1, 5)
    feedbacks = np.concatenate(([0.2e-8], references + np.array([1e-12, -2e-12, 3e-12, -4e-12])))
    assert pump.edge_offsets(references, feedbacks) == pytest.approx(np.array([-1, 2, -3, 4]) * 1e-12, abs=1e-16)


def test_edge_offsets_refuse_a_missing_feedback_edge():
    references = 1e-8 * np.arange(1, 5)
    with pytest.raises(ValueError, match="half a period"):
        pump.edge_offsets(references, references[:2])
    with pytest.raises(ValueError):
        pump.edge_offsets(references, [])


def write_loop(path, time, columns, drop_last=0):
    lines = ["time v(ref_clk) v(fb_clk) v(vctrl) v(xfilter.zero) v(advance)"]
    for k, instant in enumerate(time[: len(time) - drop_last]):
        lines.append(" ".join(f"{x:.12e}" for x in [instant] + [column[k] for column in columns]))
    path.write_text("\n".join(lines) + "\n")


def loop_record(skew):
    time = np.arange(0, 40e-9, 2e-12)
    clock = lambda shift: 0.9 * (1 + np.tanh(35 * np.sin(2 * np.pi * REFERENCE_HZ * (time - 2.5e-9 - shift))))
    return time, [clock(0.0), clock(-skew), 0.95 + 0 * time, 0.95 + 0 * time, 0 * time]


@pytest.mark.parametrize("skew", [7e-12, -15e-12])
def test_read_loop_recovers_the_offset(tmp_path, skew):
    time, columns = loop_record(skew)
    write_loop(tmp_path / "loop.data", time, columns)
    offsets, _, _ = pump.read_loop(tmp_path / "loop.data", 1.8, 32.5e-9)
    assert np.mean(offsets) == pytest.approx(skew, abs=0.05e-12)


def test_read_loop_refuses_missing_or_short_files(tmp_path):
    with pytest.raises(ValueError):
        pump.read_loop(tmp_path / "absent.data", 1.8, 32.5e-9)
    time, columns = loop_record(5e-12)
    write_loop(tmp_path / "loop.data", time, columns, drop_last=len(time) // 2)
    with pytest.raises(pump.BenchError, match="stopped"):
        pump.read_loop(tmp_path / "loop.data", 1.8, 32.5e-9)
    (tmp_path / "loop.data").write_text("time v(ref_clk)\n0 0.1\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        pump.read_loop(tmp_path / "loop.data", 1.8, 32.5e-9)


# Charge against phase error

def test_line_fit_recovers_slope_offset_and_deviation():
    errors = np.arange(-50, 51, 5) * 1e-12
    charges = 110e-6 * errors - 0.4e-15
    charges[12] += 0.3e-15
    slope, offset, deviation = pump.line_fit(errors, charges)
    assert slope == pytest.approx(110e-6, rel=0.01)
    assert offset == pytest.approx(-0.4e-15, abs=0.03e-15)
    assert deviation == pytest.approx(0.3e-15, abs=0.03e-15)
    assert pump.line_fit(errors[::-1], charges[::-1])[0] == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("errors, charges", [([0.0], [1e-15]), ([0.0, 1e-12], [1e-15]), ([0.0, 0.0], [1e-15, 2e-15]),
                                             ([0.0, 1e-12], [1e-15, np.nan])])
def test_line_fit_refuses_bad_inputs(errors, charges):
    with pytest.raises(ValueError):
        pump.line_fit(errors, charges)


def test_zero_crossing_in_both_directions():
    assert pump.zero_crossing(20e-12, -1.1e-15, 1.1e-15)[0] == pytest.approx(10e-12)
    assert pump.zero_crossing(20e-12, 0.55e-15, 2.75e-15)[0] == pytest.approx(-5e-12)
    assert pump.zero_crossing(20e-12, -1.1e-15, 1.1e-15)[1] == pytest.approx(110e-6)


def test_zero_crossing_refuses_a_falling_charge():
    with pytest.raises(pump.BenchError):
        pump.zero_crossing(20e-12, 1e-15, -1e-15)


def test_read_charges_takes_every_measure():
    log = "charge0 = -1.5e-15\ncharge1 = 2.0e-15\n"
    assert pump.read_charges(log, 2) == pytest.approx([-1.5e-15, 2.0e-15])


def test_read_charges_refuses_missing_or_failed_measures():
    with pytest.raises(pump.BenchError, match="charge1"):
        pump.read_charges("charge0 = -1.5e-15\n", 2)
    # ngspice prints a failed measure's line and may still print an old or zero value under its name
    failed = " meas tran charge1 integ i(vhold) from=1.5e-08 to=2.5e-08 failed!\ncharge0 = -1.5e-15\ncharge1 = 0\n"
    with pytest.raises(pump.BenchError, match="failed"):
        pump.read_charges(failed, 2)


# Locked offset with vctrl held

def locked_log(charges, references, feedbacks):
    lines = []
    for k, (charge, reference, feedback) in enumerate(zip(charges, references, feedbacks)):
        lines += [f"charge{k} = {charge:.6e}", f"ref_edge{k} = {reference:.10e}", f"fb_edge{k} = {feedback:.10e}"]
    return "\n".join(lines) + "\n"


def test_read_locked_takes_the_offset_at_zero_charge():
    # Zero charge halfway through the 20 ps step; the flip-flops see 3.0 ps at zero error and 23.2 ps at
    # the step, so 3.0 + (23.2 - 3.0) / 2 = 13.1 ps where the charge is zero
    log = locked_log([-1.1e-15, 1.1e-15], [2.61e-9, 12.61e-9], [2.607e-9, 12.5868e-9])
    locked = pump.read_locked(log, 20e-12)
    assert locked.error == pytest.approx(10e-12)
    assert locked.slope == pytest.approx(110e-6)
    assert locked.charge_at_zero == pytest.approx(-1.1e-15)
    assert locked.flip_flop_offsets == pytest.approx((3.0e-12, 23.2e-12), abs=1e-16)
    assert locked.offset == pytest.approx(13.1e-12, abs=1e-16)


def test_read_locked_extrapolates_below_zero_error():
    # Zero charge at -5 ps, a quarter step below zero: 1.0 - 20 / 4 = -4.0 ps at the flip-flops
    log = locked_log([0.55e-15, 2.75e-15], [2.61e-9, 12.61e-9], [2.609e-9, 12.589e-9])
    locked = pump.read_locked(log, 20e-12)
    assert locked.error == pytest.approx(-5e-12)
    assert locked.offset == pytest.approx(-4.0e-12, abs=1e-16)


def test_read_locked_refuses_missing_or_failed_measures():
    log = locked_log([-1.1e-15, 1.1e-15], [2.61e-9, 12.61e-9], [2.607e-9, 12.5868e-9])
    with pytest.raises(pump.BenchError, match="fb_edge1"):
        pump.read_locked(log.replace("fb_edge1", "other"), 20e-12)
    with pytest.raises(pump.BenchError, match="failed"):
        pump.read_locked(" meas tran ref_edge0 when v(ref_clk)=0.9 rise=1 td=0 failed!\n" + log, 20e-12)
    with pytest.raises(pump.BenchError, match="does not rise"):
        pump.read_locked(locked_log([1.1e-15, -1.1e-15], [2.61e-9, 12.61e-9], [2.607e-9, 12.5868e-9]), 20e-12)


class FakeSetup:
    vdd = 1.8

    def includes(self, *files):
        return "* includes"


def tanh_clock_value(line, time):
    """Evaluate a tanh_clock line's expression in Python at one time."""
    expression = line.split(" v = ", 1)[1].replace("tanh", "np.tanh").replace("sin", "np.sin").replace("pi", "np.pi")
    expression = re.sub(r"\(time > ([-+.\de]+) \? ([-+.\de]+) : 0\)", r"(\2 if time > \1 else 0)", expression)
    return eval(expression, {"np": np, "time": time})


def test_locked_deck_moves_the_feedback_edge_by_the_step():
    body, control = pump.locked_deck(FakeSetup(), 0.95, step=20e-12)
    reference = next(line for line in body.split("\n") if line.startswith("bref "))
    feedback = next(line for line in body.split("\n") if line.startswith("bfb "))
    # Both low at the operating point, rising edges through vdd/2 at 2.5 ns together and at 12.5 ns
    # with the feedback 20 ps ahead
    for line in (reference, feedback):
        assert tanh_clock_value(line, 0.0) < 1e-6
    assert tanh_clock_value(reference, 2.5e-9) == pytest.approx(0.9)
    assert tanh_clock_value(feedback, 2.5e-9) == pytest.approx(0.9)
    assert tanh_clock_value(reference, 12.5e-9) == pytest.approx(0.9)
    assert tanh_clock_value(feedback, 12.48e-9) == pytest.approx(0.9)
    # The step falls where the feedback clock is flat at vdd
    assert tanh_clock_value(feedback, 5e-9 - 1e-15) == pytest.approx(1.8, abs=1e-9)
    assert tanh_clock_value(feedback, 5e-9 + 1e-15) == pytest.approx(1.8, abs=1e-9)
    # One reference period of charge about each reference edge
    windows = re.findall(r"charge(\d) integ i\(vhold\) from=(\S+) to=(\S+)", control)
    assert [float(edge) for _, start, stop in windows for edge in (start, stop)] == pytest.approx([0.0, 10e-9, 10e-9, 20e-9])


def test_count_frequency_between_crossings():
    edges = 0.2e-9 + np.arange(20) / 2.4e9
    assert pump.count_frequency(edges, (8, 16)) == pytest.approx(2.4e9)
    with pytest.raises(pump.BenchError):
        pump.count_frequency(edges[:15], (8, 16))


class FakeSearch:
    """Trial frequencies from a band table: 25 MHz a code down from 2.6 GHz at code 0."""

    park = 0.95

    def __init__(self, start=2.6e9):
        self.start, self.trials = start, []

    def trial(self, code, vctrl, crossings, stop, threshold=None):
        self.trials.append((code, threshold is not None))
        return self.start - 25e6 * code


@pytest.mark.parametrize("start, code", [(2.6e9, 8), (2.5875e9, 7), (2.3e9, 0), (2.8e9, 15)])
def test_band_search_keeps_bits_msb_first(start, code):
    search = FakeSearch(start)
    found, frequency, trials = pump.band_search(search, 2.3875e9, (8, 16), 7.7e-9)
    assert found == code
    assert frequency == pytest.approx(start - 25e6 * code)
    # Four trials with the threshold, and code 0 once more without it when it is found
    assert [trial for trial, _ in search.trials][:4][0] == 8
    assert sum(judged for _, judged in search.trials) == 4
    assert len(search.trials) == (5 if code == 0 else 4)


# Offset at the PFD's pins

def pwl_points(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line.replace("\n+", " "))[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pin_deck_places_each_reference_edge_after_its_feedback_edge():
    feedbacks = np.array([4.7e-9, 14.7e-9, 24.7e-9])
    body, control = pump.pin_deck(FakeSetup(), 0.93, 190e-12, feedbacks, [-10e-12, -10e-12, 10e-12])
    reference = body[body.index("vref "):].split("\nrref")[0].split("\n\n")[0]
    times, levels = pwl_points(reference)
    # Each linear edge from 0 to vdd takes 190 ps and crosses vdd/2 at the feedback edge minus the offset
    rises = [k for k in range(1, len(levels)) if levels[k] > levels[k - 1]]
    assert len(rises) == 3
    for k, edge in zip(rises, feedbacks - np.array([-10e-12, -10e-12, 10e-12])):
        assert times[k] - times[k - 1] == pytest.approx(190e-12)
        assert (times[k] + times[k - 1]) / 2 == pytest.approx(edge)
    # fb is the divide-by-three's output, with no source of its own, and phase_wide carries one inv_1
    assert "xdiv3 div8 fb vdd 0 mazik_tspc_div3" in body
    assert "div8 sky130_fd_sc_hd__clkbuf_4" in body
    assert "rfb " not in body
    assert "wide_logic sky130_fd_sc_hd__inv_1" in body
    windows = re.findall(r"charge(\d) integ i\(vhold\) from=(\S+) to=(\S+)", control)
    assert len(windows) == 3
    assert float(windows[1][1]) == pytest.approx(14.71e-9 - 2.5e-9)


def pins_log(charges, references, feedbacks, flip_flops=((2.0e-9, 2.0e-9), (12.0e-9, 12.0e-9), (22.0e-9, 22.0e-9))):
    lines = []
    for k, (charge, reference, feedback, (ref_edge, fb_edge)) in enumerate(zip(charges, references, feedbacks, flip_flops)):
        lines += [f"charge{k} = {charge:.6e}", f"ref_pin{k} = {reference:.10e}", f"fb_pin{k} = {feedback:.10e}",
                  f"ref_rise{k} = 1.14e-10", f"fb_rise{k} = 9.5e-11", f"ref_edge{k} = {ref_edge:.10e}",
                  f"fb_edge{k} = {fb_edge:.10e}"]
    return "\n".join(lines) + "\n"


def test_read_pins_takes_the_offset_at_zero_charge():
    # fb leads by 12 ps in the first measured cycle and lags by 8 ps in the second. The charge falls
    # from 0.5 to -1.5 fC, so it is zero a quarter of the way, at an offset of -7 ps.
    log = pins_log([9e-15, 0.5e-15, -1.5e-15], [0.0, 10.012e-9, 20.0e-9], [0.0, 10.0e-9, 20.008e-9],
                   flip_flops=((2.0e-9, 2.0e-9), (12.1e-9, 12.09e-9), (22.1e-9, 22.11e-9)))
    found = pump.read_pins(log)
    assert found.offset == pytest.approx(-7e-12)
    assert found.reference_rise == pytest.approx(114e-12)
    assert found.feedback_rise == pytest.approx(95e-12)
    # The flip-flops see +10 ps and -10 ps, so +5 ps a quarter of the way
    assert found.flip_flop_offset == pytest.approx(5e-12)


def test_read_pins_refuses_missing_or_failed_measures():
    log = pins_log([9e-15, 0.5e-15, -1.5e-15], [0.0, 10.012e-9, 20.0e-9], [0.0, 10.0e-9, 20.008e-9])
    with pytest.raises(pump.BenchError, match="fb_rise2"):
        pump.read_pins(log.replace("fb_rise2", "other"))
    with pytest.raises(pump.BenchError, match="failed"):
        pump.read_pins(" meas tran ref_pin1 when v(ref_in)=0.855 rise=1 td=0 failed!\n" + log)
    with pytest.raises(pump.BenchError, match="does not rise"):
        pump.read_pins(pins_log([9e-15, -0.5e-15, 1.5e-15], [0.0, 10.012e-9, 20.0e-9], [0.0, 10.0e-9, 20.008e-9]))
