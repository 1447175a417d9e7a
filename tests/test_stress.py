"""Stress bench figures"""

import numpy as np
import pytest

from louvik import stress
from louvik.netlist import Device


def make_wave(time, **nets):
    wave = {"time": np.asarray(time, dtype=float)}
    wave["avdd"] = np.full_like(wave["time"], 3.3)
    wave["dvdd"] = np.full_like(wave["time"], 1.2)
    for net, values in nets.items():
        wave[net] = np.asarray(values, dtype=float)
    return wave


def nmos(name, d, g, s, b="0"):
    return Device(name, "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": b})


def pmos(name, d, g, s, b):
    return Device(name, "sg13_hv_pmos", {"d": d, "g": g, "s": s, "b": b})


# Overstress
def test_drain_source_excess_is_counted():
    print("stress: a drain 0.2 V over AVDD")
    wave = make_wave([0, 1, 2], d=[0, 3.5, 0], g=[0, 0, 0])
    excess, when = stress.device_overstress(wave, nmos("m", "d", "g", "0"))
    assert excess == pytest.approx(0.2)
    assert when == 1


def test_gate_bulk_counts_only_with_the_channel_off():
    print("stress: a boosted gate over a conducting channel, then over an off one")
    on = make_wave([0, 1], g=[4.0, 4.0], d=[1.2, 1.2], s=[1.2, 1.2])
    off = make_wave([0, 1], g=[3.6, 3.6], d=[3.6, 3.6], s=[3.6, 3.6])
    device = nmos("m", "d", "g", "s")
    assert stress.device_overstress(on, device)[0] == pytest.approx(-0.5)
    assert stress.device_overstress(off, device)[0] == pytest.approx(0.3)


def test_pmos_well_reverse_bias_is_a_junction_figure():
    print("stress: an n-well on a boosted node")
    wave = make_wave([0, 1], top=[3.3, 4.9], g=[4.9, 4.9])
    device = pmos("m", "top", "g", "top", "top")
    reverse, when = stress.device_junction(wave, device)
    assert reverse == pytest.approx(4.9)
    assert when == 1


def test_nmos_drain_over_bulk_is_a_reverse_bias():
    print("stress: an NMOS drain 2 V over its grounded source and bulk")
    wave = make_wave([0, 1, 2], d=[0, 2.0, 0], g=[0, 0, 0])
    reverse, when = stress.device_junction(wave, nmos("m", "d", "g", "0"))
    assert reverse == pytest.approx(2.0)
    assert when == 1


# Lowest node and settling window
def test_lowest_node_names_the_net():
    print("stress: the lowest node")
    wave = make_wave([0, 1, 2], a=[0, -0.1, 0], b=[0, 0, -0.25])
    low, net, when = stress.lowest_node(wave, ["a", "b"])
    assert (low, net, when) == (pytest.approx(-0.25), "b", 2)


def test_settled_drops_the_supply_ramp():
    print("stress: the ramp is left out")
    wave = make_wave([0, 1e-6, 6e-6, 7e-6], a=[-1, -1, 0, 0])
    kept = stress.settled(wave)
    assert list(kept["time"]) == [6e-6, 7e-6]
    with pytest.raises(ValueError):
        stress.settled(make_wave([0, 1e-6], a=[0, 0]))


# Kick charge
def test_kick_charge_subtracts_the_steady_current():
    print("stress: a 10 fC kick on a 1 uA track current")
    time = np.linspace(0, 2e-6, 20001)
    current = np.full_like(time, 1e-6)
    edge = 1.5e-6
    pulse = (time >= edge) & (time < edge + 10e-9)
    current[pulse] += 1e-6
    charge = stress.kick_charge(time, current, edge)
    assert charge == pytest.approx(10e-15, rel=0.02)


# Charge drawn before turn-off
def test_edge_charge_counts_only_until_the_switch_is_off():
    print("stress: 5 fC drawn before turn-off and 20 fC after it")
    time = np.linspace(0, 2e-6, 200001)
    current = np.full_like(time, -1e-6)
    edge = 1.5e-6
    current[(time >= edge + 5e-9) & (time < edge + 10e-9)] -= 1e-6
    current[(time >= edge + 30e-9) & (time < edge + 50e-9)] -= 1e-6
    charge = stress.edge_charge(time, current, edge, edge + 20e-9)
    assert charge == pytest.approx(5e-15, rel=0.02)


