"""Gate-level netlist as kit cell instances"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[()\[\]{},;.:=]")


class GatesError(ValueError):
    pass


def kit_cell_path():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def read_cell_pins(path):
    """Pin order of every subcircuit header in a SPICE file."""
    return read_cells(path)[0]


def read_cells(path):
    """Pin order of every subcircuit, and the cells that hold no element and have only supply pins."""
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    cells = {}
    empty = set()
    current = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise GatesError(f"{path}:{number}: unparsed .subckt line")
            current = tokens[1]
            cells[current] = [pin.upper() for pin in tokens[2:]]
            empty.add(current)
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("+"):
            empty.discard(current)
    if not cells:
        raise GatesError(f"{path}: no subcircuits")
    fill = {name for name in empty if set(cells[name]) <= set(KIT_SUPPLIES)}
    return cells, fill


def tokenize(text):
    # Drop comments and attributes first
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)

    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        skipped = text[position:match.start()]
        if skipped.strip():
            raise GatesError(f"unparsed text {skipped.strip()!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise GatesError(f"unparsed text {text[position:].strip()!r}")
    return tokens


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token == "endmodule":
            if current:
                raise GatesError(f"statement with no semicolon: {' '.join(current)}")
            statements.append(["endmodule"])
        elif token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise GatesError(f"statement with no semicolon: {' '.join(current)}")
    return statements


def plain_name(token):
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        raise GatesError(f"expected a name, found {token!r}")
    return token


class Module:
    def __init__(self):
        self.name = None
        self.port_order = []
        self.directions = {}
        self.widths = {}
        self.assigns = []
        self.instances = []

    def declare(self, statement):
        kind = statement[0]
        rest = statement[1:]
        bits = None
        if rest[:1] == ["["]:
            if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
                raise GatesError(f"unparsed range in {' '.join(statement)}")
            high, low = int(rest[1]), int(rest[3])
            bits = list(range(min(high, low), max(high, low) + 1))
            rest = rest[5:]
        names = [plain_name(token) for token in rest if token != ","]
        if not names or len(names) != (len(rest) + 1) // 2:
            raise GatesError(f"unparsed declaration {' '.join(statement)}")
        for name in names:
            if kind in ("input", "output"):
                if name in self.directions:
                    raise GatesError(f"port {name} declared twice")
                self.directions[name] = kind
            if name in self.widths and self.widths[name] != bits:
                raise GatesError(f"{name} declared with two widths")
            self.widths[name] = bits

    def bit(self, tokens, where):
        """The one-bit net that tokens name."""
        if not tokens:
            raise GatesError(f"{where}: no net")
        if tokens[0] == "{":
            raise GatesError(f"{where}: concatenation {' '.join(tokens)} is not supported")
        if "'" in tokens[0] or tokens[0].isdigit():
            raise GatesError(f"{where}: constant {tokens[0]}; map constants to tie cells")
        name = plain_name(tokens[0])
        if name not in self.widths:
            raise GatesError(f"{where}: undeclared net {name}")
        bits = self.widths[name]
        if len(tokens) == 1:
            if bits is not None:
                raise GatesError(f"{where}: whole vector {name} on a one-bit pin")
            return name
        if len(tokens) != 4 or tokens[1] != "[" or tokens[3] != "]" or not tokens[2].isdigit():
            raise GatesError(f"{where}: unparsed net {' '.join(tokens)}")
        if bits is None or int(tokens[2]) not in bits:
            raise GatesError(f"{where}: {name}[{tokens[2]}] is out of range")
        return f"{name}[{tokens[2]}]"

    def ports(self):
        """Module ports as one-bit nets, in header order."""
        nets = []
        for name in self.port_order:
            if name not in self.directions:
                raise GatesError(f"port {name} has no direction")
            bits = self.widths[name]
            nets += [name] if bits is None else [f"{name}[{index}]" for index in bits]
        return nets


def parse_instance(module, statement):
    where = " ".join(statement[:2])
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise GatesError(f"unparsed statement {' '.join(statement)}")
    cell, name = statement[0], plain_name(statement[1])
    body = statement[3:-1]

    pins = {}
    index = 0
    while index < len(body):
        if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
            raise GatesError(f"{where}: connections must be named (.PIN(net))")
        pin = plain_name(body[index + 1])
        close = body.index(")", index + 3) if ")" in body[index + 3:] else -1
        if close < 0:
            raise GatesError(f"{where}: unclosed connection of {pin}")
        if pin.upper() in pins:
            raise GatesError(f"{where}: pin {pin} connected twice")
        net_tokens = body[index + 3:close]
        pins[pin.upper()] = module.bit(net_tokens, f"{where}.{pin}") if net_tokens else None
        index = close + 1
        if index < len(body):
            if body[index] != ",":
                raise GatesError(f"{where}: expected a comma after {pin}")
            index += 1
    module.instances.append((cell, name, pins))


def read_netlist(path):
    """The one flat module of a gate-level Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise GatesError(f"{path}: no such file")
    module = None
    done = False
    for statement in split_statements(tokenize(path.read_text())):
        keyword = statement[0] if statement else ""
        if keyword == "module":
            if module is not None:
                raise GatesError(f"{path}: more than one module; flatten the netlist")
            module = Module()
            if len(statement) < 2:
                raise GatesError(f"{path}: module with no name")
            module.name = plain_name(statement[1])
            header = statement[2:]
            if header and (header[0] != "(" or header[-1] != ")"):
                raise GatesError(f"{path}: unparsed header of {module.name}")
            module.port_order = [plain_name(token) for token in header[1:-1] if token != ","]
        elif module is None or done:
            raise GatesError(f"{path}: statement outside a module: {' '.join(statement)}")
        elif keyword == "endmodule":
            done = True
        elif keyword in ("input", "output", "wire"):
            module.declare(statement)
        elif keyword in ("inout", "reg", "supply0", "supply1", "parameter", "localparam"):
            raise GatesError(f"{path}: {keyword} is not supported in a gate-level netlist")
        elif keyword == "assign":
            if "=" not in statement:
                raise GatesError(f"{path}: unparsed assign {' '.join(statement)}")
            equals = statement.index("=")
            module.assigns.append((module.bit(statement[1:equals], "assign"),
                                   module.bit(statement[equals + 1:], "assign")))
        else:
            parse_instance(module, statement)
    if module is None or not done:
        raise GatesError(f"{path}: no complete module")
    return module


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def resolve_nets(module):
    """SPICE node of every one-bit net, with assigned nets joined and port names kept."""
    ports = module.ports()
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # Join each assigned pair, keeping a port as the name
    for left, right in module.assigns:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in ports and right_root in ports:
            raise GatesError(f"ports {left_root} and {right_root} are joined by an assign; a buffer is needed")
        if right_root in ports:
            left_root, right_root = right_root, left_root
        parent[right_root] = left_root

    # Name each net for SPICE and check that no two names meet
    nodes = {}
    owners = {}
    for net in list(parent) + ports + [net for _, _, pins in module.instances for net in pins.values() if net]:
        root = find(net)
        node = spice_name(root)
        if owners.setdefault(node, root) != root:
            raise GatesError(f"nets {owners[node]} and {root} both become node {node}")
        nodes[net] = node
    return nodes


