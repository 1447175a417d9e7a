"""Drawing primitives for the Louvik layout"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "gds" / "cells"
GRID = 0.005

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0), "nwell": (31, 0),
    "tgo": (44, 0), "mim": (36, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}
# Enclosure of each via by the metal below and above, (side, end)
VIA_BELOW = {"via1": (0.01, 0.05), "via2": (0.005, 0.05), "via3": (0.005, 0.05),
             "via4": (0.005, 0.05), "topvia1": (0.1, 0.1), "topvia2": (0.5, 0.5)}
VIA_ABOVE = {"via1": (0.005, 0.05), "via2": (0.005, 0.05), "via3": (0.005, 0.05),
             "via4": (0.005, 0.05), "topvia1": (0.42, 0.42), "topvia2": (0.5, 0.5)}
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal1": 1.64, "topmetal2": 2.0}

# Layers that the kit's PCells draw but that the layout does not keep
# The pmosHV PCell leaves a Substrate marker (40/0) on its last diffusion
# strip, and the text layers only carry the PCell's name.
DROPPED = {(40, 0), (63, 0), (51, 0)}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} box at ({x0}, {y0})")
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def via(cell, name, x, y, columns=1, rows=1):
    """Add a via array centred at (x, y) with the metal pads that enclose it."""
    size = VIA_SIZE[name]
    space = {"topvia1": 0.42, "topvia2": 1.06}.get(name, 0.22)
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            cx = x - width / 2 + size / 2 + column * pitch
            cy = y - height / 2 + size / 2 + row * pitch
            box(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    index = VIAS.index(name)
    below, above = METALS[index], METALS[index + 1]
    for metal, (side, end) in ((below, VIA_BELOW[name]), (above, VIA_ABOVE[name])):
        half_x = width / 2 + side
        half_y = height / 2 + end
        minimum = MIN_WIDTH[metal] / 2
        box(cell, metal, x - max(half_x, minimum), y - max(half_y, minimum),
            x + max(half_x, minimum), y + max(half_y, minimum))


def stack(cell, lower, upper, x, y, columns=1, rows=1):
    """Vias from metal lower up to metal upper at (x, y)."""
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(start, stop):
        name = VIAS[index]
        if name == "topvia2":
            via(cell, name, x, y, 1, 1)
        elif name == "topvia1":
            via(cell, name, x, y, max(1, columns // 2), max(1, rows // 2))
        else:
            via(cell, name, x, y, columns, rows)
    for metal in METALS[start + 1:stop]:
        if metal in ("metal2", "metal3", "metal4", "metal5"):
            box(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, metal, name, x0, y0, x1, y1):
    """Add a pin box and its text on a metal's pin and text layers."""
    number = LAYER[metal][0]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=2))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=25))


