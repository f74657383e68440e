"""Loop bench data reading, settling, averages and the reference plan."""

import numpy as np
import pytest

from mazik import loop, spice

NAMES = ["ref_clk", "fb_clk", "fb", "vctrl", "filter", "supply"]


def write(path, table):
    header = "time " + " ".join(NAMES)
    np.savetxt(path, table, header=header, comments="")
    return path


def table(rows=5):
    time = np.arange(rows) * 1e-11
    return np.column_stack([time] + [time * 0 + k for k in range(len(NAMES))])


def test_read_keeps_columns_in_order(tmp_path):
    time, vectors = loop.read(write(tmp_path / "run.data", table()))
    assert len(time) == 5
    assert vectors["ref_clk"][0] == 0 and vectors["fb"][0] == 2 and vectors["supply"][0] == 5


def test_read_drops_repeated_time_point_keeping_the_last(tmp_path):
    data = table()
    data = np.insert(data, 2, data[2], axis=0)
    data[2, 4] = 9.0  # vctrl of the event iteration, superseded by the next row
    data[3, 0] += 1e-19
    time, vectors = loop.read(write(tmp_path / "run.data", data))
    assert len(time) == 5
    assert vectors["vctrl"][2] == 3.0


def test_read_rejects_backward_time(tmp_path):
    data = table()
    data[3, 0] = data[1, 0]
    with pytest.raises(spice.SimulationError):
        loop.read(write(tmp_path / "run.data", data))


def test_read_rejects_missing_column_and_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.read(write(tmp_path / "run.data", table()[:, :-1]))
    with pytest.raises(spice.SimulationError):
        loop.read(tmp_path / "absent.data")


def test_read_rejects_garbled_text(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time " + " ".join(NAMES) + "\n0 1 2 3 4 5 6\n1e-11 1 2 x 4 5 6\n")
    with pytest.raises(spice.SimulationError):
        loop.read(path)


def test_settle_time_after_last_large_error():
    edges = np.arange(10) * 10e-9
    errors = np.array([800, -300, 120, -60, 40, -20, 10, 5, -3, 1]) * 1e-12
    assert loop.settle_time(edges, errors, 0.0, 1e-6) == pytest.approx(40e-9)
    # a negative error of the same size counts the same
    assert loop.settle_time(edges, -errors, 0.0, 1e-6) == pytest.approx(40e-9)


def test_settle_time_none_when_last_error_is_large():
    edges = np.arange(5) * 10e-9
    errors = np.array([10, 10, 10, 10, 70]) * 1e-12
    assert loop.settle_time(edges, errors, 0.0, 1e-6) is None


def test_average_over_window():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time < 0.5e-6, 1.0, 3.0)
    assert loop.average(time, values, 0.6e-6, 1e-6) == pytest.approx(3.0)
    assert loop.average(time, values, 0.0, 1e-6) == pytest.approx(2.0, rel=1e-2)


def test_reference_plan_follows_then_leads_the_feedback():
    feedback = np.array([1.7e-9])
    applied = [(1.7e-9, 6.7e-9)]
    pulses, step_at = loop.reference_plan(applied, feedback, 10.01e-9, 3.2e-9, 0.2e-9, 0.3e-6, track=4)
    rises = np.array([rise for rise, _ in pulses])
    # the applied pulse stays, the next three follow the predicted feedback edges
    assert rises[0] == 1.7e-9
    assert np.allclose(rises[1:4], 1.7e-9 + 10.01e-9 * np.arange(1, 4))
    # the fifth leads its feedback edge by 0.2 ns, and the reference is periodic from there
    assert step_at == pytest.approx(1.7e-9 + 4 * 10.01e-9 - 0.2e-9)
    assert rises[4] == pytest.approx(step_at)
    assert np.allclose(np.diff(rises[4:]), loop.REFERENCE_PERIOD)
    assert rises[-1] + loop.REFERENCE_PERIOD / 2 < 0.3e-6


def test_reference_plan_keeps_past_pulses_and_the_step_sign():
    feedback = np.array([1.7e-9, 11.72e-9, 21.74e-9])
    applied = [(1.7e-9, 6.7e-9), (11.71e-9, 16.71e-9), (21.73e-9, 26.73e-9), (31.75e-9, 36.75e-9)]
    pulses, step_at = loop.reference_plan(applied, feedback, 10.02e-9, 23.2e-9, -0.2e-9, 0.2e-6, track=4)
    # pulses already applied before now stay as they were, later ones follow the new edges
    assert pulses[:3] == applied[:3]
    assert pulses[3][0] == pytest.approx(21.74e-9 + 10.02e-9)
    assert step_at == pytest.approx(21.74e-9 + 2 * 10.02e-9 + 0.2e-9)


def test_reference_plan_refuses_a_plan_behind_the_run():
    feedback = np.array([1.7e-9, 11.72e-9])
    with pytest.raises(spice.SimulationError):
        loop.reference_plan([(1.7e-9, 6.7e-9)], feedback, 10.02e-9, 21.7e-9, 0.2e-9, 0.2e-6, track=4)
    with pytest.raises(spice.SimulationError):
        loop.reference_plan([], np.array([]), 10e-9, 0.0, 0.2e-9, 0.2e-6)


def test_settled_at_first_quiet_window():
    errors = np.array([200, 150, 100, 70, 50, 40, 30, 25, 21, 20, 19, 18, 18, 17, 17, 17, 16, 16, 16, 16, 16]) * 1e-12
    # the ten errors ending at index 16 span 25 - 16 = 9 ps, the first window under 10 ps
    assert loop.settled_at(errors, window=10, span=10e-12) == 16
    assert loop.settled_at(-errors, window=10, span=10e-12) == 16


