"""Device voltages over a cycle and the ripple of a tone."""

import numpy as np
import pytest

from mazik import stress
from mazik.vco import tone

LIBRARY = """
* two levels, a continuation line and kit passives
.subckt inner a b vdd vss
xn a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp mid b vdd
+ vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr a vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends inner
.subckt outer p n vdd vss
xone p n vdd vss inner
xtwo n p vdd vss inner
xc p n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends outer
"""


def flattened():
    return stress.flatten(stress.subcircuits(LIBRARY), "xtop tank_p tank_n supply 0 outer")


# Netlist

def test_flatten_maps_ports_and_names_inner_nodes():
    devices = {device.name: device for device in flattened()}
    assert sorted(devices) == ["xtop.xone.xn", "xtop.xone.xp", "xtop.xtwo.xn", "xtop.xtwo.xp"]
    assert devices["xtop.xone.xn"].nodes == {"d": "tank_p", "g": "tank_n", "s": "xtop.xone.mid", "b": "0"}
    assert devices["xtop.xtwo.xn"].nodes["d"] == "tank_n"
    assert devices["xtop.xtwo.xp"].nodes == {"d": "xtop.xtwo.mid", "g": "tank_p", "s": "supply", "b": "supply"}
    assert stress.nodes(flattened()) == ["supply", "tank_n", "tank_p", "xtop.xone.mid", "xtop.xtwo.mid"]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        stress.flatten(stress.subcircuits(LIBRARY), "xtop a b c 0 absent")


def test_wrong_node_count_fails():
    with pytest.raises(ValueError, match="ports"):
        stress.flatten(stress.subcircuits(LIBRARY), "xtop a b c outer")


# Largest voltages

PHASE = np.linspace(0, 4 * np.pi, 801)


def nfet(name, d, g, s, b):
    return stress.Device(name, "sky130_fd_pr__nfet_01v8", {"d": d, "g": g, "s": s, "b": b})


def pfet(name, d, g, s, b):
    return stress.Device(name, "sky130_fd_pr__pfet_01v8", {"d": d, "g": g, "s": s, "b": b})


def test_known_oxide_and_drain_voltages():
    # gate at 1.5 V, drain swinging 0.4 to 2.0 V, source at 0.2 V
    columns = {"gate": np.full(PHASE.shape, 1.5), "drain": 1.2 + 0.8 * np.sin(PHASE),
               "source": np.full(PHASE.shape, 0.2)}
    found = stress.worst(columns, [nfet("switch", "drain", "gate", "source", "0")])
    assert found["oxide"].volts == pytest.approx(1.5, abs=1e-3)
    assert found["drain"].volts == pytest.approx(1.8, abs=1e-3)
    assert found["junction"].volts == pytest.approx(2.0, abs=1e-3)
    assert found["forward"].volts == pytest.approx(-0.2, abs=1e-3)


def test_oxide_takes_gate_below_channel():
    # a varactor: gate on a tank swinging to -0.5 V, channel and well at 1.4 V
    columns = {"tank": 0.5 * np.sin(PHASE), "vctrl": np.full(PHASE.shape, 1.4)}
    found = stress.worst(columns, [pfet("varactor", "vctrl", "tank", "vctrl", "vctrl")])
    assert found["oxide"].volts == pytest.approx(1.9, abs=1e-3)
    assert found["drain"].volts == pytest.approx(0.0)


def test_forward_bias_sign_follows_the_device():
    # a pfet drain 0.3 V above its well is forward-biased; an nfet drain at the same level is not
    columns = {"high": np.full(PHASE.shape, 1.3), "well": np.full(PHASE.shape, 1.0), "low": np.zeros(PHASE.shape)}
    p_found = stress.worst(columns, [pfet("p", "high", "low", "high", "well")])
    n_found = stress.worst(columns, [nfet("n", "high", "low", "high", "well")])
    assert p_found["forward"].volts == pytest.approx(0.3)
    assert n_found["forward"].volts == pytest.approx(-0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_named_in_either_order(order):
    columns = {"a": 1.0 + 0.9 * np.sin(PHASE), "b": 1.0 + 0.5 * np.sin(PHASE), "g": np.zeros(PHASE.shape)}
    devices = [nfet("large", "a", "g", "0", "0"), nfet("small", "b", "g", "0", "0")][::order]
    found = stress.worst(columns, devices)
    assert found["oxide"] == stress.Worst(pytest.approx(1.9, abs=1e-3), "large")
    assert found["drain"].device == "large"


def test_unsaved_node_fails():
    with pytest.raises(ValueError, match="not saved"):
        stress.worst({"a": np.zeros(5)}, [nfet("n", "a", "missing", "0", "0")])


def test_garbled_node_fails():
    columns = {"a": np.array([0.0, np.nan, 0.0]), "g": np.zeros(3)}
    with pytest.raises(ValueError, match="non-finite"):
        stress.worst(columns, [nfet("n", "a", "g", "0", "0")])


def test_unequal_columns_fail():
    with pytest.raises(ValueError):
        stress.worst({"a": np.zeros(3), "g": np.zeros(4)}, [nfet("n", "a", "g", "0", "0")])


# Ripple

F0 = 2.4e9


def uneven_time(periods, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, periods * 60) / (F0 * 60)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_tones_at_f0_and_twice_f0():
    time = uneven_time(30)
    signal = 1.0 + 0.004 * np.sin(2 * np.pi * F0 * time + 0.3) + 0.045 * np.cos(4 * np.pi * F0 * time)
    assert tone(time, signal, 2 * F0) == pytest.approx(0.045, rel=0.01)
    assert tone(time, signal, F0) == pytest.approx(0.004, rel=0.03)


def test_tone_ignores_drift_and_other_tones():
    time = uneven_time(30)
    signal = 0.9 + 2e6 * time + 0.02 * np.sin(4 * np.pi * F0 * time)
    assert tone(time, signal, 2 * F0) == pytest.approx(0.02, rel=0.02)
    assert tone(time, signal, 3 * F0) < 0.001


def test_short_record_fails():
    time = uneven_time(3)
    with pytest.raises(ValueError, match="whole periods"):
        tone(time, np.sin(2 * np.pi * F0 * time), F0)


def test_sparse_samples_fail():
    time = np.arange(0, 20 / F0, 1 / (4 * F0))
    with pytest.raises(ValueError, match="sparse"):
        tone(time, np.sin(2 * np.pi * F0 * time), 2 * F0)


def test_garbled_waveform_fails():
    time = uneven_time(10)
    signal = np.sin(2 * np.pi * F0 * time)
    signal[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tone(time, signal, F0)
    with pytest.raises(ValueError, match="increase"):
        tone(time[::-1], np.sin(2 * np.pi * F0 * time), F0)
