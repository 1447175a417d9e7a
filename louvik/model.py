"""Track-and-hold model of errors and noise"""

import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from louvik.decks import DeckError, assemble, simulate
from louvik.netlist import CAPACITOR_MODELS, NetlistError, flatten, read_subcircuits, spice_number
from louvik.spectrum import harmonic_bin, power_spectrum
from louvik.waves import read_wave

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15

# cap_cmim of the kit's corner library, per um2 and per um of edge
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_EDGE = 40e-18

# Operating conditions of the model benches
AMPLITUDE = 1.0
CLOCK_PERIOD = 10e-6
SETTLING_TIME = 6e-6
READ_DELAY = 1e-6
RECORD = 32
SIGNAL_BIN = 15
SAR_LOAD_SIDE = 18.2
LOAD_STEP = 20e-9

# Clocked run, as written in benches/model_tran.sp
LEVELS = np.linspace(-1.0, 1.0, 9)
FIRST_LEVEL = 17e-6
LEVEL_SPACING = 20e-6
COUPLING_EDGE = 204.95e-6
SINE_START = 212e-6
WARM_UP = 2

DECKS = ("model_dc", "model_noise", "model_tran")


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block results that the model needs, all in SI units."""

    transfer: list
    pedestal: list
    follower_gm: float
    follower_current: float
    sampling_capacitance: float
    load_capacitance: float
    gate_coupling: float
    temperature: float
    netlist: str


# Harmonics of a polynomial transfer

def second_harmonic(c1, c2, amplitude):
    """HD2 = c2 Vi / 2c1, as an amplitude ratio."""
    return c2 * amplitude / (2.0 * c1)


def third_harmonic(c1, c3, amplitude):
    """HD3 = c3 Vi^2 / 4c1, as an amplitude ratio."""
    return c3 * amplitude**2 / (4.0 * c1)


def decibels(ratio):
    return 20.0 * math.log10(max(abs(ratio), 1e-15))


# Noise

def thermal_energy(temperature):
    return BOLTZMANN * (temperature + ZERO_CELSIUS)


def sampling_noise(capacitance, temperature):
    """2kT/Cs, differential, in V2."""
    return 2.0 * thermal_energy(temperature) / capacitance


def follower_noise(slope_factor, capacitance, temperature):
    """2nkT/CL, differential, in V2."""
    return 2.0 * slope_factor * thermal_energy(temperature) / capacitance


def slope_factor(current, gm, temperature):
    """n of weak inversion, from gm = Ib / n UT."""
    return current / (gm * thermal_energy(temperature) / ELECTRON)


def floating_gate_scale(coupling):
    """1/(1-k)^2, the noise power gain of the follower's floating gate in hold."""
    return 1.0 / (1.0 - coupling) ** 2


# Slew and settling

def slew_time(step, current, capacitance):
    """Time to slew a step at Ib/CL."""
    return abs(step) * capacitance / current


def settling_constant(capacitance, gm):
    """CL/gm of linear settling."""
    return capacitance / gm


def settling_residue(step, current, gm, capacitance, time=SETTLING_TIME):
    """Error left on one side after a step, with rising steps slewing down to Ib/gm first."""
    linear = current / gm
    tau = settling_constant(capacitance, gm)
    if step > linear:
        remaining = time - slew_time(step - linear, current, capacitance)
        return linear * math.exp(-max(remaining, 0.0) / tau)
    return step * math.exp(-time / tau)


# Held samples and their spectrum

def dc_transfer(parameters, inputs):
    """Differential held output for a steady differential input, pedestal included."""
    static = np.polynomial.polynomial.polyval(inputs, parameters.transfer)
    return static + np.polynomial.polynomial.polyval(inputs, parameters.pedestal)


def held_samples(parameters, inputs):
    """Differential held outputs for a sequence of differential inputs."""
    gain = parameters.transfer[1] + parameters.pedestal[1]

    # Each side moves by half the differential step, the two in opposite senses
    residue = np.zeros(len(inputs))
    previous = np.roll(inputs, 1)
    for index, (old, new) in enumerate(zip(previous, inputs)):
        side = 0.5 * gain * (new - old)
        positive = settling_residue(side, parameters.follower_current, parameters.follower_gm,
                                    parameters.load_capacitance)
        negative = settling_residue(-side, parameters.follower_current, parameters.follower_gm,
                                    parameters.load_capacitance)
        residue[index] = -(positive - negative)
    return dc_transfer(parameters, inputs) + residue


