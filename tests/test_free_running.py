"""Deck and measurement of the free-running bench, from the PLL netlist and synthetic clocks."""

import numpy as np
import pytest

from mazik import free_running

VDD = 1.8


def square(rate, stop=200e-9, step=5e-12, jitter=None):
    """A rail-to-rail clock of the given rate, its cycles stretched by the jitter list in turn."""
    scale = np.arange(0, stop, step)
    edges, time, k = [], 0.0, 0
    while time < stop:
        edges.append(time)
        time += (1 + (jitter[k % len(jitter)] if jitter else 0)) / rate
        k += 1
    phase = np.searchsorted(edges, scale, side="right") - 1
    starts = np.array(edges)[phase]
    lengths = np.diff(np.append(edges, time))[phase]
    return scale, np.where(scale - starts < lengths / 2, VDD, 0.0)


def test_still_netlist_holds_the_tank_and_keeps_every_block():
    text = free_running.NETLIST.read_text()
    still = free_running.still_pll(text)
    assert ".subckt mazik_pll_still " in still
    assert "vhold_p tank_p vss 0" in still and "vhold_n tank_n vss 0" in still
    for line in text.splitlines():
        if line.startswith(("x", "c")):
            assert line in still


def test_drive_replaces_only_the_divider():
    still = free_running.still_pll(free_running.NETLIST.read_text(), drive=(4.4e9, 0.4))
    assert "mazik_cml_div2" not in still.split(".subckt mazik_pll_still")[1]
    assert "xbuffer_feedback i_p i_n" in still
    assert "sin({vdd - 0.16} 0.2 4.4e+09)" in still


def test_a_netlist_without_the_oscillator_is_refused():
    with pytest.raises(free_running.BenchError):
        free_running.still_pll(free_running.NETLIST.read_text().replace("xvco ", "xother "))


def test_clean_clock_rate_and_spread():
    scale, signal = square(300e6)
    found = free_running.node_figures(scale, signal, VDD / 2, 20e-9, 0.72)
    assert found["mhz"] == pytest.approx(300, rel=1e-3)
    assert found["spread"] < 0.01
    assert found["edges"] >= 50


def test_erratic_clock_spread():
    scale, signal = square(300e6, jitter=[0.0, 0.3, -0.2])
    found = free_running.node_figures(scale, signal, VDD / 2, 20e-9, 0.72)
    assert found["spread"] == pytest.approx(0.5, rel=0.05)


def test_a_node_at_rest_or_short_of_the_rails_does_not_count():
    scale = np.arange(0, 100e-9, 5e-12)
    assert free_running.node_figures(scale, np.full_like(scale, 0.14), VDD / 2, 20e-9, 0.72)["mhz"] == 0
    small = VDD / 2 + 0.3 * np.sin(2 * np.pi * 1e9 * scale)
    found = free_running.node_figures(scale, small, VDD / 2, 20e-9, 0.72)
    assert found["mhz"] == 0 and found["edges"] == 0


def test_division_of_a_chain_that_follows():
    scale, cml = square(4.4e9, stop=120e-9, step=2e-12)
    columns = {"v(xpll.i_p)": cml - VDD / 2, "v(xpll.i_n)": np.zeros_like(cml),
               "v(xpll.feedback_p)": cml}
    for name, rate in (("v(xpll.div4)", 2.2e9), ("v(div8)", 1.1e9), ("v(xpll.fb)", 1.1e9 / 3), ("v(fb_clk)", 1.1e9 / 3)):
        columns[name] = square(rate, stop=120e-9, step=2e-12)[1]
    columns[free_running.WIDE] = np.where(scale > 70e-9, VDD, 0.0)
    found = free_running.figures(scale, columns, VDD)
    assert found["phase_wide_high_fraction"] == pytest.approx(0.5, abs=0.01)
    assert found["div8_mhz"] == pytest.approx(1100, rel=1e-3)
    assert found["div8_division"] == pytest.approx(2, rel=1e-3)
    assert found["fb_division"] == pytest.approx(3, rel=1e-3)
    assert found["fb_clk_division"] == pytest.approx(1, rel=1e-3)
