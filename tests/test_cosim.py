"""Oscillator and pump fits of the behavioural loop, and the monitor bench's event reading."""

import numpy as np
import pytest

from mazik import cosim

KNOWN = cosim.OscillatorFit(2.62e9, (0.0085, 0.017, 0.034, 0.067), 0.02, 0.86, 0.21, 1.1)
WINDOW = (0.45, 1.5)
PARK = 0.98


def known_table(fit=KNOWN):
    """An oscillator table as the monitor bench writes it, made from a known fit."""
    offset = cosim.GAIN_OFFSET
    points = [[code, vctrl, float(fit.frequency(code, vctrl))] for code in cosim.FIT_CODES
              for vctrl in (WINDOW[0], PARK - offset, PARK, PARK + offset, WINDOW[1])]
    return {"corner": "typical", "park_v": PARK, "window_v": list(WINDOW), "points": points}


# Oscillator fit

def test_fit_recovers_known_oscillator():
    points = [(code, vctrl, float(KNOWN.frequency(code, vctrl)))
              for code in range(16) for vctrl in np.linspace(0.45, 1.5, 7)]
    fit = cosim.fit_oscillator(points)
    assert fit.f0 == pytest.approx(KNOWN.f0, rel=1e-4)
    assert fit.bank == pytest.approx(KNOWN.bank, rel=1e-3)
    assert fit.centre == pytest.approx(KNOWN.centre, abs=2e-3)
    assert fit.width == pytest.approx(KNOWN.width, rel=1e-2)
    assert fit.exponent == pytest.approx(KNOWN.exponent, rel=1e-3)
    assert fit.residual_hz < 1e3


def test_fit_from_table_keeps_band_order_and_gain_sign():
    fit = cosim.fit_oscillator(cosim.table_points(known_table()))
    assert fit.residual_hz < 2e6
    frequencies = fit.frequency(np.arange(16), PARK)
    assert np.all(np.diff(frequencies) < 0)
    gain = (fit.frequency(8, PARK + 0.01) - fit.frequency(8, PARK - 0.01)) / 0.02
    truth = (KNOWN.frequency(8, PARK + 0.01) - KNOWN.frequency(8, PARK - 0.01)) / 0.02
    assert gain < 0
    assert gain == pytest.approx(truth, rel=0.05)


def test_fit_on_six_codes_follows_every_band():
    fit = cosim.fit_oscillator(cosim.table_points(known_table()))
    codes = np.arange(16)
    for vctrl in (WINDOW[0], PARK, WINDOW[1]):
        assert np.max(np.abs(fit.frequency(codes, vctrl) / KNOWN.frequency(codes, vctrl) - 1)) < 1e-4


def test_fit_follows_a_doubled_bank():
    doubled = cosim.OscillatorFit(KNOWN.f0, tuple(2 * value for value in KNOWN.bank), KNOWN.span, KNOWN.centre,
                                  KNOWN.width)
    fit = cosim.fit_oscillator(cosim.table_points(known_table(doubled)))
    assert fit.bank[3] == pytest.approx(2 * KNOWN.bank[3], rel=0.02)


def test_fit_refuses_garbled_points():
    good = cosim.table_points(known_table())
    with pytest.raises(cosim.CosimError):
        cosim.fit_oscillator(good[:5])
    with pytest.raises(cosim.CosimError):
        cosim.fit_oscillator([(code, vctrl, float("nan")) for code, vctrl, _ in good])
    with pytest.raises(cosim.CosimError):
        cosim.fit_oscillator([(code + 0.5, vctrl, f) for code, vctrl, f in good])
    with pytest.raises(cosim.CosimError):
        cosim.fit_oscillator([(code, vctrl, f) for code, vctrl, f in good if code < 8])


def test_table_refuses_missing_or_garbled_points():
    table = known_table()
    del table["points"]
    with pytest.raises(cosim.CosimError):
        cosim.table_points(table)
    table = known_table()
    table["points"] = [point for point in table["points"] if point[0] != 15]
    with pytest.raises(cosim.CosimError):
        cosim.table_points(table)
    table = known_table()
    table["points"][3] = table["points"][3][:2]
    with pytest.raises(cosim.CosimError):
        cosim.table_points(table)


def write_tank(path, frequency, stop=cosim.OSCILLATOR_STOP, amplitude=0.5):
    """A wrdata file of the two tank nodes in antiphase."""
    time = np.arange(0, stop * (1 + 1e-9), 1 / (50 * 2.8e9))
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    path.write_text("\n".join(f"{t:.10e} {v:.10e} {t:.10e} {-v:.10e}" for t, v in zip(time, tank)) + "\n")
    return path


def test_oscillation_frequency_recovers_a_known_tone(tmp_path):
    path = write_tank(tmp_path / "oscillator_000.txt", 2.41e9)
    assert cosim.oscillation_frequency(path) == pytest.approx(2.41e9, rel=1e-5)


