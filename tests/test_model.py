"""Loop model against hand-worked loops, Leeson's form, the jitter integral and the cold start."""

import importlib.util
import json
import math

import numpy as np
import pytest
from scipy import signal

from mazik import model
from mazik.model import ModelError

# Hand-worked type-II loop: Icp 100 uA, Kvco 100 MHz/V, N 24, R1 17 kOhm, C1 30 pF, C2 negligible.
# wn^2 = (Icp/2pi)(2pi Kvco)/(N C1) = 1.3889e13, so wn = 3.7268e6 rad/s and zeta = R1 C1 wn/2 = 0.9503.
# Crossover wc = wn sqrt(2 zeta^2 + sqrt(4 zeta^4 + 1)) = 2pi 1.16696 MHz, margin atan(wc R1 C1) = 75.03 deg,
# -3 dB at wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2pi 1.42665 MHz.
ICP, KVCO, R1, C1 = 100e-6, 100e6, 17e3, 30e-12


def hand_loop(icp=ICP):
    return model.Loop(icp, KVCO, R1, C1, C1 * 1e-6)


def test_second_order_loop_against_hand_values():
    loop = hand_loop()
    assert loop.crossover_hz() == pytest.approx(1.16696e6, rel=1e-3)
    assert loop.phase_margin_deg() == pytest.approx(75.03, abs=0.05)
    assert loop.bandwidth_hz() == pytest.approx(1.42665e6, rel=1e-3)


def test_double_pump_current_is_caught():
    # Twice the pump current raises wn by sqrt 2 and zeta with it, which the hand formula follows
    doubled = hand_loop(2 * ICP)
    wn = math.sqrt(2) * 3.72678e6
    zeta = R1 * C1 / 2 * wn
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    assert doubled.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-3)
    assert doubled.bandwidth_hz() > 1.4 * hand_loop().bandwidth_hz()


def test_transfers_at_the_ends():
    loop = model.Loop(ICP, KVCO, R1, C1, 2.3e-12)
    low, high = 2j * math.pi * 1e3, 2j * math.pi * 1e9
    assert abs(loop.closed_loop(low)) == pytest.approx(24, rel=1e-3)
    assert abs(loop.error(low)) < 1e-3
    assert abs(loop.error(high)) == pytest.approx(1, rel=1e-3)
    assert loop.zero_hz() == pytest.approx(1 / (2 * math.pi * R1 * C1))
    assert loop.pole_hz() == pytest.approx((C1 + 2.3e-12) / (2 * math.pi * R1 * C1 * 2.3e-12))


def test_c2_lowers_the_margin():
    assert model.Loop(ICP, KVCO, R1, C1, 2.3e-12).phase_margin_deg() < hand_loop().phase_margin_deg() - 5


def continuous_step(loop, cycles):
    """Edge error after a reference step of 1, from E(s) of the continuous loop."""
    c1, c2, r1 = loop.c1, loop.c2, loop.r1
    k = loop.detector_gain * 2 * math.pi * loop.gain / loop.divider
    numerator = np.array([k * r1 * c1, k])
    denominator = np.array([r1 * c1 * c2, c1 + c2, 0, 0])
    system = signal.TransferFunction(denominator, np.polyadd(denominator, numerator))
    times = np.arange(cycles) * model.REFERENCE_PERIOD
    _, response = signal.step(system, T=times)
    return response


def test_sampled_step_follows_the_continuous_loop():
    step = 0.2e-9
    errors = model.step_response(step, ICP, KVCO, R1, C1, 2.3e-12, cycles=120)
    expected = -step * continuous_step(model.Loop(ICP, KVCO, R1, C1, 2.3e-12), 120)
    assert errors[0] == pytest.approx(-step, rel=1e-3)
    assert np.max(np.abs(errors - expected)) < 0.06 * step


