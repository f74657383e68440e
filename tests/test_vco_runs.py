"""Oscillator transients stopped at their measurement, and the measurement of one written run."""

import re

import numpy as np
import pytest

from mazik import stress, vco

F0 = 2.4e9


class Setup:
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder


def waveforms(time, frequency, swing=0.8, vctrl=None):
    tank = swing / 2 * np.sin(2 * np.pi * frequency * (time - 0.1e-9))
    supply = np.full_like(time, -4e-3)
    level = np.full_like(time, 0.9) if vctrl is None else vctrl(time)
    return {"v(tank_p)": tank, "v(tank_n)": -tank, "i(vsupply_vco)": supply, "v(vctrl)": level}


def write_run(path, time, columns, vectors):
    rows = np.column_stack([time] + [columns[vector] for vector in vectors])
    np.savetxt(path, rows, fmt="%.12e", header="time " + " ".join(vectors), comments="")
    return path


class FakeNgspice:
    """Stands in for ngspice's pipe mode: a transient of a sine that pauses and resumes as asked."""

    def __init__(self, folder, frequency):
        self.folder, self.frequency = folder, frequency
        self.pause, self.now, self.stop, self.start, self.resumes, self.simulated = None, 0.0, 0.0, 0.0, 0, 0.0

    def _advance(self):
        end = self.stop if self.pause is None else min(self.pause + vco.time_step() / 2, self.stop)
        self.simulated += end - self.now
        self.now = end

    def command(self, text):
        for line in text.split("\n"):
            words = line.split()
            if line.startswith("stop when time >"):
                self.pause = float(words[-1])
            elif line == "delete all":
                self.pause = None
            elif words and words[0] == "tran":
                self.stop, self.start, self.now = float(words[2]), float(words[3]), 0.0
                self._advance()
            elif line == "resume":
                self.resumes += 1
                self._advance()
            elif words and words[0] == "wrdata":
                time = np.arange(self.start, self.now + 1e-18, vco.time_step())
                write_run(self.folder / words[1], time, waveforms(time, self.frequency), words[2:])
        return ""


def fake_session(tmp_path, frequency):
    run = object.__new__(vco.Session)
    run.setup, run.tag, run.devices, run.count, run.park = Setup(tmp_path), "tune", None, 0, 0.95
    run.check, run.simulated, run.last_time, run.until = tmp_path / "tune_check.txt", 0.0, 0.0, 0.0
    run.session = FakeNgspice(tmp_path, frequency)
    return run


# Runs stopped at their measurement

def test_guess_under_the_frequency_stops_within_a_period_of_the_cycles(tmp_path):
    run = fake_session(tmp_path, F0)
    result = run.point(0, 0.45, 0.99 * F0, with_devices=False)
    assert result["frequency"] == pytest.approx(F0, rel=1e-5)
    assert run.session.resumes == 0
    assert run.session.now <= vco.SHORT_SETTLE + 21.3 / F0


def test_guess_over_the_frequency_is_resumed_to_the_last_cycle(tmp_path):
    run = fake_session(tmp_path, F0)
    result = run.point(0, 0.45, vco.HIGHEST, with_devices=False)
    assert result["frequency"] == pytest.approx(F0, rel=1e-5)
    assert run.session.resumes == 1
    assert run.session.now <= vco.SHORT_SETTLE + 21 / F0 + 3 * vco.time_step()


def test_frequency_under_the_lowest_fails(tmp_path):
    run = fake_session(tmp_path, 0.9 * vco.LOWEST)
    with pytest.raises(ValueError, match="edges"):
        run.point(0, 0.45, F0, with_devices=False)
    assert run.session.now == pytest.approx(vco.longest_stop(vco.SHORT_SETTLE))


def test_crossings_from_the_start_resume_to_the_last_one(tmp_path):
    # The pump bench's band search counts crossings from the operating point, first stopping at 2.7 GHz's
    run = fake_session(tmp_path, F0)
    edges = run.run_to(24, 11.5e-9, 7e-12, 25 / 2.7e9)
    assert len(edges) >= 24
    assert run.session.resumes == 1
    assert run.session.now <= 24 / F0 + 3 * 7e-12
    run.end()
    assert run.simulated == pytest.approx(run.session.now, abs=7e-12)


def test_crossings_missing_by_the_stop_are_returned_short(tmp_path):
    run = fake_session(tmp_path, F0)
    edges = run.run_to(24, 8e-9, 7e-12, 25 / 2.7e9)
    assert len(edges) < 24
    assert run.session.now == pytest.approx(8e-9)