def strip(cell, x0, y0, x1, y1):
    """A tap strip of Activ and Metal1, contacted along its length."""
    box(cell, "activ", x0, y0, x1, y1)
    horizontal = x1 - x0 >= y1 - y0
    low, high = (x0, x1) if horizontal else (y0, y1)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
    if horizontal:
        box(cell, "metal1", x0, y0 + 0.07, x1, y1 - 0.07)
    else:
        box(cell, "metal1", x0 + 0.07, y0, x1 - 0.07, y1)
    count = int((high - low - 0.3) // 0.4)
    start = (low + high) / 2 - (count - 1) * 0.2
    for index in range(count):
        along = start + index * 0.4
        cx, cy = (along, middle) if horizontal else (middle, along)
        box(cell, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def kit_cell(pcell, **parameters):
    """Read one device cell that the kit's PCell draws, making it first if needed."""
    text = "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    name = (pcell + "_" + text).replace(".", "p").replace("-", "m")
    path = CELLS / f"{name}.gds"
    if not path.exists():
        CELLS.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")
        command = [python, str(ROOT / "layout" / "cells.py"), str(path), pcell]
        command += [f"{key}={value}" for key, value in parameters.items()]
        # Give the kit's PCell library a scratch folder of its own
        # It writes and removes a fixed file name under TMPDIR, so two layout
        # builds at once, as in the faults check, remove each other's file.
        with tempfile.TemporaryDirectory() as scratch:
            subprocess.run(command, check=True, stdout=sys.stderr, env={**os.environ, "TMPDIR": scratch})
    library = gdstk.read_gds(str(path))
    source = {cell.name: cell for cell in library.cells}[name]
    cell = gdstk.Cell(name)

    # Drop repeated shapes, because the thin-oxide pmos PCell draws its gate and strips twice
    seen = set()
    for polygon in source.polygons:
        key = (polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
        if (polygon.layer, polygon.datatype) not in DROPPED and key not in seen:
            seen.add(key)
            cell.add(polygon)
    return cell


def write_cell(top, path):
    """Write a top cell with every cell below it to a GDS file; returns its width and height."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        library.add(cell)
    library.add(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = top.bounding_box()
    return x1 - x0, y1 - y0


def shapes(cell, layer):
    """Bounding boxes of a layer's polygons in a cell, as (x0, y0, x1, y1)."""
    number, kind = LAYER[layer] if isinstance(layer, str) else layer
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == kind:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


class Device:
    """One kit transistor, its nets and its place in a row."""

    def __init__(self, name, pcell, w, l, nets, ng=1):
        self.name = name
        self.pcell = pcell
        self.nets = dict(zip(("d", "g", "s", "b"), nets))
        self.cell = kit_cell(pcell, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.activ = max(shapes(self.cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.strips = sorted(b for b in shapes(self.cell, "metal1")
                             if b[1] <= self.activ[1] + 1e-6 and b[3] >= self.activ[3] - 1e-6)
        self.fingers = sorted(shapes(self.cell, "poly"))
        if len(self.strips) != len(self.fingers) + 1:
            raise ValueError(f"{name}: {len(self.strips)} strips for {len(self.fingers)} fingers")
        self.width = self.activ[2] - self.activ[0]
        self.height = self.activ[3] - self.activ[1]


class Block:
    """One row of transistors under a channel of horizontal Metal3 tracks, one a net.

    Every terminal is brought up on its own Metal2 stub to its net's track, so
    no two stubs share an x position and the wiring follows from the row.
    """

    GAP = 1.8
    TAP_Y = (-1.7, -1.3)
    TRACK_PITCH = 0.6
    TRACK_WIDTH = 0.3

    def __init__(self, name, nets):
        self.cell = gdstk.Cell(name)
        self.nets = list(nets)
        self.devices = []
        self.stubs = []
        self.x = 0.0
        self.row_top = 0.0
        self.reach = {}

    # Placement
    def place(self, device, gap=None):
        if self.devices:
            self.x += self.GAP if gap is None else gap
        device.x = self.x - device.activ[0]
        device.y = -device.activ[1]
        self.cell.add(gdstk.Reference(device.cell, (device.x, device.y)))
        device.block = self
        self.devices.append(device)
        self.x += device.width
        self.row_top = max(self.row_top, device.height)
        return device

    def skip(self, space):
        self.x += space

    # Channel
    def track_y(self, net):
        if net not in self.nets:
            raise KeyError(f"{self.cell.name}: no track for net {net}")
        return self.channel + self.nets.index(net) * self.TRACK_PITCH

    def stub(self, net, x, y):
        """Metal2 from a Via1 at (x, y) up to the net's track."""
        top = self.track_y(net)
        box(self.cell, "metal2", x - 0.1, y - 0.145, x + 0.1, top + 0.145)
        via(self.cell, "via2", x, top)
        self.stubs.append((x, y, top, net))
        self.extend(net, x)

    def extend(self, net, x):
        """Make the net's track reach x."""
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def wire(self):
        """Gate straps, terminal vias and stubs of every device, then the tracks."""
        self.channel = self.row_top + 1.4
        left = min(d.x + d.activ[0] for d in self.devices) - 1.0
        right = max(d.x + d.activ[2] for d in self.devices) + 1.6
        self.left, self.right = min(left, getattr(self, "left", left)), max(right, getattr(self, "right", right))
        for device in self.devices:
            self.wire_device(device)

    def tracks(self):
        """Draw each net's track over the reach of its connections."""
        self.check_stubs()
        for net in self.nets:
            if not net:
                continue
            if net not in self.reach:
                raise ValueError(f"{self.cell.name}: net {net} has a track but no connection")
            low, high = self.reach[net]
            y = self.track_y(net)
            box(self.cell, "metal3", low - 0.3, y - self.TRACK_WIDTH / 2, high + 0.3, y + self.TRACK_WIDTH / 2)

    def wire_device(self, device):
        x0, top = device.x, device.y + device.activ[3]
        right = device.x + device.activ[2]

        # Join the gate fingers and contact them past the right edge
        first = device.fingers[0]
        box(self.cell, "poly", x0 + first[0], top + 0.18, right + 0.53, top + 0.48)
        for finger in device.fingers:
            box(self.cell, "poly", x0 + finger[0], top, x0 + finger[2], top + 0.48)
        box(self.cell, "cont", right + 0.30, top + 0.25, right + 0.46, top + 0.41)
        box(self.cell, "metal1", right + 0.25, top + 0.13, right + 0.51, top + 0.53)
        via(self.cell, "via1", right + 0.38, top + 0.33)
        self.stub(device.nets["g"], right + 0.38, top + 0.33)

        # Source and drain strips alternate
        for index, strip in enumerate(device.strips):
            net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
            x = x0 + (strip[0] + strip[2]) / 2
            y = top - 0.145
            box(self.cell, "metal1", x - 0.105, top - 0.29, x + 0.105, top + 0.16)
            via(self.cell, "via1", x, y)
            self.stub(net, x, y)

    def tap(self, net, x0, x1, well=False):
        """A substrate or well tap strip under the row from x0 to x1, with stubs in the gaps."""
        y0, y1 = self.TAP_Y
        strip(self.cell, x0, y0, x1, y1)
        if not well:
            box(self.cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        inside = sorted((d for d in self.devices if x0 <= d.x + d.activ[0] and d.x + d.activ[2] <= x1),
                        key=lambda d: d.x)
        for left, right in zip(inside, inside[1:]):
            gap_x = (left.x + left.activ[2] + 0.53 + right.x + right.activ[0]) / 2
            via(self.cell, "via1", gap_x, (y0 + y1) / 2)
            self.stub(net, gap_x, (y0 + y1) / 2)
        if len(inside) < 2:
            gap_x = x0 + 0.25
            via(self.cell, "via1", gap_x, (y0 + y1) / 2)
            self.stub(net, gap_x, (y0 + y1) / 2)
        self.bottom = min(getattr(self, "bottom", 0.0), y0)

    def ring(self, net, x0, x1, y1):
        """A well tap ring, the tap strip from x0 to x1 closed by strips up to y1."""
        self.tap(net, x0, x1, well=True)
        strip(self.cell, x0, y1 - 0.4, x1, y1)

        # Run the sides 0.07 um into the strips they join, so Metal1 leaves no notch
        low, high = self.TAP_Y[1] - 0.07, y1 - 0.33
        strip(self.cell, x0, low, x0 + 0.4, high)
        strip(self.cell, x1 - 0.4, low, x1, high)

    def check_stubs(self):
        for index, (xa, ya, ta, na) in enumerate(self.stubs):
            for xb, yb, tb, nb in self.stubs[index + 1:]:
                if na != nb and abs(xb - xa) < 0.41 and min(ta, tb) + 0.145 > max(ya, yb) - 0.145:
                    raise ValueError(f"{self.cell.name}: stubs of {na} and {nb} clash at x {xa:.3f}")

    def cap(self, name, side, plus, minus, x, y=None):
        """A cap_cmim over the channel, from just below it or at y, each plate dropped to its net's track."""
        cell = kit_cell("cmim", w=f"{side}u", l=f"{side}u")
        y = self.channel - 1.0 if y is None else y
        self.cell.add(gdstk.Reference(cell, (x, y)))
        for net in (plus, minus):
            if not y + 0.6 < self.track_y(net) < y + side - 0.6:
                raise ValueError(f"{name}: track of {net} is not under the plate")

        # Bottom plate straight down
        stack(self.cell, "metal3", "metal5", x + side / 2, self.track_y(minus))
        self.extend(minus, x + side / 2)

        # Top plate out to a Metal5 island, then down
        island = x + side + 1.8
        track = self.track_y(plus)
        box(self.cell, "topmetal1", x + side - 1.5, track - 0.82, island + 0.82, track + 0.82)
        stack(self.cell, "metal3", "topmetal1", island, track)
        self.extend(plus, island)
        self.caps = getattr(self, "caps", []) + [(name, x, y, side)]
        return island + 0.82