def test_step_sign_and_gain():
    step = 0.2e-9
    later = model.step_response(step, ICP, KVCO, R1, C1, 2.3e-12, cycles=120)
    earlier = model.step_response(-step, ICP, KVCO, R1, C1, 2.3e-12, cycles=120)
    assert earlier[0] > 0 > later[0]
    assert np.allclose(later, -earlier, atol=0.02 * step)
    # Half the gain leaves a response far from the nominal continuous one
    half = model.step_response(step, ICP, KVCO / 2, R1, C1, 2.3e-12, cycles=120)
    expected = -step * continuous_step(model.Loop(ICP, KVCO, R1, C1, 2.3e-12), 120)
    assert np.max(np.abs(half - expected)) > 0.15 * step
    assert abs(later[-1]) < 0.1 * step


# Leeson's form and the jitter integral

def test_leeson_against_hand_value():
    # 2FkT/Ps = 1.6568e-17, (f0/(2 Q df))^2 = 120^2, so L = 10 log(1.6568e-17 x 14401) = -126.22 dBc/Hz
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2) == pytest.approx(-126.22, abs=0.01)
    # A flicker corner at the offset adds 3.01 dB, and half the Q adds close to 6.02 dB
    assert model.leeson(1e6, 2.4e9, 10, 1e-3, 2, flicker_corner_hz=1e6) == pytest.approx(-123.21, abs=0.01)
    assert model.leeson(1e6, 2.4e9, 5, 1e-3, 2) - model.leeson(1e6, 2.4e9, 10, 1e-3, 2) == pytest.approx(6.02, abs=0.01)


def test_jitter_of_a_flat_floor():
    # 2 x 1e-10 x (50 MHz - 10 kHz) = 9.998e-3 rad^2, so 0.09999 rad / (2 pi 2.4 GHz) = 6.631 ps
    offsets = np.logspace(4, math.log10(50e6), 400)
    assert model.jitter_rms(offsets, np.full(offsets.size, -100.0)) == pytest.approx(6.631e-12, rel=1e-3)


def test_jitter_of_a_falling_spectrum():
    # L = A / f^2 with A = 100 Hz integrates to A (1/10 kHz - 1/50 MHz) = 9.998e-3, so the phase
    # variance is 1.9996e-2 rad^2 and the jitter 0.14141 rad / (2 pi 2.4 GHz) = 9.378 ps
    offsets = np.logspace(4, math.log10(50e6), 2000)
    level = 10 * np.log10(100 / offsets ** 2)
    assert model.jitter_rms(offsets, level) == pytest.approx(9.378e-12, rel=5e-3)


def test_jitter_refuses_bad_spectra():
    offsets = np.logspace(4, math.log10(50e6), 50)
    with pytest.raises(ModelError):
        model.jitter_rms(offsets[:-10], np.full(40, -100.0))
    with pytest.raises(ModelError):
        model.jitter_rms(offsets, np.full(49, -100.0))
    level = np.full(50, -100.0)
    level[7] = np.nan
    with pytest.raises(ModelError):
        model.jitter_rms(offsets, level)


def test_output_noise_in_band_and_out_of_band():
    loop = model.Loop(ICP, KVCO, R1, C1, 2.3e-12)
    pump = 1e-22
    # In band the pump's noise reaches the output as i^2 N^2 / Kd^2, halved for L
    inside = model.output_phase_noise(loop, [1e3], [pump], [0.0], [-300.0])[0]
    assert inside == pytest.approx(10 * math.log10(pump * 24 ** 2 / loop.detector_gain ** 2 / 2), abs=0.05)
    # In band R1's series noise reaches vctrl through C1 alone, as vn^2 (w C1)^2
    resistor = 1e-16
    through_c1 = resistor * (2 * math.pi * 1e3 * C1) ** 2
    inside = model.output_phase_noise(loop, [1e3], [0.0], [resistor], [-300.0])[0]
    assert inside == pytest.approx(10 * math.log10(through_c1 * 24 ** 2 / loop.detector_gain ** 2 / 2), abs=0.05)
    # Far out the free oscillator's noise passes unchanged
    outside = model.output_phase_noise(loop, [200e6], [pump], [0.0], [-120.0])[0]
    assert outside == pytest.approx(-120.0, abs=0.05)


