"""I/Q error, duty cycle and free-running rate of the divider bench, from synthetic clocks."""

import numpy as np
import pytest

from mazik import divider

PERIOD = divider.OUTPUT_PERIOD
VDD = 1.8


def clock(delay, duty, cycles=8, edge=40e-12, step=1e-12):
    """A trapezoid clock of the output period whose rising edges cross VDD/2 at delay + k * PERIOD."""
    points = []
    for k in range(-1, cycles + 1):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    times, levels = zip(*points)
    scale = np.arange(0, cycles * PERIOD, step)
    return scale, np.interp(scale, times, levels)


def edges(delay, duty):
    scale, signal = clock(delay, duty)
    return divider.clock_edges(scale, signal, VDD / 2, 0.0, 5)


def test_quadrature_is_zero_for_ideal_phases():
    rise, fall, worst = divider.quadrature(edges(100e-12, 0.5), edges(100e-12 + PERIOD / 4, 0.5), PERIOD)
    assert rise == pytest.approx(0, abs=1e-3)
    assert fall == pytest.approx(0, abs=1e-3)
    assert worst == pytest.approx(0, abs=1e-3)


def test_quadrature_sign_and_size_of_a_late_q():
    # 10 ps late on an 833 ps period is 4.32 degrees
    late = 10e-12
    rise, fall, _ = divider.quadrature(edges(100e-12, 0.5), edges(100e-12 + PERIOD / 4 + late, 0.5), PERIOD)
    assert rise == pytest.approx(360 * late / PERIOD, rel=1e-3)
    assert fall == pytest.approx(360 * late / PERIOD, rel=1e-3)


def test_quadrature_early_q_is_negative():
    rise, _, _ = divider.quadrature(edges(100e-12, 0.5), edges(100e-12 + PERIOD / 4 - 5e-12, 0.5), PERIOD)
    assert rise == pytest.approx(-360 * 5e-12 / PERIOD, rel=1e-3)


@pytest.mark.parametrize("q_duty, expected_rise, expected_fall", [(0.52, 0.0, 7.2), (0.49, 0.0, -3.6)])
def test_quadrature_falling_edges_carry_the_duty_difference(q_duty, expected_rise, expected_fall):
    rise, fall, worst = divider.quadrature(edges(100e-12, 0.5), edges(100e-12 + PERIOD / 4, q_duty), PERIOD)
    assert rise == pytest.approx(expected_rise, abs=1e-3)
    assert fall == pytest.approx(expected_fall, rel=1e-3)
    assert worst == pytest.approx(expected_fall, rel=1e-3)


def test_quadrature_worst_keeps_sign_in_either_order():
    i_edges = edges(100e-12, 0.5)
    # rise +3.6, fall -3.6 - 1.8: the fall is worse
    late_rise = edges(100e-12 + PERIOD / 4 + PERIOD / 100, 0.485)
    rise, fall, worst = divider.quadrature(i_edges, late_rise, PERIOD)
    assert rise == pytest.approx(3.6, rel=1e-3)
    assert fall == pytest.approx(-1.8, rel=1e-3)
    assert worst == pytest.approx(3.6, rel=1e-3)
    early_rise = edges(100e-12 + PERIOD / 4 - PERIOD / 100, 0.535)
    rise, fall, worst = divider.quadrature(i_edges, early_rise, PERIOD)
    assert rise == pytest.approx(-3.6, rel=1e-3)
    assert fall == pytest.approx(9.0, rel=1e-3)
    assert worst == pytest.approx(9.0, rel=1e-3)


def test_quadrature_refuses_q_half_a_period_away():
    with pytest.raises(ValueError):
        divider.quadrature(edges(100e-12, 0.5), edges(100e-12 + 3 * PERIOD / 4, 0.5), PERIOD)


@pytest.mark.parametrize("duties, expected", [
    ((0.5, 0.48, 0.515, 0.5), 48.0),
    ((0.5, 0.515, 0.48, 0.5), 48.0),
    ((0.525, 0.49, 0.5, 0.5), 52.5),
    ((0.49, 0.525, 0.5, 0.5), 52.5),
])
def test_worst_duty_keeps_the_farthest_in_either_order(duties, expected):
    found = {name: edges(100e-12 + k * PERIOD / 4, duty) for k, (name, duty) in enumerate(zip(divider.OUTPUTS, duties))}
    assert divider.worst_duty(found) == pytest.approx(expected, abs=1e-3)


