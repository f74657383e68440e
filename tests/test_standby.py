"""Disabled supply current: reading the operating point's print, and the deck's held controls."""

import re
from pathlib import Path

import pytest

from mazik import spice, standby


class Setup:
    folder = Path("/nonexistent")
    vdd = 1.8

    def includes(self, *files):
        return "\n".join(f'.include "{name}"' for name in files)


def test_current_is_read_in_amperes(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments: "disabled_supply_ua = 3.25e+01\n")
    assert standby.disabled_current(Setup()) == pytest.approx(32.5e-6)


def test_current_keeps_a_negative_sign(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments: "disabled_supply_ua = -2.0e+00\n")
    assert standby.disabled_current(Setup()) == pytest.approx(-2e-6)


@pytest.mark.parametrize("log", ["", "disabled_supply_ua = \n", "supply = 12\n", "disabled_supply_ua = nan\n",
                                 "Note: Transient op started\ndisabled_supply_ua = 12\n"])
def test_missing_or_garbled_print_fails(monkeypatch, log):
    monkeypatch.setattr(spice, "run", lambda *arguments: log)
    with pytest.raises(standby.BenchError):
        standby.disabled_current(Setup())


def test_every_control_is_held_low():
    deck = standby.deck(Setup())
    sources = dict(re.findall(r"(?m)^v(\w+) \w+_source 0 (\S+)$", deck))
    assert set(sources) == {"ref_in", "band0", "band1", "band2", "band3", "park", "en", "bias_en", "pump_en"}
    assert set(sources.values()) == {"0"}
    assert "netlist/pll.sp" in deck
    assert ".ic " in deck and "v(vctrl)=0" in deck