def test_supply_jitter_against_hand_value():
    # 150 kHz peak at 10 MHz is 0.015 rad peak, so 2 x 0.015 / (2 pi 2.4 GHz) = 1.989 ps pk-pk
    narrow = model.Loop(1e-9, KVCO, R1, C1, 2.3e-12)
    assert model.supply_jitter_pp(narrow, 150e3, 10e6) == pytest.approx(1.989e-12, rel=1e-3)
    # A 2 MHz loop passes the tone through its error transfer, which peaks a little above 1
    loop = model.Loop(ICP, KVCO, R1, C1, 2.3e-12)
    ratio = model.supply_jitter_pp(loop, 150e3, 10e6) / 1.989e-12
    assert ratio == pytest.approx(abs(loop.error(2j * math.pi * 10e6)), rel=1e-3)
    with pytest.raises(ModelError):
        model.supply_jitter_pp(loop, 150e3, 0.0)


# Oscillator fit

def band(**changes):
    values = dict(low_v=0.45, park_v=1.0, high_v=1.5, low_hz=2.45e9, park_hz=2.40e9, high_hz=2.36e9, gain=-100e6)
    values.update(changes)
    return model.Band(**values)


def test_band_fit_passes_through_its_points():
    fit = band()
    assert fit.frequency(0.45) == pytest.approx(2.45e9)
    assert fit.frequency(1.0) == pytest.approx(2.40e9)
    assert fit.frequency(1.5) == pytest.approx(2.36e9)
    assert fit.gain_at(1.0) == pytest.approx(-100e6)
    voltages = np.linspace(0.45, 1.5, 200)
    assert np.all(np.diff([fit.frequency(v) for v in voltages]) < 0)
    assert fit.vctrl_for(2.42e9) < 1.0 < fit.vctrl_for(2.38e9)
    assert fit.frequency(fit.vctrl_for(2.38e9)) == pytest.approx(2.38e9)
    assert fit.vctrl_for(2.50e9) is None


def test_band_refuses_a_rising_curve():
    with pytest.raises(ModelError):
        band(low_hz=2.35e9)
    with pytest.raises(ModelError):
        band(gain=100e6)
    with pytest.raises(ModelError):
        band(park_hz=float("nan"))


def table_of(parks, step_reach=40e6):
    return {"corner": "typical", "park_v": 1.0, "window_v": [0.45, 1.5], "band_hz": list(parks),
            "band_low_hz": [f + step_reach for f in parks], "band_high_hz": [f - step_reach for f in parks],
            "gain_hz_per_v": [-100e6] * len(parks)}


def test_table_refuses_missing_or_short_columns(tmp_path):
    parks = [2.56e9 - 22e6 * k for k in range(16)]
    model.Oscillator.from_table(table_of(parks))
    broken = table_of(parks)
    del broken["gain_hz_per_v"]
    with pytest.raises(ModelError):
        model.Oscillator.from_table(broken)
    with pytest.raises(ModelError):
        model.Oscillator.from_table(table_of(parks[:15]))
    garbled = tmp_path / "oscillator.json"
    garbled.write_text(json.dumps(table_of(parks))[:-40])
    with pytest.raises(ModelError):
        model.Oscillator.load(garbled)
    with pytest.raises(ModelError):
        model.Oscillator.load(tmp_path / "absent.json")


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_committed_tables_read(corner):
    oscillator = model.Oscillator.load(model.CASES / f"oscillator_{corner}.json")
    parks = oscillator.park_frequencies()
    assert all(a > b for a, b in zip(parks, parks[1:]))


# Band search and cold start