def test_switch_off_time_follows_the_gate_drive():
    print("stress: gate falls from 3 V to 0 over 10 ns with the input at 1 V")
    time = np.linspace(0, 2e-6, 20001)
    edge = 1.5e-6
    gate = np.interp(time, [0, edge + 10e-9, edge + 20e-9, 2e-6], [3.0, 3.0, 0.0, 0.0])
    wave = {"time": time, "gate": gate, "sampled": np.full_like(time, 0.9), "in": np.full_like(time, 1.0)}
    off = stress.switch_off_time(wave, "gate", "sampled", "in", edge)
    assert off == pytest.approx(edge + 10e-9 + (3.0 - 1.3) / 3.0 * 10e-9, abs=0.2e-9)
    with pytest.raises(ValueError):
        stress.switch_off_time({**wave, "gate": np.full_like(time, 3.0)}, "gate", "sampled", "in", edge)


# Worst case over devices and sources
GATES = {"inp": ("gate", "sampled"), "inn": ("gate", "sampled")}


def figures_wave(kicks):
    time = np.arange(0.0, 3e-6 + 0.5e-9, 1e-9)
    edge = 2e-6
    columns = {"clkd": np.where(time < edge, 1.2, 0.0), "bias_end": np.full_like(time, 1.2),
               "track_forced": np.zeros_like(time), "high": np.full_like(time, 3.5),
               "higher": np.full_like(time, 3.7), "g": np.zeros_like(time),
               "inp": np.full_like(time, 1.0), "inn": np.full_like(time, 1.0),
               "gate": np.where(time < edge + 20e-9, 3.0, 0.0), "sampled": np.full_like(time, 1.0)}

    # Put each source's kick in a 10 ns pulse on a 1 uA track current
    pulse = (time > edge) & (time < edge + 10e-9)
    for column, charge in kicks.items():
        columns[column] = 1e-6 + np.where(pulse, charge / 10e-9, 0.0)
    return make_wave(time, **columns)


@pytest.mark.parametrize("swap", [False, True], ids=["second worse", "first worse"])
def test_stress_figures_take_the_worst_device(swap):
    print("stress: two devices 0.2 V and 0.4 V over AVDD, in both orders")
    devices = [nmos("m1", "high", "g", "0"), nmos("m2", "higher", "g", "0")]
    if swap:
        devices = devices[::-1]
    figures, notes = stress.stress_figures(figures_wave({"ip": 0.0, "in": 0.0}), devices,
                                           {"inp": "ip", "inn": "in"}, GATES)
    assert figures["overstress_mv"] == pytest.approx(400.0)
    assert figures["junction_v"] == pytest.approx(3.7)
    assert "overstress worst at m2" in notes[0]


@pytest.mark.parametrize("kicks", [(-12e-15, 8e-15), (8e-15, -12e-15)], ids=["inp larger", "inn larger"])
def test_stress_figures_keep_the_sign_of_the_largest_kick(kicks):
    print(f"stress: kicks of {kicks[0] * 1e15:g} and {kicks[1] * 1e15:g} fC")
    wave = figures_wave({"ip": kicks[0], "in": kicks[1]})
    figures, _ = stress.stress_figures(wave, [nmos("m", "high", "g", "0")], {"inp": "ip", "inn": "in"}, GATES)
    assert figures["kick_fc"] == pytest.approx(-12.0, abs=0.05)


# Net names of the extracted core
def test_extracted_names_flatten_below_the_core():
    print("stress: net names under the extracted core")
    assert stress.extracted_name("xdut.xcore.xswp.gate") == "xdut.xcore.xswp_gate"
    assert stress.extracted_name("xdut.xdrv.trkn") == "xdut.xdrv.trkn"
    assert stress.probe_names("xdut.xcore.sp") == ["xdut.xcore.sp"]


def test_missing_column_fails(tmp_path):
    print("stress: a wave without a needed net")
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1 1\n2 2\n")
    with pytest.raises(ValueError):
        stress.load_wave(path, ["time", "b"])


def test_either_naming_is_read(tmp_path):
    print("stress: a wave written on the extracted core")
    path = tmp_path / "wave.txt"
    path.write_text("time v(xdut.xcore.xswp_gate)\n0 0\n1 1\n2 2\n")
    wave = stress.load_wave(path, ["time", "xdut.xcore.xswp.gate"])
    assert list(wave["xdut.xcore.xswp.gate"]) == [0, 1, 2]


def test_missing_file_fails(tmp_path):
    print("stress: no wave at all")
    with pytest.raises(ValueError):
        stress.load_wave(tmp_path / "wave.txt", ["time"])
