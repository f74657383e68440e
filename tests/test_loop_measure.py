"""Loop bench data reading, lock judgement, averages, the reference plan and the model response."""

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


def test_search_band_brackets_the_target_in_four_points():
    asked = []

    def run(points, tag):
        asked.extend(points)
        return [{"frequency": 2.7e9 - 25e6 * code} for code, _ in points], {}

    # 2.7 GHz falling 25 MHz a code reaches 2.4 GHz at code 12
    found = loop.search_band(run)
    assert sorted(found) == [11, 12]
    assert found[11] == pytest.approx(2.425e9)
    assert [code for code, _ in asked] == [8, 12, 10, 11]
    assert all(voltage == ("park", 0.0) for _, voltage in asked)


def test_open_loop_takes_the_cycles_after_since(monkeypatch):
    time = np.arange(0, 36e-9, 10.4e-12)
    feedback = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    vctrl = 0.9 + 0.001 * (time > 15e-9)
    vectors = {"fb": feedback, "vctrl": vctrl, "filter": np.full(len(time), 0.9)}
    setup = type("Setup", (), {"vdd": 1.8})()
    result = loop.open_loop(setup, time, vectors, 0.9, 15e-9)
    assert result.frequency == pytest.approx(loop.DIVISION / 10e-9, rel=1e-3)
    assert result.tuning == pytest.approx(0.901, abs=1e-5)
    # One edge after since: the last whole cycle, which starts after TUNE_EARLIEST
    late = loop.open_loop(setup, time, vectors, 0.9, 25e-9)
    assert late.frequency == pytest.approx(loop.DIVISION / 10e-9, rel=1e-3)
    assert late.tuning == pytest.approx(0.901, abs=1e-5)
    # A last cycle that starts at TUNE_EARLIEST or before is refused
    monkeypatch.setattr(loop, "TUNE_EARLIEST", 21e-9)
    with pytest.raises(spice.SimulationError):
        loop.open_loop(setup, time, vectors, 0.9, 25e-9)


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


def overshoot():
    """A step response that rises from -190 ps, overshoots to 39.6 ps with a flat top, and settles at 15 ps."""
    cycles = np.arange(80)
    return (15 - 205 * np.exp(-cycles / 13) * np.cos(2 * np.pi * cycles / 62)) * 1e-12


def first_quiet_window(errors, window=10, span=10e-12):
    """The old criterion: the first window of errors spanning less than span."""
    for last in range(window - 1, len(errors)):
        if np.ptp(errors[last - window + 1:last + 1]) < span:
            return errors[last - window + 1:last + 1]
    return None


def test_judge_lock_passes_an_overshoot_that_settles_and_gives_its_settled_error():
    errors = overshoot()
    # the old criterion stopped on the overshoot's top and judged its peak
    assert np.max(errors) == pytest.approx(39.6e-12, abs=0.1e-12)
    assert np.max(np.abs(first_quiet_window(errors))) == pytest.approx(39.6e-12, abs=0.1e-12)
    lock = loop.judge_lock(errors)
    assert lock.locked
    assert lock.start > np.argmax(errors) + loop.WINDOW and lock.stop == lock.start + loop.JUDGED
    assert lock.error == pytest.approx(np.max(np.abs(errors[lock.start:lock.stop])))
    assert 12e-12 < lock.error < 16e-12
    assert lock.offset == pytest.approx(15e-12, abs=3e-12)
    assert abs(lock.drift) < loop.DRIFT
    # the same response the other way up, and cut short before its judged window ends
    assert loop.judge_lock(-errors).start == lock.start
    assert not loop.judge_lock(errors[:lock.stop - 1]).locked


@pytest.mark.parametrize("period", [2, 3, 4, 6, 8, 10, 14, 20, 30, 40, 50, 60, 80, 100])
def test_judge_lock_refuses_a_loop_hunting_40_ps(period):
    cycles = np.arange(loop.MAXIMUM_CYCLES)
    for phase in np.linspace(0, 2 * np.pi, 8, endpoint=False):
        errors = 40e-12 * np.cos(2 * np.pi * cycles / period + phase)
        if np.ptp(errors) < 70e-12:
            continue  # a phase at which the samples miss the hunt's peaks
        lock = loop.judge_lock(errors)
        assert not lock.locked, f"a hunt of {period} cycles at phase {phase:.2f} passed"
        assert lock.reason


def test_judge_lock_refuses_a_hunt_after_the_step():
    errors = overshoot()
    cycles = np.arange(len(errors))
    hunting = np.where(cycles < 30, errors, -12e-12 + 40e-12 * np.sin(2 * np.pi * (cycles - 30) / 24))
    assert not loop.judge_lock(hunting).locked


def test_judge_lock_refuses_a_slow_drift_and_garbled_input():
    # quiet to 10 ps, but still moving by 0.5 ps a cycle
    errors = (30 - 0.5 * np.arange(60)) * 1e-12
    lock = loop.judge_lock(errors)
    assert not lock.locked and "drifted" in lock.reason
    assert not loop.judge_lock(np.full(loop.WINDOW + loop.JUDGED - 1, 5e-12)).locked
    with pytest.raises(ValueError):
        loop.judge_lock(np.array([1e-12, np.nan] * 20))