def test_count_window():
    # 2.4 GHz over 256 reference cycles through div8 is 768 counts, give or take the phase
    counts = {model.count_in(2.4e9, phase)[0] for phase in np.linspace(0, 0.99, 20)}
    assert counts <= {767, 768, 769} and 768 in counts
    assert model.count_in(2.4e9 + 3.125e6, 0.5)[0] == 769


def test_search_keeps_bits_above_the_threshold():
    parks = [2.56e9 - 22e6 * k for k in range(16)]
    code, counts, _ = model.band_search(parks)
    # The lowest band whose count exceeds 764 (2.3875 GHz) is code 7 at 2.406 GHz
    assert code == 7
    assert set(counts) == {8, 4, 6, 7}
    # Bands in the other order, as a search of the wrong sign would see them, end elsewhere
    assert model.band_search(parks[::-1])[0] != 7


def narrow_oscillator(parks, reach):
    return model.Oscillator.from_table(table_of(parks, reach))


def test_cold_start_locks_inside_the_limit():
    oscillator = model.Oscillator.load(model.CASES / "oscillator_typical.json")
    pump = model.Pump.ideal(100e-6)
    result = model.cold_start(oscillator, pump, (17e3, 30e-12, 2.3e-12))
    assert not result.retried
    search_end = model.STARTUP_WAIT + 4 * model.TRIAL_TIME
    assert search_end + model.QUALIFY * model.REFERENCE_PERIOD < result.lock_time < 25e-6


def test_cold_start_retries_toward_the_count():
    # Bands that reach only 5 MHz from park, with 2.4 GHz 9 MHz below the selected band's park
    parks = [2.409e9 + 22e6 * (7 - k) for k in range(16)]
    oscillator = narrow_oscillator(parks, 5e6)
    result = model.cold_start(oscillator, model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12))
    assert result.search_code == 7
    assert result.retried and result.code == 8
    assert math.isinf(result.lock_time)


def test_cold_start_retry_that_locks():
    # Band 7 (2.421 GHz, counted 774) misses 2.4 GHz and band 8 (2.386 GHz, counted 763) reaches it
    parks = [2.421e9 + 35e6 * (7 - k) for k in range(16)]
    oscillator = narrow_oscillator(parks, 20e6)
    result = model.cold_start(oscillator, model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12))
    assert result.search_code == 7 and result.retried and result.code == 8
    assert math.isfinite(result.lock_time)
    assert result.lock_time > model.STARTUP_WAIT + 4 * model.TRIAL_TIME + model.TIMEOUT


def test_pump_currents():
    pump = model.Pump([0.45, 1.0, 1.5], [90e-6, 100e-6, 95e-6], [105e-6, 100e-6, 98e-6], 1.8)
    assert pump.current(1.0, 1) == pytest.approx(100e-6)
    assert pump.current(0.45, -1) == pytest.approx(-105e-6)
    assert pump.current(1.8, 1) == pytest.approx(0.0)
    assert pump.current(0.1, -1) == pytest.approx(0.0)
    with pytest.raises(ModelError):
        model.Pump([1.0, 0.45], [1e-4, 1e-4], [1e-4, 1e-4])


# Bench output

def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", model.ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_refuses_missing_values():
    bench = load_bench()
    assert bench.required({"a": 1.0, "b": 2.0}, ["a", "b"], "run") == [1.0, 2.0]
    with pytest.raises(bench.BenchError):
        bench.required({"a": 1.0}, ["a", "b"], "run")


def test_preset_response_signs():
    late = model.preset_response(0.0, 1e-9, ICP, KVCO, R1, C1, 2.3e-12, cycles=200)
    assert late[0] == pytest.approx(1e-9, rel=2e-3)
    assert abs(late[-1]) < 0.01e-9
    # 50 mV above lock is 5 MHz slow, so the feedback edges fall behind first
    slow = model.preset_response(0.05, 0.0, ICP, KVCO, R1, C1, 2.3e-12, cycles=60)
    fast = model.preset_response(-0.05, 0.0, ICP, KVCO, R1, C1, 2.3e-12, cycles=60)
    assert slow[10] > 0 > fast[10]
    with pytest.raises(ModelError):
        model.preset_response(0.0, -12e-9, ICP, KVCO, R1, C1, 2.3e-12)


