"""Model of errors and noise"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from louvik import model
from louvik.model import ModelError, Parameters

CASES = Path(__file__).parent / "cases"


def parameters(transfer=(0.0, 1.0, 0.0, 0.0, 0.0, 0.0), pedestal=(0.0, 0.0, 0.0, 0.0)):
    return Parameters(list(transfer), list(pedestal), follower_gm=75e-6, follower_current=2.5e-6,
                      sampling_capacitance=1.8e-12, load_capacitance=4.0e-12, gate_coupling=0.03,
                      temperature=27.0, netlist="schematic")


def test_ktc_of_one_picofarad():
    print("model: 2kT/C of 1 pF at 27 C and at 85 C")
    assert math.sqrt(model.sampling_noise(1e-12, 27.0)) == pytest.approx(91.04e-6, rel=1e-3)
    assert model.sampling_noise(1e-12, 85.0) == pytest.approx(2 * 4.944e-21 / 1e-12, rel=1e-3)


def test_follower_noise_and_slope_factor():
    print("model: 2nkT/CL and n from gm")
    assert model.follower_noise(1.5, 3e-12, 27.0) == pytest.approx(1.5 * model.sampling_noise(3e-12, 27.0))
    thermal_voltage = model.thermal_energy(27.0) / model.ELECTRON
    assert model.slope_factor(2.5e-6, 2.5e-6 / (1.3 * thermal_voltage), 27.0) == pytest.approx(1.3)


@pytest.mark.parametrize("c2", [0.01, -0.01])
def test_harmonics_of_a_polynomial(c2):
    print(f"model: HD2 and HD3 of a cubic with c2 = {c2}")
    c1, c3 = 0.98, -0.004
    assert model.second_harmonic(c1, c2, 1.0) == pytest.approx(c2 / (2 * c1))
    assert model.third_harmonic(c1, c3, 0.5) == pytest.approx(c3 * 0.25 / (4 * c1))

    # The spectrum of the held record agrees with the formulas
    terms = model.model_terms(parameters((0.0, c1, c2, c3, 0.0, 0.0)), count=64, signal_bin=3)
    assert terms["hd2_dbc"] == pytest.approx(20 * math.log10(abs(c2) / (2 * c1)), abs=1e-9)
    record = model.held_samples(parameters((0.0, c1, c2, c3, 0.0, 0.0)), model.sine_inputs(64, 3))
    power = model.power_spectrum(record)
    assert 10 * math.log10(power[6] / power[3]) == pytest.approx(terms["hd2_dbc"], abs=0.05)
    assert 10 * math.log10(power[9] / power[3]) == pytest.approx(terms["hd3_dbc"], abs=0.05)


def test_pedestal_adds_to_the_transfer():
    print("model: a cubic pedestal moves HD3 and leaves the static term")
    plain = model.model_terms(parameters((0.0, 1.0, 0.0, -0.001, 0.0, 0.0)))
    injected = model.model_terms(parameters((0.0, 1.0, 0.0, -0.001, 0.0, 0.0), (1e-3, 0.0, 0.0, -0.003)))
    assert injected["static_hd3_dbc"] == pytest.approx(plain["static_hd3_dbc"])
    assert injected["hd3_dbc"] == pytest.approx(plain["hd3_dbc"] + 20 * math.log10(4), abs=1e-6)


def test_slew_time_of_a_step():
    print("model: 1 V at 2.5 uA into 4 pF slews in 1.6 us")
    assert model.slew_time(1.0, 2.5e-6, 4e-12) == pytest.approx(1.6e-6)
    assert model.slew_time(-1.0, 2.5e-6, 4e-12) == pytest.approx(1.6e-6)
    assert model.settling_constant(4e-12, 75e-6) == pytest.approx(53.3e-9, rel=1e-3)


def test_settling_residue_grows_with_less_time():
    print("model: a step that slews leaves more residue than one that does not")
    slewing = model.settling_residue(1.0, 2.5e-6, 75e-6, 4e-12, time=2.5e-6)
    linear = model.settling_residue(0.01, 2.5e-6, 75e-6, 4e-12, time=2.5e-6)
    assert slewing > linear > 0.0
    assert model.settling_residue(-0.01, 2.5e-6, 75e-6, 4e-12, time=2.5e-6) == pytest.approx(-linear)


def test_settling_residue_of_known_steps():
    print("model: 50 mV of linear settling after 2 us of slew, tau 100 ns")
    # Ib/gm = 50 mV, CL/gm = 100 ns and Ib/CL = 0.5 V/us, so 1.05 V slews for 2 us
    current, gm, capacitance = 2e-6, 40e-6, 4e-12
    assert model.settling_residue(1.05, current, gm, capacitance, time=2.3e-6) == \
        pytest.approx(0.05 * math.exp(-3), rel=1e-3)
    assert model.settling_residue(1.05, current, gm, capacitance, time=2.6e-6) == \
        pytest.approx(0.05 * math.exp(-6), rel=1e-3)
    assert model.settling_residue(0.02, current, gm, capacitance, time=0.5e-6) == \
        pytest.approx(0.02 * math.exp(-5), rel=1e-3)


def test_capacitances_from_the_netlist():
    print("model: Cs and CL of a small core")
    sampling, load = model.core_capacitances(CASES / "model_core.sp", "typ")
    unit = 1.5e-15 * 100 + 40e-18 * 40
    assert sampling == pytest.approx(2 * unit + 100e-15)
    assert load == pytest.approx(1.5e-15 * 200 + 40e-18 * 60 + 10e-15 + model.cmim(18.2, 18.2, 1.5e-15))
    small, _ = model.core_capacitances(CASES / "model_core.sp", "bcs")
    assert small < sampling


def test_unknown_capacitor_corner_fails():
    print("model: a capacitor corner the kit lacks")
    with pytest.raises(ModelError):
        model.core_capacitances(CASES / "model_core.sp", "nokit")


def test_missing_noise_result_fails(tmp_path):
    print("model: a noise log with no track noise, then a garbled one")
    log = tmp_path / "model_noise.log"
    log.write_text("hold_v = 5e-05\n")
    with pytest.raises(ModelError):
        model.read_echo(log, "track_v")
    log.write_text("track_v = nan\nhold_v = 5e-05\n")
    with pytest.raises(ModelError):
        model.read_echo(log, "track_v")
    with pytest.raises(ModelError):
        model.read_echo(tmp_path / "none.log", "track_v")


def write_transfer(folder):
    rows = [f"{x:g} {x:g} {1.5 + x / 2:g} {1.5 - x / 2:g}" for x in np.linspace(-1, 1, 9)]
    (folder / "transfer.txt").write_text("v-sweep vd outp outn\n" + "\n".join(rows) + "\n")


def test_missing_dc_result_fails(tmp_path):
    print("model: a DC run with no load step")
    write_transfer(tmp_path)
    with pytest.raises(ValueError):
        model.dc_results(tmp_path)


def test_dc_results_of_a_known_load_step(tmp_path):
    print("model: a load step of 2 x 20 nA that moves the output by 0.5 mV, 5 uA over the reference")
    write_transfer(tmp_path)
    # gm = 40 nA / 0.5 mV = 80 uS, and the supply feeds both followers
    rows = ["-2e-08 1.20025 1.2e-05 7.1e-06", "0 1.2 1.2e-05 7e-06", "2e-08 1.19975 1.2e-05 6.9e-06"]
    (tmp_path / "load.txt").write_text("i-sweep outp supply reference\n" + "\n".join(rows) + "\n")
    _, gm, current = model.dc_results(tmp_path)
    assert gm == pytest.approx(80e-6, rel=1e-6)
    assert current == pytest.approx(2.5e-6, rel=1e-6)


def clocked_wave(levels=model.LEVELS, pedestal=0.0, coupling=None):
    time = np.arange(0.0, 560e-6, 10e-9)
    clock = np.where((time % 10e-6) < 5e-6, 1.2, 0.0)
    vd = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = model.FIRST_LEVEL + index * model.LEVEL_SPACING
        vd[(time >= start) & (time < start + model.LEVEL_SPACING)] = level
    output = vd + np.where(clock > 0.6, 0.0, pedestal)
    gate = 0.0 * output

    # Ramp the outputs by 0.5 V in the hold after the coupling edge, the gate following
    if coupling is not None:
        hold = (time > 205e-6) & (time < 210e-6)
        output = output + np.where(hold, 0.1e6 * (time - 205e-6), 0.0)
        gate = coupling * output
    return {"time": time, "clk": clock, "vd": vd, "output": output, "gate": gate}


def test_clocked_results_of_a_known_pedestal_and_coupling():
    print("model: a held output 1 mV over the tracked one, and a gate that follows at 0.03")
    pedestal, coupling, samples = model.clocked_results(clocked_wave(pedestal=1e-3, coupling=0.03))
    assert pedestal == pytest.approx([1e-3, 0.0, 0.0, 0.0], abs=1e-9)
    assert coupling == pytest.approx(0.03, rel=1e-6)
    assert len(samples) == model.RECORD


def test_clocked_run_with_wrong_levels_fails():
    print("model: a clocked run whose levels differ from the model's")
    with pytest.raises(ModelError):
        model.clocked_results(clocked_wave(model.LEVELS * 0.5))


def test_clocked_run_with_no_coupling_step_fails():
    print("model: a clocked run whose outputs never move in hold")
    with pytest.raises(ModelError):
        model.clocked_results(clocked_wave())


def test_transistor_noise_of_a_known_record():
    print("model: 100 uV of track noise at a gain of 0.5 and 30 uV of hold noise, k = 0.03")
    samples = 0.5 * model.sine_inputs(model.RECORD, model.SIGNAL_BIN)
    figures = model.transistor_figures(samples, 100e-6, 30e-6, 0.03)
    # (0.5 x 100 uV)^2 + (30 uV)^2 = (58.31 uV)^2, over 1 - k
    noise = math.sqrt(50e-6**2 + 30e-6**2) / 0.97
    assert figures["transistor_noise_uvrms"] == pytest.approx(noise * 1e6, rel=1e-6)
    assert figures["transistor_sndr_db"] == pytest.approx(10 * math.log10(0.125 / noise**2), abs=1e-6)


def test_small_sampling_capacitor_fault_moves_the_ktc_term(tmp_path):
    print("model: the planted fault of a sampling capacitor at a third of its area, on the schematic")
    root = Path(__file__).parent.parent
    copy = tmp_path / "project"
    shutil.copytree(root / "circuits", copy / "circuits")
    shutil.copytree(root / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(root / "tests/faults/small_sampling_capacitor.patch")],
                   cwd=copy, check=True)

    sound, load = model.core_capacitances(root / "circuits/louvik_core.sp", "typ")
    faulty, faulty_load = model.core_capacitances(copy / "circuits/louvik_core.sp", "typ")
    assert faulty_load == pytest.approx(load)
    assert faulty / sound == pytest.approx(1 / 3, rel=0.02)

    # The kT/C term grows by the square root of three
    terms = [model.model_terms(Parameters([0.0, 1.0, 0.0, 0.0, 0.0, 0.0], [0.0] * 4, 75e-6, 2.5e-6,
                                          capacitance, load, 0.03, 27.0, "schematic"))
             for capacitance in (sound, faulty)]
    assert terms[1]["ktc_uvrms"] / terms[0]["ktc_uvrms"] == pytest.approx(math.sqrt(3), rel=0.02)
    assert terms[1]["follower_uvrms"] == pytest.approx(terms[0]["follower_uvrms"])
