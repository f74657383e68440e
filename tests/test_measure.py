import numpy as np
import pytest

from mazik import measure

PERIOD = 1 / 2.4e9


def write_wrdata(path, time, columns, header=None):
    """Write columns the way ngspice wrdata does without wr_singlescale: time, value, time, value."""
    lines = [header] if header else []
    for k, instant in enumerate(time):
        lines.append("".join(f" {instant:.8e}  {column[k]:.8e} " for column in columns))
    path.write_text("\n".join(lines) + "\n")


def clock(frequency, duration, phase=0.0, samples_per_cycle=200, amplitude=0.9, offset=0.9):
    time = np.arange(0, duration, 1 / (frequency * samples_per_cycle))
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time - phase)


# read_wrdata

def test_read_wrdata_recovers_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "wave.txt", time, [2 * time * 1e9, -time * 1e9])
    scale, columns = measure.read_wrdata(tmp_path / "wave.txt", ["a", "b"])
    assert np.allclose(scale, time, rtol=1e-7, atol=0)
    assert columns["a"][-1] == pytest.approx(2.0)
    assert columns["b"][-1] == pytest.approx(-1.0)


def test_read_wrdata_skips_vector_names(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "wave.txt", time, [time * 1e9], header=" time  v(out)")
    scale, columns = measure.read_wrdata(tmp_path / "wave.txt", ["out"])
    assert len(scale) == 5
    assert columns["out"][2] == pytest.approx(0.5)