def test_parabola_slope():
    # f = 2.4 GHz - 80 MHz/V (v - 1) - 40 MHz/V^2 (v - 1)^2 has slope -80 MHz/V at park, 1 V
    def f(v):
        return 2.4e9 - 80e6 * (v - 1) - 40e6 * (v - 1) ** 2
    assert model.parabola_slope(0.45, 1.0, 1.5, f(0.45), f(1.0), f(1.5)) == pytest.approx(-80e6, rel=1e-9)
    assert model.parabola_slope(0.5, 1.0, 1.5, f(0.5), f(1.0), f(1.5)) == pytest.approx(-80e6, rel=1e-9)


def test_cold_start_fails_past_the_last_band():
    # Every band is above 2.4 GHz, so the search ends on code 15 and no band lies beyond it
    parks = [2.80e9 - 22e6 * k for k in range(16)]
    result = model.cold_start(narrow_oscillator(parks, 20e6), model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12))
    assert result.search_code == 15 and result.retried
    assert math.isinf(result.lock_time)


def pulses(time, pairs):
    """A 1.8 V signal high between each (rise, fall), with 20 ps edges."""
    signal = np.zeros_like(time)
    for rise, fall in pairs:
        signal += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) * np.clip((fall - time) / 20e-12 + 0.5, 0, 1)
    return 1.8 * signal


def test_on_time_overlap():
    bench = load_bench()
    time = np.arange(0, 30e-9, 1e-12)
    up = pulses(time, [(5.0e-9, 5.2e-9), (15.0e-9, 15.2e-9)])
    dn = pulses(time, [(5.05e-9, 5.21e-9), (15.05e-9, 15.21e-9)])
    # The later rise is DN's and the earlier fall UP's, so both are on for 150 ps, in either order
    assert bench.overlap(time, up, dn, 0.9, 10e-9) == pytest.approx(150e-12, abs=1e-12)
    assert bench.overlap(time, dn, up, 0.9, 10e-9) == pytest.approx(150e-12, abs=1e-12)
    # Pulses that miss each other give a negative overlap, which the bench refuses
    late = pulses(time, [(15.3e-9, 15.5e-9)])
    assert bench.overlap(time, up, late, 0.9, 10e-9) < 0
    with pytest.raises(ValueError):
        bench.overlap(time, up, np.zeros_like(time), 0.9, 10e-9)
    with pytest.raises(ValueError):
        bench.overlap(time, up, pulses(time, [(15.0e-9, 40e-9)]), 0.9, 10e-9)


# Bands measured at park alone

def park_only(oscillator, keep):
    """The oscillator's table with the window ends and gain of every band outside keep left out."""
    table = {"corner": oscillator.corner, "park_v": oscillator.park_v, "window_v": list(oscillator.window_v),
             "band_hz": oscillator.park_frequencies()}
    for name, attribute in (("band_low_hz", "low_hz"), ("band_high_hz", "high_hz"), ("gain_hz_per_v", "gain")):
        table[name] = [getattr(band, attribute) if code in keep else None for code, band in enumerate(oscillator.bands)]
    return model.Oscillator.from_table(table)


