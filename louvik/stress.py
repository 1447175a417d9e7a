"""Stress bench figures from wave.txt"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from louvik.netlist import NetlistError, flatten, nets_of, read_subcircuits, top_instance
from louvik.post import SUPPLY_SETTLED, crossings
from louvik.waves import read_wave

DECK = "benches/stress.sp"
CIRCUIT = "circuits/louvik_analog.sp"
INSTANCE = "xdut"
CORE = "xdut.xcore."
SOURCES = {"inp": "vinp#branch", "inn": "vinn#branch"}
SWITCH_GATES = {"inp": ("xdut.xcore.xswp.gate", "xdut.xcore.sp"), "inn": ("xdut.xcore.xswn.gate", "xdut.xcore.sn")}
CONTROLS = ("clkd", "bias_end", "track_forced")

# A device counts as off, and its gate-to-bulk voltage as oxide stress, while
# neither channel end sees more than this gate drive. It lies well under the
# kit's hv thresholds, so devices in weak inversion count as off too.
OFF_DRIVE = 0.3

KICK_BEFORE = 50e-9
KICK_AFTER = 450e-9
BASELINE = 500e-9


def load_devices(deck=DECK, circuit=CIRCUIT, instance=INSTANCE):
    """MOS devices under the bench's instance, with the bench's net names."""
    connections, name = top_instance(deck, instance)
    devices = flatten(read_subcircuits(circuit), name, instance.lower(), connections)
    return [device for device in devices if device.is_mos]


def _terminals(wave, device):
    def level(net):
        return np.zeros_like(wave["time"]) if net == "0" else wave[net]

    return {terminal: level(net) for terminal, net in device.nets.items()}


def device_overstress(wave, device):
    """Largest excess of an oxide or channel voltage over the device's own supply, in V, and when."""
    v = _terminals(wave, device)
    rated = wave["avdd"] if device.flavour == "hv" else wave["dvdd"]
    sign = 1.0 if device.polarity == "n" else -1.0
    vgs = v["g"] - v["s"]
    vgd = v["g"] - v["d"]
    vds = v["d"] - v["s"]
    vgb = v["g"] - v["b"]

    # Hold the gate to bulk only while the channel is off
    off = np.maximum(sign * vgs, sign * vgd) < OFF_DRIVE
    gate_bulk = np.where(off, np.abs(vgb), 0.0)
    stress = np.max([np.abs(vgs), np.abs(vgd), np.abs(vds), gate_bulk], axis=0) - rated
    index = int(np.argmax(stress))
    return float(stress[index]), float(wave["time"][index])


def device_junction(wave, device):
    """Largest reverse bias of a junction or n-well of the device, in V, and when."""
    v = _terminals(wave, device)
    if device.polarity == "n":
        reverse = np.maximum(v["d"] - v["b"], v["s"] - v["b"])
    else:
        reverse = np.max([v["b"] - v["d"], v["b"] - v["s"], v["b"]], axis=0)
    index = int(np.argmax(reverse))
    return float(reverse[index]), float(wave["time"][index])


def lowest_node(wave, nets):
    """Lowest voltage of any net, in V, its net and when."""
    lows = [(float(np.min(wave[net])), net, float(wave["time"][int(np.argmin(wave[net]))])) for net in nets]
    return min(lows)


def sampling_edges(wave):
    """Falling CLKD edges taken in normal clocking, bias on and forced track off."""
    time = wave["time"]
    threshold = 0.5 * float(np.median(wave["dvdd"]))
    edges = crossings(time, wave["clkd"], threshold, -1)
    enabled = np.interp(edges, time, wave["bias_end"]) > threshold
    forced = np.interp(edges, time, wave["track_forced"]) > threshold
    edges = edges[enabled & ~forced]
    if len(edges) == 0:
        raise ValueError("no sampling edge in normal clocking")
    return edges