def sine_inputs(count, signal_bin, amplitude=AMPLITUDE):
    return amplitude * np.sin(2.0 * math.pi * signal_bin * np.arange(count) / count)


def distortion(samples, signal_bin):
    """Signal power and the power of every other bin but DC."""
    power = power_spectrum(samples)
    signal = power[signal_bin]
    if signal <= 0.0:
        raise ModelError("record holds no signal at its bin")
    return signal, float(np.sum(power[1:]) - signal)


def model_terms(parameters, count=RECORD, signal_bin=SIGNAL_BIN):
    """Every term of the model, by name, in the units of its name."""
    p = parameters
    c1 = p.transfer[1] + p.pedestal[1]
    terms = {}

    # Distortion from the DC transfer and the pedestal
    terms["static_hd2_dbc"] = decibels(second_harmonic(p.transfer[1], p.transfer[2], AMPLITUDE))
    terms["static_hd3_dbc"] = decibels(third_harmonic(p.transfer[1], p.transfer[3], AMPLITUDE))
    terms["pedestal_mv"] = p.pedestal[0] * 1e3
    terms["pedestal_hd3_dbc"] = decibels(third_harmonic(c1, p.pedestal[3], AMPLITUDE))
    terms["hd2_dbc"] = decibels(second_harmonic(c1, p.transfer[2] + p.pedestal[2], AMPLITUDE))
    terms["hd3_dbc"] = decibels(third_harmonic(c1, p.transfer[3] + p.pedestal[3], AMPLITUDE))

    # Noise
    n = slope_factor(p.follower_current, p.follower_gm, p.temperature)
    scale = floating_gate_scale(p.gate_coupling)
    sampled = sampling_noise(p.sampling_capacitance, p.temperature) * c1**2 * scale
    follower = follower_noise(n, p.load_capacitance, p.temperature) * scale
    terms["cs_pf"] = p.sampling_capacitance * 1e12
    terms["cl_pf"] = p.load_capacitance * 1e12
    terms["slope_factor"] = n
    terms["gate_coupling"] = p.gate_coupling
    terms["ktc_uvrms"] = math.sqrt(sampled) * 1e6
    terms["follower_uvrms"] = math.sqrt(follower) * 1e6
    terms["noise_uvrms"] = math.sqrt(sampled + follower) * 1e6

    # Slew and settling of a full-scale step on one side
    step = AMPLITUDE * c1
    terms["follower_gm_us"] = p.follower_gm * 1e6
    terms["follower_current_ua"] = p.follower_current * 1e6
    terms["slew_us"] = slew_time(step, p.follower_current, p.load_capacitance) * 1e6
    terms["settling_tau_ns"] = settling_constant(p.load_capacitance, p.follower_gm) * 1e9
    terms["settling_residue_uv"] = settling_residue(step, p.follower_current, p.follower_gm,
                                                    p.load_capacitance) * 1e6

    # SNDR of a coherent record
    signal, spurs = distortion(held_samples(p, sine_inputs(count, signal_bin)), signal_bin)
    terms["distortion_dbc"] = 10.0 * math.log10(max(spurs, 1e-30) / signal)
    terms["sndr_db"] = 10.0 * math.log10(signal / (spurs + sampled + follower))
    return terms


# Netlist capacitances

def net_capacitance(devices, net, area, skip=()):
    """Capacitance from net to every net but itself and those in skip, in F."""
    total = 0.0
    for device in devices:
        if device.model not in CAPACITOR_MODELS:
            continue
        ends = list(device.nets.values())
        if net not in ends:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        if other == net or other in skip:
            continue
        if device.model == "cap_cmim":
            total += cmim(spice_number(device.parameters["w"]) * 1e6, spice_number(device.parameters["l"]) * 1e6, area)
        else:
            total += spice_number(device.parameters["c"])
    return total