def instance_lines(module, cells, supplies, fill=()):
    """One line a cell, leaving out fill cells, which hold no devices."""
    nodes = resolve_nets(module)
    supply_nodes = dict(zip(KIT_SUPPLIES, supplies))
    lines = []
    touches = {}
    names = set()
    for cell, name, pins in module.instances:
        if cell not in cells:
            raise GatesError(f"{name}: unknown cell {cell}")
        order = cells[cell]
        for pin in pins:
            if pin not in order or pin in supply_nodes:
                raise GatesError(f"{name}: {cell} has no signal pin {pin}")
        if cell in fill:
            continue

        # Every signal pin, in the kit's order
        connected = []
        for pin in order:
            if pin in supply_nodes:
                connected.append(supply_nodes[pin])
                continue
            if pins.get(pin) is None:
                raise GatesError(f"{name}: pin {pin} of {cell} is unconnected")
            node = nodes[pins[pin]]
            connected.append(node)
            touches.setdefault(node, []).append(f"{name}.{pin}")

        instance = "X" + spice_name(name)
        if instance.lower() in names:
            raise GatesError(f"two instances become {instance}")
        names.add(instance.lower())
        lines.append(" ".join([instance] + connected + [cell]))

    # Check that every port and inner net reaches the cells
    port_nodes = {nodes[port] for port in module.ports()}
    for node in sorted(port_nodes):
        if node not in touches:
            raise GatesError(f"port {node} is unconnected")
    for node, reached in sorted(touches.items()):
        if node not in port_nodes and len(reached) < 2:
            raise GatesError(f"net {node} reaches only {reached[0]}")
    return lines


def write_subcircuit(module, cells, name, supplies, source, fill=()):
    ports = [spice_name(port) for port in module.ports()] + list(supplies)
    lines = [f"* {module.name} in kit standard cells",
             f"* Written by louvik/gates.py from {Path(source).name}"]
    left_out = sorted({cell for cell, _, _ in module.instances if cell in fill})
    if left_out:
        lines.append(f"* Fill cells left out, as they hold no devices: {', '.join(left_out)}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += instance_lines(module, cells, supplies, fill)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write a flat gate-level netlist as SPICE instances of kit cells.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--subckt", help="subcircuit name, the module's name with _gates by default")
    parser.add_argument("--cells", type=Path, default=None, help="SPICE file with the kit's cell subcircuits")
    parser.add_argument("--supplies", nargs=2, default=("DVDD", "VSS"), metavar=("POWER", "GROUND"))
    options = parser.parse_args(arguments)

    try:
        cells, fill = read_cells(options.cells or kit_cell_path())
        module = read_netlist(options.netlist)
        name = options.subckt or f"{module.name}_gates"
        text = write_subcircuit(module, cells, name, options.supplies, options.netlist, fill)
    except (GatesError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    placed = sum(cell not in fill for cell, _, _ in module.instances)
    print(f"gates: wrote {options.output}, {placed} cells as subcircuit {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