def _integral(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise ValueError("kick window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2.0 * np.diff(grid)))


def kick_charge(time, current, edge):
    """Charge into the source around one edge, less the track current just before it."""
    steady = _integral(time, current, edge - KICK_BEFORE - BASELINE, edge - KICK_BEFORE) / BASELINE
    window = KICK_BEFORE + KICK_AFTER
    return _integral(time, current, edge - KICK_BEFORE, edge + KICK_AFTER) - steady * window


def switch_off_time(wave, gate, sampled, source, edge):
    """First time after the edge at which the switch's gate drive falls below OFF_DRIVE."""
    time = wave["time"]
    drive = wave[gate] - np.maximum(wave[source], wave[sampled])
    found = crossings(time, drive, OFF_DRIVE, -1)
    found = found[found > edge]
    if len(found) == 0 or found[0] > edge + KICK_AFTER:
        raise ValueError(f"the switch on {source} stays on after the edge at {edge * 1e6:.4f} us")
    return float(found[0])


def edge_charge(time, current, edge, off):
    """Charge drawn from the source between the clock edge and the switch's turn-off, less the track current."""
    steady = _integral(time, current, edge - BASELINE, edge) / BASELINE
    return -(_integral(time, current, edge, off) - steady * (off - edge))


def settled(wave, start=SUPPLY_SETTLED):
    """The part of the record after the supplies have settled."""
    keep = wave["time"] >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"the record ends before {start * 1e6:g} us")
    return {name: values[keep] for name, values in wave.items()}


def stress_figures(wave, devices, sources=SOURCES, gates=SWITCH_GATES):
    """Figures of the stress bench and a line on where each worst case lies."""
    if not devices:
        raise ValueError("no MOS device to check")
    notes = []

    # Overstress of oxide and channel
    worst = max((device_overstress(wave, device) + (device.name,) for device in devices))
    notes.append(f"overstress worst at {worst[2]}, {worst[1] * 1e6:.4f} us")
    overstress = worst[0]

    # Junction and n-well reverse bias
    worst = max((device_junction(wave, device) + (device.name,) for device in devices))
    notes.append(f"junction worst at {worst[2]}, {worst[1] * 1e6:.4f} us")
    junction = worst[0]

    # Lowest node
    low, net, when = lowest_node(wave, nets_of(devices))
    notes.append(f"lowest node {net}, {when * 1e6:.4f} us")

    # Charge kicked into each source
    kicks = []
    for node, column in sources.items():
        for edge in sampling_edges(wave):
            kicks.append((kick_charge(wave["time"], wave[column], edge), node, edge))
    charge, node, edge = max(kicks, key=lambda kick: abs(kick[0]))
    notes.append(f"largest kick into the {node} source at the edge of {edge * 1e6:.4f} us")

    # Charge drawn from each input before the switch is off
    drawn = {}
    for node, column in sources.items():
        gate, sampled = gates[node]
        charges = []
        for edge in sampling_edges(wave):
            off = switch_off_time(wave, gate, sampled, node, edge)
            charges.append((edge_charge(wave["time"], wave[column], edge, off), edge, off))
        worst = max(charges, key=lambda item: abs(item[0]))
        drawn[node] = worst[0]
        notes.append(f"largest charge drawn from {node} before turn-off at the edge of {worst[1] * 1e6:.4f} us, "
                     f"switch off {(worst[2] - worst[1]) * 1e9:.1f} ns after CLKD falls")

    figures = {
        "overstress_mv": overstress * 1e3,
        "junction_v": junction,
        "undershoot_mv": low * 1e3,
        "kick_fc": charge * 1e15,
        "edge_charge_inp_fc": drawn["inp"] * 1e15,
        "edge_charge_inn_fc": drawn["inn"] * 1e15,
    }
    return figures, notes


def extracted_name(net, core=CORE):
    """Name of a net inside the core once the core is an extracted flat netlist."""
    if not net.startswith(core):
        return net
    return core + net[len(core):].replace(".", "_")


def probe_names(net):
    """Every name under which the deck may save a net, schematic first."""
    names = [net]
    if extracted_name(net) != net:
        names.append(extracted_name(net))
    return names


def save_lines(devices, width=100):
    """The deck's save statement for every net that the devices touch, in both namings."""
    nets = sorted(nets_of(devices), key=lambda net: (net.count("."), net))
    lines, line = [], "save"
    for item in [f" v({name})" for net in nets for name in probe_names(net)]:
        if len(line) + len(item) > width:
            lines.append(line)
            line = "+"
        line += item
    lines.append(line)
    return lines


def resolve_columns(path, columns):
    """Map each column to the name that the file holds, schematic or extracted."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().lower().split()
    present = {name.removeprefix("v(").removesuffix(")") for name in header}
    resolved = {}
    for column in columns:
        found = [name for name in probe_names(column) if name in present]
        if not found:
            raise ValueError(f"{path}: no column for net {column}")
        resolved[column] = found[0]
    return resolved


def load_wave(path, columns):
    """The wave with every column under its schematic name."""
    resolved = resolve_columns(path, columns)
    data = read_wave(path, [resolved[column] for column in columns])
    return {column: data[resolved[column]] for column in columns}


def required_columns(devices, sources=SOURCES, gates=SWITCH_GATES):
    columns = ["time", "avdd", "dvdd", *CONTROLS]
    switch_nets = [net for pair in gates.values() for net in pair]
    for net in nets_of(devices) + list(sources) + switch_nets + list(sources.values()):
        if net not in columns:
            columns.append(net)
    return columns


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m louvik.stress")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--circuit", default=CIRCUIT)
    parser.add_argument("--save", action="store_true", help="print the save statement that the deck needs and stop")
    options = parser.parse_args(arguments)

    # Print the deck's save statement on request
    if options.save:
        try:
            print("\n".join(save_lines(load_devices(options.deck, options.circuit))))
        except (OSError, NetlistError) as error:
            print(f"stress: {error}", file=sys.stderr)
            return 1
        return 0

    # Compute every figure before printing any
    try:
        devices = load_devices(options.deck, options.circuit)
        print(f"stress: {len(devices)} MOS devices from {options.circuit}")
        wave = settled(load_wave(Path(options.folder) / "wave.txt", required_columns(devices)))
        figures, notes = stress_figures(wave, devices)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (ValueError, OSError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"stress: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