def test_settled_at_none_while_ringing():
    errors = 40e-12 * np.cos(np.arange(40) * 0.9)
    assert loop.settled_at(errors, window=10, span=10e-12) is None
    assert loop.settled_at(errors[:5], window=10, span=10e-12) is None
    with pytest.raises(ValueError):
        loop.settled_at(np.array([1e-12, np.nan] * 10))


def test_ripple_recovers_known_tones_on_uneven_samples():
    generator = np.random.default_rng(1)
    time = np.sort(np.concatenate(([0.0, 100e-9], generator.uniform(0, 100e-9, 40000))))
    values = (0.9 + 3e5 * time + 2e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3)
              + 0.5e-3 * np.cos(2 * np.pi * 300e6 * time) + 40e-3 * np.sin(2 * np.pi * 4.8e9 * time))
    first, second, third, double = loop.ripple(time, values, [100e6, 200e6, 300e6, 4.8e9], 0.0, 100e-9)
    assert first == pytest.approx(2e-3, rel=0.02)
    assert second < 0.05e-3
    assert third == pytest.approx(0.5e-3, rel=0.05)
    assert double == pytest.approx(40e-3, rel=0.02)


def test_ripple_refuses_bad_input():
    time = np.linspace(0, 100e-9, 1001)
    values = np.sin(2 * np.pi * 100e6 * time)
    with pytest.raises(ValueError):
        loop.ripple(time, values, [100e6], 0.0, 200e-9)
    with pytest.raises(ValueError):
        loop.ripple(time, values[:-1], [100e6], 0.0, 100e-9)
    with pytest.raises(ValueError):
        loop.ripple(time, np.where(time > 50e-9, np.nan, values), [100e6], 0.0, 100e-9)
    with pytest.raises(ValueError):
        loop.ripple(time, values, [10e9], 0.0, 100e-9)


def test_model_error_is_the_largest_difference_in_either_order():
    measured = np.array([200, 120, 60, 20, -5, -10, -6]) * 1e-12
    predicted = np.array([200, 110, 50, 25, 0, -4, -6]) * 1e-12
    # the largest difference is 10 ps, 5 % of a 0.2 ns step
    assert loop.model_error(measured, predicted, 0.2e-9) == pytest.approx(5.0)
    assert loop.model_error(predicted, measured, 0.2e-9) == pytest.approx(5.0)
    assert loop.model_error(measured, predicted, -0.2e-9) == pytest.approx(5.0)
    # a response twice as large is far off
    assert loop.model_error(2 * measured, measured, 0.2e-9) == pytest.approx(100.0)


def test_model_error_refuses_garbled_responses():
    measured = np.array([200, 120, 60]) * 1e-12
    with pytest.raises(ValueError):
        loop.model_error(measured, measured[:2], 0.2e-9)
    with pytest.raises(ValueError):
        loop.model_error(measured, np.array([200e-12, np.nan, 60e-12]), 0.2e-9)
    with pytest.raises(ValueError):
        loop.model_error(np.array([]), np.array([]), 0.2e-9)
    with pytest.raises(ValueError):
        loop.model_error(measured, measured, 0.0)


def filter_admittance(frequencies, r1, c1, c2, conductance=0.0):
    omega = 2 * np.pi * np.asarray(frequencies)
    return conductance + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


def test_fit_filter_recovers_known_values():
    frequencies = np.array(loop.FILTER_FREQUENCIES)
    values = loop.fit_filter(frequencies, filter_admittance(frequencies, 17e3, 30e-12, 2.3e-12, 2e-9))
    assert values["r1"] == pytest.approx(17e3, rel=1e-3)
    assert values["c1"] == pytest.approx(30e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.3e-12, rel=1e-3)
    # R1 and C1 swapped in size still fit as they are
    values = loop.fit_filter(frequencies, filter_admittance(frequencies, 8e3, 60e-12, 1.2e-12))
    assert values["r1"] == pytest.approx(8e3, rel=1e-3) and values["c1"] == pytest.approx(60e-12, rel=1e-3)


def test_fit_filter_refuses_garbled_admittance():
    frequencies = np.array(loop.FILTER_FREQUENCIES)
    good = filter_admittance(frequencies, 17e3, 30e-12, 2.3e-12)
    with pytest.raises(ValueError):
        loop.fit_filter(frequencies[:-1], good)
    with pytest.raises(ValueError):
        loop.fit_filter(frequencies, np.where(frequencies > 1e6, np.nan, good))
    with pytest.raises(ValueError):
        loop.fit_filter(frequencies, 1j * 2 * np.pi * frequencies * 5e-12)
    with pytest.raises(ValueError):
        loop.fit_filter(frequencies, good * np.where(frequencies == 1e5, 3.0, 1.0))


def test_model_response_matches_the_model_preset_response():
    from mazik import model
    parts = {"r1": 17e3, "c1": 30e-12, "c2": 2.3e-12, "pump_slope": 110e-6}
    ours = loop.model_response(0.01, 0.01, 0.2e-9, parts, 100e6, 30)
    theirs = model.preset_response(0.01, 0.2e-9, 110e-6, 100e6, 17e3, 30e-12, 2.3e-12, cycles=30)
    assert np.allclose(ours, theirs, atol=1e-15)
    # C1 held further from lock than vctrl needs more charge, so the error goes further
    further = loop.model_response(0.01, 0.02, 0.2e-9, parts, 100e6, 30)
    assert further[-1] > ours[-1]
