"""XSPICE phase detector and divider of the behavioural loop, run in ngspice on digital stimulus."""

import shutil
import subprocess

import pytest

from mazik import cosim

PERIOD = 10e-9
CYCLES = 12


def run_parts(tmp_path, feedback_lead):
    """Reference and feedback at 100 MHz with the feedback leading by the given time, and a 300 MHz clock."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and these parts run only in ngspice")
    delay = 2e-9
    deck = f"""* phase detector and divider
.include "{cosim.MODELS / 'loop.sp'}"
vreference reference_source 0 pulse(0 1.8 {delay:g} 50p 50p 4.95n 10n)
vfeedback feedback_source 0 pulse(0 1.8 {delay - feedback_lead:g} 50p 50p 4.95n 10n)
vclock clock_source 0 pulse(0 1.8 1n 50p 50p 1.617n 3.333n)
ainputs [reference_source feedback_source clock_source] [reference feedback clock] threshold
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10e-12 fall_delay=10e-12)
xpfd reference feedback up dn ref_clk fb_clk phase_wide mazik_cosim_pfd
xdivider clock divided mazik_cosim_div3
rload reference_source 0 1k
.control
tran 10p {CYCLES * PERIOD:g}
eprvcd phase_wide up dn divided clock > parts.vcd
.endc
.end
"""
    (tmp_path / "parts.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return cosim.read_vcd(tmp_path / "parts.vcd")


def level_after(changes, time):
    level = 0
    for at, value in changes:
        if at <= time:
            level = value
    return level


def rises(changes, start=0.0):
    return [time for (time, level), (_, before) in zip(changes[1:], changes[:-1]) if level == 1 and before == 0
            and time >= start]


@pytest.mark.parametrize("lead, wide", [(1.5e-9, 1), (-1.5e-9, 1), (5e-9 - 0.1e-9, 1), (0.3e-9, 0), (-0.3e-9, 0),
                                        (0.0, 0)])
def test_phase_wide_flags_both_signs(tmp_path, lead, wide):
    changes = run_parts(tmp_path, lead)
    late = (CYCLES - 2) * PERIOD
    assert level_after(changes["phase_wide"], late) == wide


def test_pump_pulse_follows_the_leading_input(tmp_path):
    changes = run_parts(tmp_path, 1.5e-9)
    # The feedback leads, so DN opens first and stays longer than UP
    first_dn, first_up = rises(changes["dn"], 5e-9)[0], rises(changes["up"], 5e-9)[0]
    assert first_up - first_dn == pytest.approx(1.5e-9, abs=20e-12)


def test_divider_divides_by_three(tmp_path):
    changes = run_parts(tmp_path, 0.0)
    clock, divided = rises(changes["clock"], 20e-9), rises(changes["divided"], 20e-9)
    assert len(divided) >= 6
    periods = [b - a for a, b in zip(divided[:-1], divided[1:])]
    # adc_bridge places each edge on a time point, 10 ps apart here
    assert all(period == pytest.approx(3 * 3.333e-9, abs=30e-12) for period in periods)
    assert len(clock) == pytest.approx(3 * len(divided), abs=3)


# XSPICE models default to 1 ns of delay, so every one must set its own
DELAYS = {
    "d_and": ("rise_delay", "fall_delay"), "d_or": ("rise_delay", "fall_delay"),
    "d_nor": ("rise_delay", "fall_delay"), "d_buffer": ("rise_delay", "fall_delay"),
    "d_inverter": ("rise_delay", "fall_delay"),
    "d_dff": ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"),
    "adc_bridge": ("rise_delay", "fall_delay"), "dac_bridge": ("t_rise", "t_fall"),
    "d_osc": ("rise_delay", "fall_delay"), "d_cosim": ("delay",),
}


def models_without_delays(text):
    missing = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.replace("(", " ").split()
        if len(words) > 2 and words[0].lower() == ".model" and words[2] in DELAYS:
            missing += [f"{words[1]}.{name}" for name in DELAYS[words[2]] if f"{name}=" not in line]
    return missing


def test_every_xspice_delay_is_set():
    fit = cosim.OscillatorFit(2.6e9, (0.008, 0.016, 0.033, 0.066), 0.02, 0.95, 0.45, 1.1)
    pump = cosim.fit_pump([0.0, 0.6, 1.2, 1.8], [0.0, 1e-4, 1e-4, 1e-4], [1e-4, 1e-4, 1e-4, 0.0])
    loop = cosim.LoopSetup(fit, pump, 0.98, 0.5e-12, 1.8, "oscillator.osdi", "mazik_cosim.so", "")
    body, _ = cosim.deck(loop, 150e-6)
    text = body + "\n" + (cosim.MODELS / "loop.sp").read_text()
    assert text.count(".model") >= 15
    assert models_without_delays(text) == []
    assert models_without_delays(".model slow d_and(rise_delay=1e-12)") == ["slow.fall_delay"]


def test_loop_keeps_the_analog_truncation_tolerance():
    fit = cosim.OscillatorFit(2.6e9, (0.008, 0.016, 0.033, 0.066), 0.02, 0.95, 0.45, 1.1)
    pump = cosim.fit_pump([0.0, 0.6, 1.2, 1.8], [0.0, 1e-4, 1e-4, 1e-4], [1e-4, 1e-4, 1e-4, 0.0])
    loop = cosim.LoopSetup(fit, pump, 0.98, 0.5e-12, 1.8, "oscillator.osdi", "mazik_cosim.so", "")
    _, control = cosim.deck(loop, 150e-6)
    lines = control.splitlines()
    setting = lines.index(f"set xtrtol={cosim.TRUNCATION_TOLERANCE}")
    assert setting < next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert f"{cosim.MAX_STEP:g}" in next(line for line in lines if line.startswith("tran "))
