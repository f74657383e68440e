"""Impulse sensitivity, Leeson's form, pump gating, pushing demodulation and the raw reader."""

import math

import numpy as np
import pytest

from mazik import noise

F0 = 2.4e9
PERIOD = 1 / F0


def kicked_wave(shift_of, samples_per_cycle=50, drift=2e-6):
    """A tank wave that jumps in phase by shift_of(phase, sign) at each planned kick.

    The jump settles over two cycles, the amplitude dips and recovers, and the frequency drifts slowly,
    so the extraction has to leave out the recovery and fit the drift.
    """
    times, signs = noise.kick_plan(PERIOD)
    stop = times[-1] + noise.KICK_SPACING * PERIOD
    time = np.arange(0, stop, PERIOD / samples_per_cycle)
    phase = 2 * math.pi * F0 * time * (1 + drift * time / stop)
    amplitude = np.ones_like(time)
    shifts, landed = [], []
    for centre, sign in zip(times, signs):
        # phase of the kick against the rising crossing of sin before it
        landed.append(np.interp(centre, time, phase) % (2 * math.pi))
        shift = shift_of(landed[-1], sign)
        shifts.append(shift)
        after = time > centre
        settle = 1 - np.exp(-(time[after] - centre) / (0.5 * PERIOD))
        phase[after] += shift * settle
        amplitude[after] *= 1 - 0.05 * np.exp(-(time[after] - centre) / (1.5 * PERIOD))
    return time, amplitude * np.sin(phase), times, signs, np.array(shifts), np.array(landed)


def gamma(x):
    return 0.8 * np.cos(x) + 0.15 * np.sin(2 * x) + 0.1


def test_kick_shifts_recover_size_and_sign():
    charge_share = 0.01
    time, wave, times, signs, shifts, landed = kicked_wave(lambda x, s: s * charge_share * gamma(x))
    response = noise.kick_shifts(time, wave, times, PERIOD)
    assert response.period == pytest.approx(PERIOD, rel=1e-4)
    # the phase is measured from the rising crossing, where sin's phase is 0
    error = np.angle(np.exp(1j * (response.phase - landed)))
    assert np.max(np.abs(error)) < 0.02
    assert np.max(np.abs(response.shift - shifts)) < 0.03 * charge_share
    # a positive kick at phase 0 advances the wave
    first = np.argmin(np.abs(np.angle(np.exp(1j * landed[0::2]))))
    assert response.shift[0::2][first] > 0


def test_isf_from_paired_kicks():
    charge = 20e-15
    q_max = 2e-12
    time, wave, times, signs, shifts, landed = kicked_wave(lambda x, s: s * charge / q_max * gamma(x))
    response = noise.kick_shifts(time, wave, times, PERIOD)
    per_charge, nonlinearity = noise.sensitivity(response, signs, charge)
    assert nonlinearity < 0.05
    coefficients = noise.isf_fit(response.phase, per_charge)
    grid = np.linspace(0, 2 * math.pi, 50, endpoint=False)
    assert np.allclose(noise.isf_at(coefficients, grid) * q_max, gamma(grid), atol=0.03)
    assert coefficients[0] * q_max == pytest.approx(0.1, abs=0.02)


def test_large_kick_shows_as_even_part():
    time, wave, times, signs, _, _ = kicked_wave(lambda x, s: s * 0.01 * gamma(x) + 0.005)
    response = noise.kick_shifts(time, wave, times, PERIOD)
    _, nonlinearity = noise.sensitivity(response, signs, 20e-15)
    assert nonlinearity > 0.4


def test_kicks_in_a_dead_wave_are_refused():
    times, _ = noise.kick_plan(PERIOD)
    time = np.linspace(0, times[-1] + 20 * PERIOD, 20000)
    with pytest.raises(ValueError):
        noise.kick_shifts(time, 1e-3 * np.ones_like(time), times, PERIOD)


def test_leeson_white_by_hand():
    phase = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    q_max = 1e-12
    h = np.sin(phase) / q_max
    white = np.full(24, 1e-22)
    level, white_part, flicker_part = noise.leeson([1e6], h, white, np.array([1e3, 1e4]), {})
    # 0.5 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 6.3326e-13, -121.98 dBc/Hz
    assert level[0] == pytest.approx(-121.98, abs=0.01)
    assert flicker_part[0] == 0


def test_leeson_white_follows_the_cycle():
    phase = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    h = np.cos(phase) / 1e-12
    at_peak_sensitivity = 1e-22 * np.cos(phase) ** 2
    at_zero_sensitivity = 1e-22 * np.sin(phase) ** 2
    high, _, _ = noise.leeson([1e6], h, at_peak_sensitivity, np.array([1e3, 1e4]), {})
    low, _, _ = noise.leeson([1e6], h, at_zero_sensitivity, np.array([1e3, 1e4]), {})
    # mean(cos^4) = 3/8 against mean(cos^2 sin^2) = 1/8
    assert high[0] - low[0] == pytest.approx(10 * math.log10(3), abs=0.01)