def test_oscillation_frequency_refuses_short_or_still_runs(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.oscillation_frequency(write_tank(tmp_path / "short.txt", 2.41e9, stop=0.8 * cosim.OSCILLATOR_STOP))
    with pytest.raises(cosim.CosimError):
        cosim.oscillation_frequency(write_tank(tmp_path / "still.txt", 2.41e9, amplitude=0.05))
    with pytest.raises(cosim.CosimError):
        cosim.oscillation_frequency(write_tank(tmp_path / "slow.txt", 1.5e9))


def test_far_band_picks_the_farther_end():
    code, distance = cosim.far_band(KNOWN, *WINDOW)
    top = KNOWN.frequency(0, WINDOW[1]) - cosim.TARGET_HZ
    bottom = cosim.TARGET_HZ - KNOWN.frequency(15, WINDOW[0])
    assert code == (0 if top > bottom else 15)
    assert distance == pytest.approx(max(top, bottom))

    # The same bands moved the other way pick the other end
    moved = cosim.OscillatorFit(KNOWN.f0 * 0.96, KNOWN.bank, KNOWN.span, KNOWN.centre, KNOWN.width)
    top = moved.frequency(0, WINDOW[1]) - cosim.TARGET_HZ
    bottom = cosim.TARGET_HZ - moved.frequency(15, WINDOW[0])
    assert cosim.far_band(moved, *WINDOW)[0] == (0 if top > bottom else 15)


# Pump fit

def test_pump_fit_keeps_sign_and_size():
    vctrl = np.linspace(0.1, 1.7, 33)
    up = 100e-6 * np.tanh(vctrl / 0.1)
    dn = 95e-6 * np.tanh((1.8 - vctrl) / 0.1)
    pump = cosim.fit_pump(vctrl, up, dn)
    assert np.interp(0.9, pump.vctrl, pump.up) == pytest.approx(100e-6, rel=1e-3)
    assert np.interp(0.9, pump.vctrl, pump.dn) == pytest.approx(95e-6, rel=1e-3)
    table = [float(value) for value in pump.table(pump.up).split(",")]
    assert len(table) == 2 * len(vctrl) + 4
    assert table[:4] == pytest.approx([-0.9, up[0], 0.1, up[0]], rel=1e-4)
    assert table[-2:] == pytest.approx([2.7, up[-1]], rel=1e-4)


def test_pump_fit_refuses_wrong_sign_and_garbled_sweeps():
    vctrl = np.linspace(0.1, 1.7, 17)
    current = np.full(17, 100e-6)
    with pytest.raises(cosim.CosimError):
        cosim.fit_pump(vctrl, -current, current)
    with pytest.raises(cosim.CosimError):
        cosim.fit_pump(vctrl[::-1], current, current)
    with pytest.raises(cosim.CosimError):
        cosim.fit_pump(vctrl, current[:-1], current)
    with pytest.raises(cosim.CosimError):
        cosim.fit_pump(vctrl, np.where(vctrl > 1, np.nan, current), current)


def ramp_record(stop_ramp=1.0, capacitance=0.2e-12):
    """A pump ramp up and back down, its current a known curve plus the output's capacitive current."""
    hold, ramp = 1e-6, 18e-6
    time = np.linspace(0, 4 * hold + 2 * ramp, 4001)
    voltage = np.interp(time, [0, hold, hold + ramp, 3 * hold + ramp, 3 * hold + 2 * ramp, 4 * hold + 2 * ramp],
                        [0, 0, 1.8 * stop_ramp, 1.8 * stop_ramp, 0, 0])
    current = 100e-6 * np.tanh(voltage / 0.1) * np.tanh((1.8 - voltage) / 0.1) + capacitance * np.gradient(voltage, time)
    return time, voltage, current, (hold, hold + ramp), (3 * hold + ramp, 3 * hold + 2 * ramp)


def test_ramp_average_cancels_the_capacitive_current():
    time, voltage, current, rising, falling = ramp_record()
    grid = np.linspace(0, 1.8, 37)
    found = cosim.ramp_average(time, voltage, current, grid, rising, falling)
    truth = 100e-6 * np.tanh(grid / 0.1) * np.tanh((1.8 - grid) / 0.1)
    assert np.max(np.abs(found - truth)) < 0.2e-6
    assert np.max(np.abs(found - truth)[(grid > 0.4) & (grid < 1.4)]) < 1e-9


def test_ramp_average_refuses_a_ramp_short_of_the_table():
    time, voltage, current, rising, falling = ramp_record(stop_ramp=0.9)
    with pytest.raises(cosim.CosimError):
        cosim.ramp_average(time, voltage, current, np.linspace(0, 1.8, 37), rising, falling)
    time, voltage, current, rising, falling = ramp_record()
    with pytest.raises(cosim.CosimError):
        cosim.ramp_average(time, voltage, current, np.linspace(0, 1.8, 37), falling, rising)


# Event file and monitor figures

def vcd(changes, timescale="1 ps"):
    """An event file as eprvcd writes it, from {node: [(time in ps, level)]}."""
    names = list(changes)
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$date December 1, 2026 $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{codes[name]}" for name in names] + ["$end"]
    events = sorted((time, name, level) for name, items in changes.items() for time, level in items if time > 0)
    current = None
    for time, name, level in events:
        if time != current:
            lines.append(f"#{time}")
            current = time
        lines.append(f"{level}{codes[name]}")
    return "\n".join(lines) + "\n"


def sequence(quiet_flags=(), wrong_flag=True, stop_flag=True, end="done"):
    """Stage and STATUS changes of one run, in ps: lock at 20 us, quiet to 120 us, wrong band to 135 us."""
    stages = {"settle": (20_000_000, 1), "quiet": (25_000_000, 2), "wrong": (120_000_000, 3),
              "stop": (135_000_000, 4), "done": (137_000_000, 5), "failed": (30_000_000, 7)}
    plan = ["settle", "quiet", "wrong", "stop", "done"] if end == "done" else ["settle", end]
    changes = {f"stage{k}": [] for k in (2, 1, 0)}
    changes.update({f"status{k}": [] for k in range(6)})
    changes.update({f"band{k}": [] for k in range(4)})
    changes["band0"].append((10_000_000, 1))
    changes["band2"].append((10_000_000, 1))
    level = {k: 0 for k in (2, 1, 0)}
    for name in plan:
        time, code = stages[name]
        for k in (2, 1, 0):
            bit = code >> k & 1
            if bit != level[k]:
                changes[f"stage{k}"].append((time, bit))
                level[k] = bit
        for k in (4, 5):
            changes[f"status{k}"].append((time, 0))
    for time, bit in quiet_flags:
        changes[f"status{bit}"] += [(time, 1), (time + 100_000, 0)]
    if wrong_flag:
        changes["status4"].append((128_000_000, 1))
    if stop_flag:
        changes["status5"].append((136_000_000, 1))
    for name in changes:
        changes[name].sort()
    return changes


def figures_of(tmp_path, changes, timescale="1 ps"):
    path = tmp_path / "events.vcd"
    path.write_text(vcd(changes, timescale))
    return cosim.monitor_figures(cosim.read_vcd(path))


def test_clean_run_gives_both_flags_and_no_false_flag(tmp_path):
    found = figures_of(tmp_path, sequence())
    assert found["wrong_band_flagged"] == 1
    assert found["reference_stop_flagged"] == 1
    assert found["false_flags"] == 0
    assert found["lock_us"] == pytest.approx(20.0)
    assert found["quiet_cycles"] == 9500
    assert found["quiet_band"] == 5


def test_flags_count_in_their_own_stage(tmp_path):
    # freq_err twice and ref_lost once while quiet, nothing later
    quiet = [(40_000_000, 4), (60_000_000, 4), (80_000_000, 5)]
    found = figures_of(tmp_path, sequence(quiet, wrong_flag=False, stop_flag=False))
    assert found["false_flags"] == 3
    assert found["wrong_band_flagged"] == 0
    assert found["reference_stop_flagged"] == 0


def test_swapped_flags_are_not_taken_for_each_other(tmp_path):
    changes = sequence(wrong_flag=False, stop_flag=False)
    changes["status5"].append((128_000_000, 1))
    changes["status5"].sort()
    changes["status4"].append((136_000_000, 1))
    found = figures_of(tmp_path, changes)
    assert found["wrong_band_flagged"] == 0
    assert found["reference_stop_flagged"] == 0


def test_timescale_is_applied(tmp_path):
    found = figures_of(tmp_path, {name: [(time // 1000, level) for time, level in items]
                                  for name, items in sequence().items()}, timescale="1 ns")
    assert found["lock_us"] == pytest.approx(20.0)


def test_failed_or_short_sequence_is_refused(tmp_path):
    with pytest.raises(cosim.CosimError, match="did not lock"):
        figures_of(tmp_path, sequence(end="failed"))
    with pytest.raises(cosim.CosimError, match="never reached"):
        figures_of(tmp_path, sequence(end="quiet"))


def test_garbled_event_file_is_refused(tmp_path):
    path = tmp_path / "events.vcd"
    with pytest.raises(cosim.CosimError):
        cosim.read_vcd(path)
    text = vcd(sequence())
    path.write_text(text.replace("$timescale 1 ps $end", "$timescale one ps $end"))
    with pytest.raises(cosim.CosimError):
        cosim.read_vcd(path)
    path.write_text(text.replace("#25000000", "#25x00000"))
    with pytest.raises(cosim.CosimError):
        cosim.read_vcd(path)
    path.write_text(text[: text.index("$enddefinitions")])
    with pytest.raises(cosim.CosimError):
        cosim.read_vcd(path)
    changes = sequence()
    del changes["status5"]
    with pytest.raises(cosim.CosimError, match="lacks"):
        figures_of(tmp_path, changes)


def test_stage_spans_follow_the_sequence(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(vcd(sequence()))
    spans = cosim.stage_spans(cosim.read_vcd(path))
    assert [name for name, _, _ in spans] == ["start", "settle", "quiet", "wrong", "stop", "done"]
    assert spans[2][1:] == pytest.approx((25e-6, 120e-6))