def test_table_reads_a_band_at_park_alone():
    parks = [2.56e9 - 22e6 * k for k in range(16)]
    table = table_of(parks)
    table["band_low_hz"][3] = table["band_high_hz"][3] = table["gain_hz_per_v"][3] = None
    oscillator = model.Oscillator.from_table(table)
    assert isinstance(oscillator.bands[3], model.ParkBand)
    assert oscillator.park_frequencies() == pytest.approx(parks)
    assert oscillator.shifted(1e6).park_frequencies()[3] == pytest.approx(parks[3] + 1e6)
    with pytest.raises(model.MissingBand) as missing:
        oscillator.bands[3].frequency(1.0)
    assert missing.value.code == 3
    # A band with one end but not the other is refused
    table["band_low_hz"][3] = parks[3] + 40e6
    with pytest.raises(ModelError):
        model.Oscillator.from_table(table)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_searched_bands_carry_the_whole_cold_start_sweep(corner):
    oscillator = model.Oscillator.load(model.CASES / f"oscillator_{corner}.json")
    searched = model.searched_codes(oscillator)
    assert 1 <= len(searched) <= 4
    parts, pump = (20e3, 26e-12, 2.04e-12), model.Pump.ideal(109e-6)
    worst, results = model.cold_start_sweep(oscillator, pump, parts)
    assert {item[3].search_code for item in results} == searched
    partial_worst, partial = model.cold_start_sweep(park_only(oscillator, searched), pump, parts)
    assert [item[3] for item in partial] == [item[3] for item in results]
    assert partial_worst[3].lock_time == worst[3].lock_time


def test_cold_start_asks_for_a_band_that_a_retry_reaches():
    # As in the retry that locks: band 7 misses 2.4 GHz and the retry goes to band 8
    parks = [2.421e9 + 35e6 * (7 - k) for k in range(16)]
    oscillator = narrow_oscillator(parks, 20e6)
    assert model.band_search(parks)[0] == 7
    with pytest.raises(model.MissingBand) as missing:
        model.cold_start(park_only(oscillator, {7}), model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12))
    assert missing.value.code == 8
    result = model.cold_start(park_only(oscillator, {7, 8}), model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12))
    assert result.retried and result.code == 8 and math.isfinite(result.lock_time)


def test_bench_table_of_bands_at_park():
    bench = load_bench()

    class Setup:
        corner, vdd = "typical", 1.8

    parks = [2.56e9 - 22e6 * k for k in range(16)]
    table = bench.oscillator_table(Setup, parks, 1.0, {7: (parks[7] + 40e6, parks[7] - 40e6)}, shape=1.5)
    oscillator = model.Oscillator.from_table(table)
    assert [code for code, band in enumerate(oscillator.bands) if isinstance(band, model.Band)] == [7]
    low, high = table["window_v"]
    slope = model.parabola_slope(low, 1.0, high, parks[7] + 40e6, parks[7], parks[7] - 40e6)
    assert oscillator.bands[7].gain == pytest.approx(1.5 * slope)


def test_bench_measures_a_band_that_a_retry_reaches(monkeypatch):
    # Band 7 misses 2.4 GHz and its retry goes to band 8, which the bench then measures
    bench = load_bench()

    class Setup:
        corner, vdd = "typical", 1.8

    parks = [2.421e9 + 35e6 * (7 - k) for k in range(16)]
    every = {code: (park + 20e6, park - 20e6) for code, park in enumerate(parks)}
    asked = []

    def curves(setup, codes, tag, lock_code=None):
        asked.extend(codes)
        return {code: every[code] for code in codes}, {}

    monkeypatch.setattr(bench, "oscillator_curves", curves)
    pump, parts, notes = model.Pump.ideal(100e-6), (17e3, 30e-12, 2.3e-12), []
    ends = {7: every[7]}
    worst, results, table, oscillator = bench.cold_start_sweep(Setup, parks, 1.0, ends, 1.0, pump, parts, notes.append)
    assert 8 in asked and set(ends) == {7} | set(asked)
    assert any("band 8" in note for note in notes)
    full = model.Oscillator.from_table(bench.oscillator_table(Setup, parks, 1.0, every))
    assert [item[3] for item in results] == [item[3] for item in model.cold_start_sweep(full, pump, parts)[1]]
