"""The bank's Q and capacitance from its printed differential admittance."""

import math
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from mazik import spice, vco

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bank  # noqa: E402

OMEGA = 2 * math.pi * vco.TARGET


def printed(quality_of, capacitance=600e-15, skip=()):
    """A log holding every point's conductance and susceptance, with the Q that quality_of(code, end) gives."""
    lines = []
    for code in vco.CODES:
        for end in vco.WINDOW_ENDS:
            susceptance = OMEGA * capacitance
            values = {f"bank_g_{code}_{end}": susceptance / quality_of(code, end), f"bank_b_{code}_{end}": susceptance}
            lines += [f"{name} = {value:.10e}" for name, value in values.items() if name not in skip]
    return "\n".join(lines)


def test_known_quality_and_capacitance():
    found = spice.values(printed(lambda code, end: 90.0))
    result = vco.bank_quality(vco.bank_admittances(found))
    assert result["q_min"] == pytest.approx(90.0, rel=1e-6)
    assert result["capacitance"][15, "high"] == pytest.approx(600e-15, rel=1e-6)


def test_least_quality_in_either_order():
    low_first = {(0, "low"): complex(2e-4, 9e-3), (0, "high"): complex(1e-4, 9e-3)}
    low_last = dict(reversed(list(low_first.items())))
    for admittances in (low_first, low_last):
        result = vco.bank_quality(admittances)
        assert result["q_min"] == pytest.approx(45.0)
        assert result["q_min_point"] == (0, "low")


def test_point_of_least_quality_from_the_log():
    found = spice.values(printed(lambda code, end: 40.0 if (code, end) == (9, "high") else 80.0 + code))
    result = vco.bank_quality(vco.bank_admittances(found))
    assert result["q_min"] == pytest.approx(40.0, rel=1e-6)
    assert result["q_min_point"] == (9, "high")


def test_missing_value_fails():
    found = spice.values(printed(lambda code, end: 90.0, skip=("bank_g_7_high",)))
    with pytest.raises(vco.BenchError, match="bank_g_7_high"):
        vco.bank_admittances(found)


def test_lossless_or_garbled_admittance_fails():
    with pytest.raises(vco.BenchError, match="no loss"):
        vco.bank_quality({(3, "low"): complex(0.0, 9e-3)})
    with pytest.raises(vco.BenchError, match="no loss"):
        vco.bank_quality({(3, "low"): complex(-1e-5, 9e-3)})
    with pytest.raises(vco.BenchError, match="not finite"):
        vco.bank_quality({(3, "low"): complex(float("nan"), 9e-3)})
    with pytest.raises(vco.BenchError):
        vco.bank_quality({})


def test_control_prints_every_value_that_is_read():
    control = vco.bank_alone_control(SimpleNamespace(vdd=1.8))
    names = {match[1] for line in control if (match := re.match(r"print (\w+)$", line))}
    assert names == {f"bank_{part}_{code}_{end}" for part in "gb" for code in vco.CODES for end in vco.WINDOW_ENDS}
    assert "alter vbank_band3 dc=1.8" in control and "alter vbank_vctrl dc=1.4000" in control


def test_bench_fails_when_a_value_is_not_printed(monkeypatch, tmp_path, capsys):
    setup = SimpleNamespace(vdd=1.8, temp=27, corner="typical", folder=tmp_path, includes=lambda *files: "")
    log = printed(lambda code, end: 90.0, skip=("bank_b_0_low",))
    monkeypatch.setattr(spice, "run", lambda *arguments: log)
    monkeypatch.setattr(spice, "Setup", lambda *arguments, **options: setup)
    assert bank.main([]) == 1
    assert "bank_b_0_low" in capsys.readouterr().err
    monkeypatch.setattr(spice, "run", lambda *arguments: printed(lambda code, end: 90.0 - code))
    assert bank.main([]) == 0
    assert re.search(r"(?m)^q_min = 75$", capsys.readouterr().out)