def test_drift_of_a_straight_line():
    assert loop.drift(np.arange(10) * 0.5e-12) == pytest.approx(4.5e-12)
    assert loop.drift(np.full(10, 7e-12)) == pytest.approx(0.0, abs=1e-24)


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


def test_model_response_drifts_by_the_frequency_offset_with_a_negligible_pump():
    # With 1 pA of pump the frequency stays at f0 - gain * offset, so each feedback edge comes
    # N / f - T later than the last: 24 / 2.399 GHz - 10 ns = 4.1684 ps a cycle.
    parts = {"r1": 17e3, "c1": 30e-12, "c2": 2.3e-12, "pump_slope": 1e-12}
    errors = loop.model_response(0.01, 0.01, 50e-12, parts, 100e6, 10)
    step = 24 / (2.4e9 - 100e6 * 0.01) - 10e-9
    assert step == pytest.approx(4.1684e-12, rel=1e-4)
    assert np.allclose(errors, 50e-12 + step * np.arange(10), rtol=0, atol=1e-17)


def test_model_response_delivers_the_charge_that_the_filter_offsets_hold():
    # Each edge error e drives the pump for |e|, so the pump slope times the sum of the errors is the charge
    # taken from the filter, which must bring C1 and C2 back from their offsets:
    # 30 pF x 20 mV + 2.3 pF x 10 mV = 0.623 pC. The error itself ends at zero.
    parts = {"r1": 17e3, "c1": 30e-12, "c2": 2.3e-12, "pump_slope": 110e-6}
    errors = loop.model_response(0.01, 0.02, 0.2e-9, parts, 100e6, 400)
    assert errors[0] == pytest.approx(0.2e-9, rel=1e-9)
    assert 110e-6 * np.sum(errors) == pytest.approx(0.623e-12, rel=1e-4)
    assert abs(errors[-1]) < 1e-15
    # C1 held further from lock than vctrl needs the charge of its larger offset
    nearer = loop.model_response(0.01, 0.01, 0.2e-9, parts, 100e6, 400)
    assert 110e-6 * np.sum(nearer) == pytest.approx(0.323e-12, rel=1e-4)


class Run:
    def __init__(self, netlist, extracted=()):
        self.netlist, self.extracted = netlist, extracted


def test_source_is_read_from_the_run_netlist(tmp_path):
    marked = tmp_path / "marked.spice"
    marked.write_text("* The cells of bench loop\n* mazik_bank, extracted by the project\n* mazik_bank\n"
                      ".subckt mazik_bank tank_p tank_n vctrl band0 band1 band2 band3 vdd vss\n.ends\n")
    plain = tmp_path / "plain.spice"
    plain.write_text("* mazik_bank\n.subckt mazik_bank tank_p tank_n vctrl band0 band1 band2 band3 vdd vss\n.ends\n")
    assert loop.source(Run(marked)) == "extracted bank and schematic"
    assert loop.source(Run(plain)) == "schematic"
    # a hand run names its extracted cells itself
    assert loop.source(Run(tmp_path / "absent.spice", ("bank",))) == "extracted bank and schematic"
    # a behavioural oscillator takes the bank's place
    assert loop.source(Run(marked), ["vco"]) == "schematic with behavioural vco"
    assert loop.source(Run(marked), ["cp", "lf"]) == "extracted bank and schematic with behavioural cp, lf"
    assert loop.source(Run(marked), list(loop.BLOCKS)) == "behavioural blocks"


class Folder:
    def __init__(self, folder):
        self.folder = folder


def test_reader_returns_what_a_whole_snapshot_does(tmp_path):
    from mazik.session import Session
    setup = Folder(tmp_path)
    deck = ("vref ref_clk 0 pulse(0 1.8 1n 0.1n 0.1n 4.9n 10n)\nvfb fb_source 0 sin(0.9 0.9 99e6)\n"
            "rfb fb_source fb_clk 1k\ncfb fb_clk 0 0.2p\n.save v(ref_clk) v(fb_clk)")
    with Session(setup, "reader", deck) as session:
        loop.start(session, 100e-9, 12e-9)
        reader = loop.Reader(session, setup, ["ref_clk", "fb_clk"])
        for stop in (12e-9, 33e-9, 61e-9):
            if stop > 12e-9:
                loop.resume(session, stop)
            time, vectors = reader.read()
            whole_time, whole = loop.snapshot(session, setup, ["ref_clk", "fb_clk"])
            assert time[-1] > stop
            assert np.array_equal(time, whole_time)
            assert np.array_equal(vectors["ref_clk"], whole["ref_clk"])
            assert np.array_equal(vectors["fb_clk"], whole["fb_clk"])
        # the last read wrote only the samples after the second stop
        assert len(np.loadtxt(reader.path, skiprows=1, ndmin=2)) < len(time) / 2