def cmim(width, length, area):
    return area * width * length + CMIM_EDGE * 2.0 * (width + length)


def core_capacitances(netlist, corner_cap):
    """Cs and CL of the P side, read from the core's netlist, with the bench's SAR load on CL."""
    if corner_cap not in CMIM_AREA:
        raise ModelError(f"unknown capacitor corner {corner_cap!r}")
    area = CMIM_AREA[corner_cap]
    subcircuits = read_subcircuits(netlist)
    if "louvik_core" not in subcircuits:
        raise ModelError(f"{netlist}: no louvik_core")
    ports = subcircuits["louvik_core"].ports
    devices = flatten(subcircuits, "louvik_core", "core", ports)

    # The follower bootstraps the coupling between its gate and output
    sampling = net_capacitance(devices, "core.sp", area, skip=("outp", "outn"))
    load = net_capacitance(devices, "outp", area, skip=("core.sp", "core.sn")) + cmim(SAR_LOAD_SIDE, SAR_LOAD_SIDE, area)
    if sampling <= 0.0 or load <= 0.0:
        raise ModelError(f"{netlist}: no capacitor on the sampled node or the output")
    return sampling, load


# Block results

def _require(condition, message):
    if not condition:
        raise ModelError(message)


def read_echo(log, name):
    """A value echoed as 'name = number' in an ngspice log."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    _require(len(found) == 1, f"{log}: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{log}: {name} is not a number: {found[0]}") from None
    _require(math.isfinite(value), f"{log}: {name} is not finite")
    return value


def falling_edges(time, clock):
    threshold = 0.5 * float(np.max(clock))
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clocked_results(wave):
    """Pedestal polynomial, gate coupling and the sine record of the clocked run."""
    time, output = wave["time"], wave["output"]
    edges = falling_edges(time, wave["clk"])
    _require(len(edges) > 0, "the clock never falls")

    # Pedestal at the second sampling edge after each level
    held = []
    for index, level in enumerate(LEVELS):
        change = FIRST_LEVEL + index * LEVEL_SPACING
        later = edges[edges > change]
        _require(len(later) >= 2, f"no second sampling edge after level {level:g} V")
        edge = later[1]
        _require(abs(np.interp(edge, time, wave["vd"]) - level) < 1e-6,
                 f"input at the edge at {edge * 1e6:.2f} us is not the level {level:g} V")
        tracked = np.interp(edge - 10e-9, time, output)
        held.append(np.interp(edge + READ_DELAY, time, output) - tracked)
    pedestal = np.polynomial.polynomial.polyfit(LEVELS, held, 3)

    # Gate coupling from the outputs slewing in hold
    later = edges[edges > COUPLING_EDGE]
    _require(len(later) > 0, "no sampling edge after the coupling step")
    first, last = later[0] + 100e-9, later[0] + 4e-6
    gate = np.interp([first, last], time, wave["gate"])
    moved = np.interp([first, last], time, output)
    _require(abs(moved[1] - moved[0]) > 0.1, "the outputs did not move in hold")
    coupling = (gate[1] - gate[0]) / (moved[1] - moved[0])

    # Sine record after the warm-up
    sine_edges = edges[edges > SINE_START][WARM_UP:]
    sine_edges = sine_edges[sine_edges + READ_DELAY <= time[-1]]
    _require(len(sine_edges) >= RECORD, f"only {len(sine_edges)} sine samples, {RECORD} needed")
    samples = np.interp(sine_edges[:RECORD] + READ_DELAY, time, output)
    return pedestal, coupling, samples


def dc_results(folder):
    transfer = read_wave(folder / "transfer.txt", ["vd", "outp", "outn"])
    coefficients = np.polynomial.polynomial.polyfit(transfer["vd"], transfer["outp"] - transfer["outn"], 5)

    # gm from the output's move under the load step, Ib from the supply less the reference
    load = read_wave(folder / "load.txt", ["i-sweep", "outp", "supply", "reference"])
    _require(len(load["outp"]) == 3, "the load step needs three points")
    moved = load["outp"][2] - load["outp"][0]
    _require(moved < 0.0, "the output did not fall under a larger load current")
    gm = 2.0 * LOAD_STEP / -moved
    current = 0.5 * (load["supply"][1] - load["reference"][1])
    _require(current > 0.0, "no follower current")
    return coefficients, gm, current


def netlist_kind(netlist):
    text = Path(netlist).read_text()
    return "extracted core" if re.search(r"(?im)^\*\s*louvik_core, extracted", text) else "schematic"


# Block simulations

def run_blocks(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    _require(header and netlist, "SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for name in DECKS:
        simulate(assemble(name, folder, header, netlist), "model")

    # Read every block result
    transfer, gm, current = dc_results(folder)
    wave = read_wave(folder / "clocked.txt", ["time", "clk", "vd", "output", "gate"])
    pedestal, coupling, samples = clocked_results(wave)
    track = read_echo(folder / "model_noise.log", "track_v")
    hold = read_echo(folder / "model_noise.log", "hold_v")
    sampling, load = core_capacitances(netlist, os.environ.get("SIGNOFF_CAP", "typ"))

    parameters = Parameters(list(map(float, transfer)), list(map(float, pedestal)), gm, current,
                            sampling, load, float(coupling), float(os.environ.get("SIGNOFF_TEMP", "27")),
                            netlist_kind(netlist))
    return parameters, samples, track, hold


def transistor_figures(samples, track, hold, coupling):
    """SNDR of the noiseless sine record with the .noise estimate added as power."""
    signal, spurs = distortion(samples, SIGNAL_BIN)
    gain = math.sqrt(2.0 * signal) / AMPLITUDE
    noise = (track**2 * gain**2 + hold**2) * floating_gate_scale(coupling)
    return {
        "transistor_distortion_dbc": 10.0 * math.log10(max(spurs, 1e-30) / signal),
        "transistor_noise_uvrms": math.sqrt(noise) * 1e6,
        "transistor_sndr_db": 10.0 * math.log10(signal / (spurs + noise)),
    }


# Long records

def long_records(parameters, count=4096, signal_bin=1919):
    """A long spectrum and the full DC transfer error of the model."""
    terms = model_terms(parameters, count, signal_bin)
    samples = held_samples(parameters, sine_inputs(count, signal_bin))
    power = power_spectrum(samples)
    signal = power[signal_bin]
    others = power.copy()
    others[0] = others[signal_bin] = 0.0

    # Transfer error against the end-point line, in LSB of a 2 V differential range
    inputs = np.linspace(-1.0, 1.0, count)
    outputs = dc_transfer(parameters, inputs)
    line = np.interp(inputs, [inputs[0], inputs[-1]], [outputs[0], outputs[-1]])
    lsb = (outputs[-1] - outputs[0]) / count
    error = (outputs - line) / lsb
    return {
        "long_sfdr_db": 10.0 * math.log10(signal / others.max()),
        "long_sndr_db": terms["sndr_db"],
        "long_hd3_dbc": 10.0 * math.log10(power[harmonic_bin(3, signal_bin, count)] / signal),
        "transfer_error_lsb": float(np.max(np.abs(error))),
    }, power, inputs, error


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench(folder):
    parameters, samples, track, hold = run_blocks(folder)
    (folder / "model.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")
    terms = model_terms(parameters)
    transistor = transistor_figures(samples, track, hold, parameters.gate_coupling)
    terms["sndr_error_db"] = abs(terms["sndr_db"] - transistor["transistor_sndr_db"])
    print(f"model: sndr_db and every term come from the model, its parameters from block runs of the "
          f"{parameters.netlist}; transistor_* come from the {parameters.netlist} (noise as a .noise estimate)")
    print_figures(terms | transistor)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments[:1] == ["long"] and len(arguments) == 2:
            parameters = Parameters(**json.loads(Path(arguments[1]).read_text()))
            figures, _, _, _ = long_records(parameters)
            print_figures(figures)
        elif not arguments:
            bench(Path(os.environ.get("SIGNOFF_DIR", ".")))
        else:
            print("usage: python3 -m louvik.model [long MODEL_JSON]", file=sys.stderr)
            return 2
    except (ModelError, DeckError, NetlistError, ValueError, OSError, KeyError, TypeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