def test_read_wrdata_single_scale(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 1 2\n 1 3 4\n 2 5 6\n")
    scale, columns = measure.read_wrdata(tmp_path / "wave.txt", ["a", "b"], single_scale=True)
    assert list(scale) == [0, 1, 2]
    assert list(columns["b"]) == [2, 4, 6]


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_rejects_empty_file(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    with pytest.raises(ValueError, match="data rows"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a"])


def test_read_wrdata_rejects_truncated_last_line(tmp_path):
    time = np.linspace(0, 1e-9, 6)
    write_wrdata(tmp_path / "wave.txt", time, [time, time])
    text = (tmp_path / "wave.txt").read_text().rstrip("\n")
    (tmp_path / "wave.txt").write_text(text[: text.rfind(" ", 0, len(text) - 2)] + "\n")
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a", "b"])


def test_read_wrdata_rejects_garbled_text(tmp_path):
    time = np.linspace(0, 1e-9, 6)
    write_wrdata(tmp_path / "wave.txt", time, [time])
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[3] = " 3.0e-10  nan?x"
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a"])


def test_read_wrdata_rejects_time_going_back(tmp_path):
    time = np.array([0, 1e-10, 2e-10, 1.5e-10, 3e-10])
    write_wrdata(tmp_path / "wave.txt", time, [time])
    with pytest.raises(ValueError, match="does not increase"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a"])


def test_read_wrdata_rejects_disagreeing_scales(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 1 0 1\n 1 2 1 2\n 2 3 2.5 3\n")
    with pytest.raises(ValueError, match="disagree"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a", "b"])


def test_read_wrdata_rejects_wrong_vector_count(tmp_path):
    time = np.linspace(0, 1e-9, 6)
    write_wrdata(tmp_path / "wave.txt", time, [time, time])
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(tmp_path / "wave.txt", ["a"])


# edges

def test_edges_of_a_sine_land_on_its_zero_crossings():
    time, signal = clock(2.4e9, 10 * PERIOD, phase=0.3)
    delay = 0.3 / (2 * np.pi * 2.4e9)
    rises = measure.edges(time, signal, 0.9, "rise")
    falls = measure.edges(time, signal, 0.9, "fall")
    assert len(rises) == 10
    assert np.allclose(rises, delay + np.arange(10) * PERIOD, atol=1e-4 * PERIOD)
    assert np.allclose(falls, delay + (np.arange(0, 10) + 0.5) * PERIOD, atol=1e-4 * PERIOD)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.edges(time, signal, 0.25, "rise") == pytest.approx([1.25])
    assert measure.edges(time, signal[::-1], 0.25, "fall") == pytest.approx([1.75])


def test_edges_reject_too_few_samples():
    with pytest.raises(ValueError, match="samples"):
        measure.edges([0.0], [1.0], 0.5)


def test_edges_reject_a_flat_signal():
    with pytest.raises(ValueError, match="at least 1"):
        measure.edges(np.arange(10.0), np.zeros(10), 0.5)


def test_edges_enforce_minimum():
    time, signal = clock(2.4e9, 3 * PERIOD)
    with pytest.raises(ValueError, match="at least 10"):
        measure.edges(time, signal, 0.9, "rise", minimum=10)


def test_edges_reject_unknown_direction():
    with pytest.raises(ValueError, match="direction"):
        measure.edges([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# period and frequency

def test_period_and_frequency_of_a_clock_from_file(tmp_path):
    time, signal = clock(2.4e9, 20 * PERIOD)
    write_wrdata(tmp_path / "vco.txt", time, [signal])
    scale, columns = measure.read_wrdata(tmp_path / "vco.txt", ["out"])
    rises = measure.edges(scale, columns["out"], 0.9, "rise")
    mean, spread = measure.period(rises)
    assert mean == pytest.approx(PERIOD, rel=1e-5)
    assert spread < 1e-4 * PERIOD
    assert measure.frequency(rises) == pytest.approx(2.4e9, rel=1e-5)


def test_period_spread_of_known_jitter():
    cycles = np.array([1.0, 1.2, 0.8, 1.0, 1.2, 0.8]) * 1e-9
    mean, spread = measure.period(np.concatenate(([0.0], np.cumsum(cycles))))
    assert mean == pytest.approx(1e-9)
    assert spread == pytest.approx(np.sqrt(0.08 / 3) * 1e-9)


def test_period_rejects_a_single_edge():
    with pytest.raises(ValueError, match="at least 2"):
        measure.period([1e-9])


# phase_error

def reference_edges(count=10):
    return np.arange(count) * 10e-9 + 5e-9


def test_phase_error_lagging_feedback_is_positive():
    reference = reference_edges()
    result = measure.phase_error(reference, reference + 30e-12, 10e-9)
    assert np.allclose(result.errors, 30e-12, rtol=0, atol=1e-15)
    assert not result.flags.any()


def test_phase_error_leading_feedback_is_negative():
    reference = reference_edges()
    result = measure.phase_error(reference, reference - 20e-12, 10e-9)
    assert np.allclose(result.errors, -20e-12, rtol=0, atol=1e-15)


def test_phase_error_missing_edge_counts_a_full_period():
    reference = reference_edges()
    feedback = np.delete(reference + 30e-12, 4)
    result = measure.phase_error(reference, feedback, 10e-9)
    assert result.errors[4] == pytest.approx(10e-9)
    assert list(np.nonzero(result.flags)[0]) == [4]
    assert np.allclose(np.delete(result.errors, 4), 30e-12, rtol=0, atol=1e-15)


def test_phase_error_extra_edge_counts_minus_a_full_period():
    reference = reference_edges()
    feedback = np.sort(np.append(reference + 30e-12, reference[6] + 3e-9))
    result = measure.phase_error(reference, feedback, 10e-9)
    assert result.errors[6] == pytest.approx(-10e-9)
    assert list(np.nonzero(result.flags)[0]) == [6]


def test_phase_error_pairs_each_feedback_edge_once():
    reference = np.array([0.0, 10e-9, 20e-9])
    feedback = np.array([0.1e-9, 20.2e-9])
    result = measure.phase_error(reference, feedback, 10e-9)
    assert result.errors == pytest.approx([0.1e-9, 10e-9, 0.2e-9])
    assert list(result.flags) == [False, True, False]


# worst_abs

@pytest.mark.parametrize("values, worst", [
    ([-5.0, 1.0, 2.0], -5.0), ([1.0, 2.0, -5.0], -5.0),
    ([5.0, -1.0, -2.0], 5.0), ([-1.0, -2.0, 5.0], 5.0),
])
def test_worst_abs_keeps_sign_in_either_order(values, worst):
    assert measure.worst_abs(values) == worst


def test_worst_abs_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst_abs([])
    with pytest.raises(ValueError):
        measure.worst_abs([1.0, float("nan")])


# power

def test_power_of_a_delivering_supply_is_positive():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -10e-3, -20e-3)
    assert measure.power(time, current, 1.8, 0, 4e-9) == pytest.approx(18e-3)
    assert measure.power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(36e-3)
    assert measure.power(time, -current, 1.8, 6e-9, 10e-9) == pytest.approx(-36e-3)


def test_power_averages_over_the_window_only():
    time = np.linspace(0, 1e-6, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 1e7 * time))
    assert measure.power(time, current, 1.8, 0, 1e-6) == pytest.approx(1.8e-3, rel=1e-4)
    assert measure.power(time, current, 1.8, 0, 0.5e-7) == pytest.approx(1.8e-3 * (1 + 2 / np.pi), rel=1e-3)


def test_power_rejects_a_window_outside_the_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.power(time, -np.ones(11), 1.8, 0, 2e-9)
    with pytest.raises(ValueError, match="after"):
        measure.power(time, -np.ones(11), 1.8, 0.5e-9, 0.2e-9)


# duty_cycle

def square(high_fraction, cycles=8, period=1e-9, samples=1000):
    time = np.arange(cycles * samples) * period / samples
    return time, np.where((time / period) % 1 < high_fraction, 1.8, 0.0)


def test_duty_cycle_of_a_known_square_wave():
    time, signal = square(0.4)
    rises = measure.edges(time, signal, 0.9, "rise")
    falls = measure.edges(time, signal, 0.9, "fall")
    assert measure.duty_cycle(rises, falls) == pytest.approx(40.0, abs=0.2)
    assert measure.duty_cycle(falls, rises) == pytest.approx(60.0, abs=0.2)


def test_duty_cycle_rejects_a_missing_fall():
    with pytest.raises(ValueError, match="falling"):
        measure.duty_cycle([0.0, 1e-9, 2e-9], [0.5e-9])


# quadrature_error

def test_quadrature_error_sign_and_size():
    period = 1 / 1.2e9
    i_edges = np.arange(20) * period
    late = measure.quadrature_error(i_edges, i_edges + period / 4 + 2 / 360 * period, period)
    early = measure.quadrature_error(i_edges, i_edges + period / 4 - 1 / 360 * period, period)
    assert late == pytest.approx(2.0, abs=1e-6)
    assert early == pytest.approx(-1.0, abs=1e-6)


def test_quadrature_error_from_waveforms():
    period = 1 / 1.2e9
    time, i_wave = clock(1.2e9, 12 * period)
    _, q_wave = clock(1.2e9, 12 * period, phase=np.radians(93.0))
    i_edges = measure.edges(time, i_wave, 0.9, "rise")
    q_edges = measure.edges(time, q_wave, 0.9, "rise")
    assert measure.quadrature_error(i_edges, q_edges, period) == pytest.approx(3.0, abs=0.01)


def test_quadrature_error_rejects_no_q_edges():
    with pytest.raises(ValueError):
        measure.quadrature_error([0.0, 1e-9], [], 1e-9)
