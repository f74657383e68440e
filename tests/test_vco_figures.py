"""Band coverage, overlap and reach from a tuning table."""

import math

import pytest

from mazik.vco import BenchError, figures


def table(parks, span_below=30e6, span_above=30e6):
    """Bands centred on the given park frequencies, each reaching the same distance either side."""
    return {code: {"low": {"frequency": park + span_above}, "park": {"frequency": park},
                   "high": {"frequency": park - span_below}} for code, park in enumerate(parks)}


def test_overlap_of_even_steps():
    found = figures(table([2.50e9, 2.48e9, 2.46e9]))
    # 60 MHz ranges 20 MHz apart share 40 MHz, two steps
    assert found["overlap_pct"] == pytest.approx(200)
    assert found["band_high_ghz"] == pytest.approx(2.53)
    assert found["band_low_ghz"] == pytest.approx(2.43)
    assert found["reach_below_mhz"] == pytest.approx(30)
    assert found["reversed_steps"] == 0


def test_least_overlap_is_kept_in_either_order():
    wide_first = figures(table([2.50e9, 2.45e9, 2.43e9]))
    wide_last = figures(table([2.50e9, 2.48e9, 2.43e9]))
    # a 50 MHz step leaves 10 MHz shared, 20 % of that step
    assert wide_first["overlap_pct"] == pytest.approx(20)
    assert wide_last["overlap_pct"] == pytest.approx(20)


def test_gap_is_negative():
    found = figures(table([2.50e9, 2.40e9]))
    assert found["overlap_pct"] == pytest.approx(-100 * 40e6 / 100e6)


def test_reversed_band_counts_as_no_overlap():
    found = figures(table([2.50e9, 2.48e9, 2.49e9, 2.46e9]))
    assert found["reversed_steps"] == 1
    assert found["overlap_pct"] < 0


def test_reach_takes_each_side_separately():
    bands = table([2.50e9, 2.48e9])
    bands[1]["high"]["frequency"] = 2.48e9 - 12e6
    bands[0]["low"]["frequency"] = 2.50e9 + 18e6
    found = figures(bands)
    assert found["reach_below_mhz"] == pytest.approx(12)
    assert found["reach_above_mhz"] == pytest.approx(18)


def test_missing_point_fails():
    bands = table([2.50e9, 2.48e9])
    del bands[1]["park"]
    with pytest.raises(KeyError):
        figures(bands)


def test_single_band_fails():
    with pytest.raises(ZeroDivisionError):
        figures(table([2.50e9]))


def test_nan_frequency_fails():
    bands = table([2.50e9, 2.48e9])
    bands[1]["low"]["frequency"] = math.nan
    with pytest.raises(BenchError):
        figures(bands)
