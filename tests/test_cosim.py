"""Oscillator and pump fits of the behavioural loop, and the monitor bench's event reading."""

import numpy as np
import pytest

from mazik import cosim

KNOWN = cosim.OscillatorFit(2.62e9, (0.0085, 0.017, 0.034, 0.067), 0.02, 0.86, 0.21, 1.1)
WINDOW = (0.45, 1.5)
PARK = 0.98


def known_table(fit=KNOWN):
    """An oscillator table in the loop model's format, made from a known fit."""
    codes = np.arange(16)
    offset = cosim.GAIN_OFFSET
    return {
        "corner": "typical",
        "park_v": PARK,
        "window_v": list(WINDOW),
        "band_hz": fit.frequency(codes, PARK).tolist(),
        "band_low_hz": fit.frequency(codes, WINDOW[0]).tolist(),
        "band_high_hz": fit.frequency(codes, WINDOW[1]).tolist(),
        "gain_hz_per_v": ((fit.frequency(codes, PARK + offset) - fit.frequency(codes, PARK - offset))
                          / (2 * offset)).tolist(),
    }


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


def test_table_refuses_missing_column():
    table = known_table()
    del table["band_high_hz"]
    with pytest.raises(cosim.CosimError):
        cosim.table_points(table)
    table = known_table()
    table["band_hz"] = table["band_hz"][:15]
    with pytest.raises(cosim.CosimError):
        cosim.table_points(table)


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
