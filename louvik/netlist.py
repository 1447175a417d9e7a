"""Devices of the hand-written subcircuits"""

from dataclasses import dataclass, field
import re
from pathlib import Path

MOS_MODELS = {
    "sg13_hv_nmos": ("n", "hv"),
    "sg13_hv_pmos": ("p", "hv"),
    "sg13_lv_nmos": ("n", "lv"),
    "sg13_lv_pmos": ("p", "lv"),
}
CAPACITOR_MODELS = {"cap_cmim", "capacitor"}
GROUND_NAMES = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    where: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    """A flattened kit device with the full names of its nets."""

    name: str
    model: str
    nets: dict
    parameters: dict = field(default_factory=dict)

    @property
    def polarity(self):
        return MOS_MODELS[self.model][0]

    @property
    def flavour(self):
        return MOS_MODELS[self.model][1]

    @property
    def is_mos(self):
        return self.model in MOS_MODELS


def _logical_lines(path):
    """Lines with comments removed and continuations joined, each with its place."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + stripped[1:].strip(), lines[-1][1])
            continue
        lines.append((stripped, f"{path}:{number}"))
    return lines


def read_subcircuits(path, subcircuits=None, seen=None):
    """Every .subckt in path and the files that it includes."""
    path = Path(path)
    subcircuits = {} if subcircuits is None else subcircuits
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if path.resolve() in seen:
        return subcircuits
    seen.add(path.resolve())

    current = None
    for text, where in _logical_lines(path):
        tokens = text.split()
        keyword = tokens[0].lower()

        # Includes and subcircuit bounds
        if keyword == ".include":
            if len(tokens) != 2:
                raise NetlistError(f"{where}: unparsed include")
            read_subcircuits(path.parent / tokens[1].strip("\"'"), subcircuits, seen)
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise NetlistError(f"{where}: unparsed .subckt line")
            current = Subcircuit(tokens[1].lower(), [token.lower() for token in tokens[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            if current.name in subcircuits:
                raise NetlistError(f"{where}: {current.name} defined twice")
            subcircuits[current.name] = current
            current = None

        # Instances inside a subcircuit
        elif current is not None and keyword[0] == "x":
            keyed = [index for index, token in enumerate(tokens) if "=" in token]
            first = keyed[0] if keyed else len(tokens)
            positional = tokens[1:first]
            if len(positional) < 2 or len(keyed) != len(tokens) - first or "=" in tokens[first - 1]:
                raise NetlistError(f"{where}: unparsed instance line")
            parameters = dict(token.lower().split("=", 1) for token in tokens[first:])
            current.instances.append(Instance(tokens[0].lower(), [node.lower() for node in positional[:-1]],
                                              positional[-1].lower(), where, parameters))
        elif current is not None and keyword[0] in "cr":
            if len(tokens) != 4 or "=" in text:
                raise NetlistError(f"{where}: unparsed element line")
            if keyword[0] == "c":
                current.instances.append(Instance(tokens[0].lower(), [node.lower() for node in tokens[1:3]],
                                                  "capacitor", where, {"c": tokens[3].lower()}))
        else:
            raise NetlistError(f"{where}: unparsed line: {text}")

    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def _net_name(net, prefix, port_map):
    if net in port_map:
        return port_map[net]
    if net in GROUND_NAMES:
        return "0"
    return f"{prefix}.{net}"


def flatten(subcircuits, name, prefix, connections):
    """Kit devices under one instance of subcircuit name, whose ports meet the nets in connections."""
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    subcircuit = subcircuits[name]
    if len(connections) != len(subcircuit.ports):
        raise NetlistError(f"{prefix}: {len(connections)} nets for the {len(subcircuit.ports)} ports of {name}")
    port_map = {port: ("0" if net.lower() in GROUND_NAMES else net.lower())
                for port, net in zip(subcircuit.ports, connections)}

    devices = []
    for instance in subcircuit.instances:
        path = f"{prefix}.{instance.name}"
        nets = [_net_name(node, prefix, port_map) for node in instance.nodes]
        if instance.model in MOS_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"{instance.where}: {instance.model} needs four nets")
            devices.append(Device(path, instance.model, dict(zip("dgsb", nets)), instance.parameters))
        elif instance.model in CAPACITOR_MODELS:
            if len(nets) != 2:
                raise NetlistError(f"{instance.where}: {instance.model} needs two nets")
            devices.append(Device(path, instance.model, dict(zip(("plus", "minus"), nets)), instance.parameters))
        elif instance.model in subcircuits:
            devices += flatten(subcircuits, instance.model, path, nets)
        else:
            raise NetlistError(f"{instance.where}: unknown model {instance.model}")
    return devices


def top_instance(deck, name):
    """Nets and subcircuit of the instance called name in a bench deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise NetlistError(f"{deck}: no such file")
    lines = _logical_lines(deck)
    for text, where in lines[1:]:
        tokens = text.split()
        if tokens[0].lower() == name.lower():
            if any("=" in token for token in tokens):
                raise NetlistError(f"{where}: unparsed instance line")
            return [token.lower() for token in tokens[1:-1]], tokens[-1].lower()
    raise NetlistError(f"{deck}: no instance {name}")


def nets_of(devices):
    """Every net that a device touches, ground left out, in a fixed order."""
    nets = []
    for device in devices:
        for net in device.nets.values():
            if net != "0" and net not in nets:
                nets.append(net)
    return nets


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of a SPICE number such as 12.86u or 9.3e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