def test_leeson_flicker_through_gamma_dc():
    phase = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    q_max = 1e-12
    h = (0.3 + np.sin(phase)) / q_max
    frequency = np.array([1e3, 1e4, 1e5])
    flicker = {"m1.1overf": np.outer(np.ones(24), 1e-17 / frequency)}
    white = np.full(24, 1e-30)
    _, _, flicker_part = noise.leeson([1e4], h, white, frequency, flicker)
    # 0.3^2 * 1e-21 / (2 * 1e-24 * (2 pi 1e4)^2)
    assert flicker_part[0] == pytest.approx(0.09 * 1e-21 / (2e-24 * (2 * math.pi * 1e4) ** 2), rel=1e-6)
    # the same generator on the opposite side of the tank counts the same
    _, _, mirrored = noise.leeson([1e4], -h, white, frequency, flicker)
    assert mirrored[0] == pytest.approx(flicker_part[0], rel=1e-9)


def test_leeson_refuses_mismatched_samples():
    with pytest.raises(ValueError):
        noise.leeson([1e6], np.ones(24), np.ones(12), np.array([1e3, 1e4]), {})


def test_flicker_corner():
    offsets = np.logspace(3, 7, 41)
    white = 1 / offsets ** 2
    flicker = 1e5 / offsets ** 3
    assert noise.flicker_corner(offsets, white + flicker) == pytest.approx(1e5, rel=0.02)
    assert math.isnan(noise.flicker_corner(offsets, white))


def test_gated_white_noise_counts_the_on_share():
    frequency = np.logspace(3, 10, 71)
    flat = np.full(71, 1e-24)
    spectrum = noise.gated_density(frequency, flat, np.full(71, 1e-40), 0.02)
    assert spectrum.at(1e5) == pytest.approx(0.02 * 1e-24, rel=0.02)


def test_gated_slow_noise_counts_the_square():
    frequency = np.logspace(3, 10, 71)
    slow = 1e-20 / frequency
    spectrum = noise.gated_density(frequency, slow, np.full(71, 1e-40), 0.02)
    assert spectrum.at(1e3) == pytest.approx(0.02 ** 2 * 1e-23, rel=0.02)


def test_gated_off_state_counts_its_share():
    frequency = np.logspace(3, 10, 71)
    slow_off = 1e-20 / frequency
    spectrum = noise.gated_density(frequency, np.full(71, 1e-40), slow_off, 0.1)
    assert spectrum.at(1e3) == pytest.approx(0.9 ** 2 * 1e-23, rel=0.02)


def test_gated_density_refuses_bad_input():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        noise.gated_density(frequency, np.ones(71), np.ones(71), 1.5)
    with pytest.raises(ValueError):
        noise.gated_density(frequency, np.ones(70), np.ones(71), 0.02)


def fm_wave(deviation, tone=10e6, cycles=3, drift=0.0):
    time = np.arange(0, cycles / tone, PERIOD / 50)
    phase = 2 * math.pi * F0 * time * (1 + drift * time * tone) + deviation / tone * np.sin(2 * math.pi * tone * time + 0.7)
    return time, np.sin(phase)


@pytest.mark.parametrize("deviation", [150e3, 300e3])
def test_pushing_deviation_recovered(deviation):
    time, wave = fm_wave(deviation, drift=1e-6)
    found = noise.deviation(time, wave, 10e6, PERIOD)
    assert found.deviation == pytest.approx(deviation, rel=0.01)
    assert found.frequency == pytest.approx(F0, rel=1e-5)
    assert found.error < 0.01 * deviation


def test_pushing_needs_two_tone_cycles():
    time, wave = fm_wave(150e3, cycles=1)
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.deviation(time, wave, 10e6, PERIOD)


RAW = """Title: * frozen
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xm1.1overf\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-10
\t3.0e-10

 1\t1.0e+04
\t1.0e-10
\t2.0e-10
"""


