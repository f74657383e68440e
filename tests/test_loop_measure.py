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


def test_reference_plan_leads_feedback_and_steps_later():
    feedback = 3e-9 + loop.REFERENCE_PERIOD * np.arange(20)
    pump_on, pulses, step_at = loop.reference_plan(feedback, 0.2e-9, 0.1e-6, 0.2e-6)
    anchor = feedback[feedback > loop.PUMP_ON][0]
    assert pump_on == pytest.approx(anchor - 4e-9)
    rises = np.array([rise for rise, _ in pulses[1:]])
    before = rises[rises < step_at]
    after = rises[rises > step_at]
    # the reference leads the feedback by 1 ns before the step, and by 0.8 ns after it
    assert np.allclose((anchor - before[0]), loop.LEAD)
    assert np.diff(rises).min() >= loop.REFERENCE_PERIOD - 1e-15
    assert after[0] - before[-1] == pytest.approx(loop.REFERENCE_PERIOD + 0.2e-9)


def test_reference_plan_step_keeps_its_sign():
    feedback = 3e-9 + loop.REFERENCE_PERIOD * np.arange(20)
    _, pulses, step_at = loop.reference_plan(feedback, -0.2e-9, 0.1e-6, 0.2e-6)
    rises = np.array([rise for rise, _ in pulses[1:]])
    jump = rises[rises > step_at][0] - rises[rises < step_at][-1]
    assert jump == pytest.approx(loop.REFERENCE_PERIOD - 0.2e-9)