def test_worst_duty_refuses_no_outputs():
    with pytest.raises(ValueError):
        divider.worst_duty({})


def test_clock_edges_refuse_an_undivided_clock():
    scale, signal = clock(100e-12, 0.5, cycles=16)
    fast = np.interp(2 * scale, scale, signal)
    with pytest.raises(ValueError):
        divider.clock_edges(scale[: len(scale) // 2], fast[: len(scale) // 2], VDD / 2, 0.0, 5)


def test_clock_edges_refuse_a_missing_edge():
    scale, signal = clock(100e-12, 0.5)
    signal[(scale > 2.2 * PERIOD) & (scale < 3.4 * PERIOD)] = 0.0
    with pytest.raises(ValueError):
        divider.clock_edges(scale, signal, VDD / 2, 0.0, 5)


def test_clock_edges_refuse_garbled_samples():
    scale, signal = clock(100e-12, 0.5)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(ValueError):
        divider.clock_edges(scale, signal, VDD / 2, 0.0, 5)


def test_clock_edges_refuse_too_short_a_record():
    scale, signal = clock(100e-12, 0.5, cycles=3)
    with pytest.raises(ValueError):
        divider.clock_edges(scale, signal, VDD / 2, 0.0, 5)


# Free-running rate

def ring(frequency, amplitude, decay=0.0, stop=30e-9, step=4e-12):
    scale = np.arange(0, stop, step)
    return scale, amplitude * np.exp(-decay * scale) * np.sin(2 * np.pi * frequency * scale)


def test_toggle_rate_of_a_steady_small_ring():
    scale, signal = ring(3.5e9, 0.03)
    assert divider.toggle_rate(scale, signal, 15e-9, 0.005, 3) == pytest.approx(3.5e9, rel=1e-3)


def test_toggle_rate_of_a_slower_ring_is_not_doubled():
    scale, signal = ring(1.75e9, 0.03)
    assert divider.toggle_rate(scale, signal, 15e-9, 0.005, 3) == pytest.approx(1.75e9, rel=1e-3)


def test_toggle_rate_is_zero_for_a_dying_ring():
    # 5 ns time constant: the last third of the window is a third of the first
    scale, signal = ring(3.5e9, 0.2, decay=1 / 5e-9)
    assert divider.toggle_rate(scale, signal, 15e-9, 0.005, 3) == 0.0


def test_toggle_rate_is_zero_for_a_still_divider():
    scale = np.arange(0, 30e-9, 4e-12)
    assert divider.toggle_rate(scale, np.full(len(scale), 1e-4), 15e-9, 0.005, 3) == 0.0


def test_toggle_rate_is_zero_under_the_swing():
    scale, signal = ring(3.5e9, 0.004)
    assert divider.toggle_rate(scale, signal, 15e-9, 0.005, 3) == 0.0


def test_toggle_rate_refuses_garbled_input():
    scale, signal = ring(3.5e9, 0.03)
    signal[-10] = np.inf
    with pytest.raises(ValueError):
        divider.toggle_rate(scale, signal, 15e-9, 0.005, 3)
    with pytest.raises(ValueError):
        divider.toggle_rate(scale, signal[:-1], 15e-9, 0.005, 3)
    with pytest.raises(ValueError):
        divider.toggle_rate(scale, np.zeros(len(scale)), 40e-9, 0.005, 3)


# Free-running run without mismatch

class Header:
    def __init__(self, folder, text, seed):
        self.folder = folder
        self.header = folder / "header.spice"
        self.header.write_text(text)
        self.seed = seed


def test_nominal_header_switches_the_sample_mismatch_off(tmp_path):
    setup = Header(tmp_path, ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n", "3")
    text = divider.nominal_header(setup).read_text()
    assert ".param MC_MM_SWITCH=0\n" in text
    assert ".option seed=3" in text
    assert setup.header.read_text().startswith(".param MC_MM_SWITCH=1")


def test_nominal_header_refuses_a_sample_header_without_the_switch(tmp_path):
    with pytest.raises(divider.BenchError):
        divider.nominal_header(Header(tmp_path, ".option seed=3\n", "3"))


def test_nominal_header_keeps_a_hand_run_header(tmp_path):
    text = ".param MC_MM_SWITCH=0\n.temp 27\n"
    assert divider.nominal_header(Header(tmp_path, text, "")).read_text() == text


def test_saved_names_take_supply_currents_as_branches():
    assert divider.saved(["v(clk_i)", "i(vdd_divider)"]) == "v(clk_i) vdd_divider#branch"