def test_raw_reader(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert np.allclose(vectors["frequency"], [1e3, 1e4])
    assert np.allclose(vectors["onoise_spectrum"], [3e-10, 2e-10])


def test_raw_reader_refuses_missing_truncated_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    truncated = tmp_path / "truncated.raw"
    truncated.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(truncated)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(RAW.replace("3.0e-10\n\n", "nan\n\n"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)
    words = tmp_path / "words.raw"
    words.write_text(RAW.replace("1.0e-10", "error"))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(words)
    other = tmp_path / "other.raw"
    other.write_text("Circuit: something else\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(other)


def test_log_interpolation():
    spectrum = noise.Spectrum(np.array([1e3, 1e5]), np.array([1e-20, 1e-22]))
    assert spectrum.at(1e4) == pytest.approx(1e-21)
    assert spectrum.at(1e6) == pytest.approx(1e-23)


def test_leeson_steered_flicker_keeps_its_sign():
    phase = np.linspace(0, 2 * math.pi, 24, endpoint=False) + math.pi / 24
    h = np.sin(phase) / 1e-12
    frequency = np.array([1e3, 1e4])
    flicker = {"tail.1overf": np.outer(np.ones(24), 1e-17 / frequency)}
    signs = {"tail.1overf": np.sign(np.sin(phase))}
    white = np.full(24, 1e-30)
    _, _, unsigned = noise.leeson([1e3], h, white, frequency, flicker)
    _, _, steered = noise.leeson([1e3], h, white, frequency, flicker, signs)
    # mean(|sin|) = 2/pi with the sign, mean(sin) = 0 without it
    expected = (2 / math.pi) ** 2 * 1e-20 / (2 * 1e-24 * (2 * math.pi * 1e3) ** 2)
    assert steered[0] == pytest.approx(expected, rel=0.01)
    assert unsigned[0] < 1e-6 * steered[0]


def test_tail_phase_noise_by_hand():
    density = noise.Spectrum(np.array([1e3, 1e8]), np.array([1e-18, 1e-18]))
    # (1e10 Hz/A)^2 * 1e-18 A^2/Hz / (2 * (1e5 Hz)^2) = 5e-9, -83.01 dBc/Hz
    level = noise.tail_phase_noise([1e5], 1e10, density)
    assert 10 * math.log10(level[0]) == pytest.approx(-83.01, abs=0.01)
    assert noise.tail_phase_noise([1e5], -1e10, density)[0] == pytest.approx(level[0])


def test_tail_density_referred_through_the_switched_gain():
    gain = np.array([0.0, 4.0, 5.0, 5.0, 4.0, 0.01, -4.0, -5.0, -5.0, -4.0])
    frequency = np.array([1e3, 1e4])
    source = np.array([2e-20, 2e-21])
    tail = {"a.1overf": np.outer(gain ** 2, source), "b.id": np.outer(gain ** 2, source / 2)}
    referred = noise.referred_density(frequency, tail, gain)
    assert np.allclose(referred.density, 1.5 * source)
    with pytest.raises(noise.NoiseError):
        noise.referred_density(frequency, tail, np.zeros(10))


def test_tail_sources_split_by_generator():
    gain = np.array([0.0, 4.0, 5.0, 5.0, 4.0, 0.01, -4.0, -5.0, -5.0, -4.0])
    frequency = np.array([1e3, 1e4])
    source = np.array([2e-20, 2e-21])
    tail = {"a.1overf": np.outer(gain ** 2, source), "b.id": np.outer(gain ** 2, 3 * source)}
    sources = noise.referred_sources(frequency, tail, gain)
    assert sorted(sources) == ["a.1overf", "b.id"]
    assert np.allclose(sources["a.1overf"].density, source)
    assert np.allclose(sources["b.id"].density, 3 * source)
    with pytest.raises(noise.NoiseError):
        noise.referred_sources(frequency, tail, np.zeros(10))


def test_leaf_generators_leave_out_device_totals():
    vectors = {name: np.ones(2) for name in [
        "frequency", "onoise_spectrum", "onoise.m.x1.mfet", "onoise.m.x1.mfet.id", "onoise.m.x1.mfet.1overf",
        "onoise_r.x2.rbody", "onoise_r.x2.rbody_thermal", "onoise_r.x2.rbody_1overf", "onoise.rcoil"]}
    assert sorted(noise.leaf_generators(vectors)) == sorted([
        "onoise.m.x1.mfet.id", "onoise.m.x1.mfet.1overf", "onoise_r.x2.rbody_thermal",
        "onoise_r.x2.rbody_1overf", "onoise.rcoil"])


def test_mean_frequency_of_a_sine():
    time = np.arange(0, 200 * PERIOD, PERIOD / 50)
    wave = np.sin(2 * math.pi * 2.41e9 * time + 0.3)
    assert noise.mean_frequency(time, wave, PERIOD) == pytest.approx(2.41e9, rel=1e-6)


def test_phase_noise_plot(tmp_path):
    offsets = np.logspace(3, 8, 11)
    path = noise.plot_phase_noise(offsets, {"pump": -100 - 10 * np.log10(offsets / 1e3)},
                                  tmp_path / "plot.png", "test", {"free": -80 - 30 * np.log10(offsets / 1e3)})
    assert path.stat().st_size > 1000
    with pytest.raises(ValueError):
        noise.plot_phase_noise(offsets, {"pump": np.zeros(5)}, tmp_path / "bad.png", "test")


def test_tail_path_takes_the_bias_and_tail_resistors_but_not_the_pair():
    taken = ["onoise.m.xbias.xcore_n_diode.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xvco.xcore.xtail_mirror.msky130_fd_pr__pfet_01v8.id",
             "onoise_r.xbias.xcore_resistor.rbody_1overf",
             "onoise_r.xvco.xcore.xtail_filter.rbody_thermal"]
    left = ["onoise.m.xvco.xcore.xpair_p0.msky130_fd_pr__pfet_01v8.1overf",
            "onoise_r.xband0_source.rbody_thermal",
            "onoise_r.xvco.xbank.xisolate.rbody_thermal"]
    assert all(noise.TAIL_PATH.search(name) for name in taken)
    assert not any(noise.TAIL_PATH.search(name) for name in left)