def test_longest_run_holds_the_cycles_at_the_lowest_frequency():
    assert vco.longest_stop(vco.SHORT_SETTLE) - vco.SHORT_SETTLE >= (vco.MINIMUM_CYCLES + 1) / vco.LOWEST


# Fixed runs of the other benches

def test_fixed_run_keeps_its_stop_and_writes_from_settling(tmp_path):
    control = vco._control(Setup(tmp_path), [(0, 0.45), (1, ("park", 0.0))], "curve", False, [])
    runs = [line.split() for line in control.split("\n") if line.startswith("tran ")]
    assert len(runs) == 2
    assert all(float(run[2]) == pytest.approx(vco.STOP) and float(run[3]) == pytest.approx(vco.SETTLE)
               for run in runs)
    assert re.search(r"(?m)^wrdata curve_001\.txt v\(tank_p\) v\(tank_n\) i\(vsupply_vco\) v\(vctrl\)$", control)


# One written run

def test_run_short_of_twenty_cycles_fails(tmp_path):
    time = np.arange(vco.SHORT_SETTLE, vco.SHORT_SETTLE + 19.5 / F0, vco.time_step())
    path = write_run(tmp_path / "tune_000.txt", time, waveforms(time, F0), vco.WAVEFORMS)
    with pytest.raises(ValueError, match="edges"):
        vco.oscillation(path, settle=vco.SHORT_SETTLE, stop=time[-1])


def test_run_that_stopped_early_fails(tmp_path):
    time = np.arange(vco.SETTLE, 12e-9, vco.time_step())
    path = write_run(tmp_path / "tune_000.txt", time, waveforms(time, F0), vco.WAVEFORMS)
    with pytest.raises(vco.BenchError, match="stopped"):
        vco.oscillation(path)


def test_ripple_and_swing_are_taken_after_the_start_up(tmp_path):
    def vctrl(time):
        # a 20 mV dip that ends at SETTLE, then a 1 mV tone at twice f0
        return 0.9 + np.where(time < vco.SETTLE, -0.02, 0.0) + 1e-3 * np.cos(4 * np.pi * F0 * time)

    time = np.arange(vco.SHORT_SETTLE, vco.SHORT_SETTLE + 21.5 / F0, vco.time_step())
    columns = waveforms(time, F0, vctrl=vctrl)
    columns["v(tank_p)"] = np.where(time < vco.SETTLE, 1.5, 1.0) * columns["v(tank_p)"]
    path = write_run(tmp_path / "tune_000.txt", time, columns, vco.WAVEFORMS)
    result = vco.oscillation(path, settle=vco.SHORT_SETTLE, stop=time[-1])
    assert result["ripple_pp"] == pytest.approx(2e-3, rel=0.02)
    assert result["ripple_2f0"] == pytest.approx(1e-3, rel=0.02)
    assert result["peak"] == pytest.approx(0.8, rel=0.01)


def test_tail_margins_are_the_least_over_the_settled_cycles(tmp_path):
    device = stress.Device("xvco.xcore.xtail_cascode", "sky130_fd_pr__pfet_01v8",
                           {"d": "xvco.xcore.tail", "g": "xvco.xcore.tail_cascode_gate", "s": "xvco.xcore.tail_mid",
                            "b": "vdd_vco"})
    time = np.arange(vco.SHORT_SETTLE, vco.SHORT_SETTLE + 21.5 / F0, vco.time_step())
    columns = waveforms(time, F0)
    # the tail node swings at twice f0, and rises further before SETTLE, which must not count
    columns["v(xvco.xcore.tail)"] = 0.7 + 0.2 * np.cos(4 * np.pi * F0 * time) + np.where(time < vco.SETTLE, 0.3, 0.0)
    columns["v(xvco.xcore.tail_mid)"] = np.full_like(time, 1.4)
    columns["v(xvco.xcore.tail_cascode_gate)"] = np.full_like(time, 0.3)
    columns["v(vdd_vco)"] = 1.8 - 0.01 * np.sin(2 * np.pi * 100e6 * time)
    vectors = vco.waveform_vectors(stress.nodes([device]))
    path = write_run(tmp_path / "tune_000.txt", time, columns, vectors)
    result = vco.oscillation(path, [device], settle=vco.SHORT_SETTLE, stop=time[-1])
    assert result["cascode_vsd_min"] == pytest.approx(0.5, abs=2e-3)
    assert result["mirror_vsd_min"] == pytest.approx(0.39, abs=2e-3)
