"""Top-level wiring for the Louvik macro"""

import math

import gdstk

from draw import LAYER, METALS, box, snap, stack, via

PIN_METALS = {LAYER[metal][0]: metal for metal in METALS}
WIDTH = 0.3
PITCH = 0.8
# Wires of two nets closer than this are refused before DRC sees them
SPACE = 0.3
SPACING = {"topmetal1": 1.6, "topmetal2": 1.95}
OBSTACLE_METALS = ("metal4", "metal5", "topmetal1", "topmetal2")
THIN_METALS = ("metal2", "metal3", "metal4", "metal5")


class RouteError(ValueError):
    pass


class Placed:
    """A child cell placed in the top cell, with its pins in top-cell coordinates."""

    def __init__(self, top, cell, name, quarter_turns=0):
        self.cell = cell
        self.name = name
        self.rotation = quarter_turns % 4
        probe = gdstk.Reference(cell, (0, 0), rotation=self.rotation * math.pi / 2)
        (x0, y0), (x1, y1) = probe.bounding_box()
        self.size = (x1 - x0, y1 - y0)
        self.offset = (-x0, -y0)
        self.top = top
        self.origin = None

    def place(self, x, y):
        """Put the lower left corner of the placed cell at (x, y)."""
        self.origin = (snap(x + self.offset[0]), snap(y + self.offset[1]))
        self.top.add(gdstk.Reference(self.cell, self.origin, rotation=self.rotation * math.pi / 2))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + self.size[0], y + self.size[1]
        return self

    def shapes(self, metals):
        """The cell's shapes on some metals in top-cell coordinates, as (net, metal, x0, y0, x1, y1)."""
        holder = gdstk.Cell("holder")
        holder.add(gdstk.Reference(self.cell, self.origin, rotation=self.rotation * math.pi / 2))
        pins = self.pins()
        found = []
        for metal in metals:
            number, kind = LAYER[metal]
            for polygon in holder.get_polygons(layer=number, datatype=kind):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                net = next((name for name, boxes in pins.items() for m, a0, b0, a1, b1 in boxes
                            if m == metal and a0 < x1 and a1 > x0 and b0 < y1 and b1 > y0), None)
                found.append((net, metal, x0, y0, x1, y1))
        return found

    def point(self, x, y):
        for _ in range(self.rotation):
            x, y = -y, x
        return (self.origin[0] + x, self.origin[1] + y)

    def pins(self):
        """Every labelled pin of the cell as {net: [(metal, x0, y0, x1, y1)]}."""
        boxes = [p for p in self.cell.polygons if p.datatype == 2 and p.layer in PIN_METALS]
        found = {}
        for text in self.cell.labels:
            if text.texttype != 25 or text.layer not in PIN_METALS:
                continue
            x, y = text.origin
            for polygon in boxes:
                (bx0, by0), (bx1, by1) = polygon.bounding_box()
                if polygon.layer == text.layer and bx0 - 1e-6 <= x <= bx1 + 1e-6 and by0 - 1e-6 <= y <= by1 + 1e-6:
                    (ax, ay), (cx, cy) = self.point(bx0, by0), self.point(bx1, by1)
                    entry = (PIN_METALS[text.layer], min(ax, cx), min(ay, cy), max(ax, cx), max(ay, cy))
                    found.setdefault(text.text, []).append(entry)
                    break
            else:
                raise RouteError(f"{self.name}: label {text.text} has no pin box")
        return found

    def pin(self, net, edge=None):
        """The pin of a net, or the one nearest an edge (left, right, bottom, top) of the placed cell."""
        pins = self.pins().get(net)
        if not pins:
            raise RouteError(f"{self.name}: no pin {net}")
        if edge is None:
            if len(pins) != 1:
                raise RouteError(f"{self.name}: {len(pins)} pins {net}, name an edge")
            return pins[0]
        key = {"left": lambda p: p[1], "right": lambda p: -p[3], "bottom": lambda p: p[2],
               "top": lambda p: -p[4]}[edge]
        return min(pins, key=key)


def centre(pin):
    _, x0, y0, x1, y1 = pin
    return ((x0 + x1) / 2, (y0 + y1) / 2)


class Router:
    """Wires of the top cell, kept by net and metal, and refused where two nets come too close."""

    def __init__(self, top):
        self.top = top
        self.wires = []

    def wire(self, net, metal, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box(self.top, metal, x0, y0, x1, y1)
        self.wires.append((net, metal, x0, y0, x1, y1))

    def line(self, net, metal, start, end, width=WIDTH):
        """A straight wire of one metal between two points on one axis."""
        (xa, ya), (xb, yb) = start, end
        half = width / 2
        if abs(xa - xb) > 1e-6 and abs(ya - yb) > 1e-6:
            raise RouteError(f"{net}: {metal} wire from {start} to {end} is not straight")
        self.wire(net, metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def record(self, net, before):
        """Keep the metal of every polygon added to the top cell since index before as a wire of net."""
        for polygon in self.top.polygons[before:]:
            metal = next((m for m in METALS if LAYER[m] == (polygon.layer, polygon.datatype)), None)
            if metal:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                self.wires.append((net, metal, x0, y0, x1, y1))

    def via(self, net, name, x, y, columns=1, rows=1):
        before = len(self.top.polygons)
        via(self.top, name, x, y, columns, rows)
        self.record(net, before)

    def stack(self, net, lower, upper, x, y, columns=1, rows=1):
        """Vias from one metal up to another, with a pad of the minimum area on the upper metal too if it is thin."""
        before = len(self.top.polygons)
        stack(self.top, lower, upper, x, y, columns, rows)
        if upper in THIN_METALS:
            box(self.top, upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.record(net, before)

    def check(self, children=()):
        """Refuse wires of two nets on one metal that touch or come closer than SPACE.

        The children's own shapes on the metals above Metal3 take part too,
        each as the net of a pin that it touches, or as no net.
        """
        by_metal = {}
        for entry in self.wires:
            by_metal.setdefault(entry[1], []).append((None, *entry))
        for child in children:
            for entry in child.shapes(OBSTACLE_METALS):
                by_metal.setdefault(entry[1], []).append((child.name, *entry))
        for metal, entries in by_metal.items():
            space = SPACING.get(metal, 0.25)
            entries.sort(key=lambda e: e[3])
            for index, (owner, net, _, x0, y0, x1, y1) in enumerate(entries):
                for other_owner, other, _, u0, v0, u1, v1 in entries[index + 1:]:
                    if u0 > x1 + space:
                        break
                    if owner and other_owner:
                        continue
                    if (other != net or net is None) and v0 < y1 + space and v1 > y0 - space:
                        where = owner or other_owner or "top"
                        raise RouteError(f"{metal}: {net} at ({x0:.2f}, {y0:.2f}) meets {other} "
                                         f"at ({u0:.2f}, {v0:.2f}), in {where}")

    def channel(self, nets, low, high, lower="metal4", across="metal5"):
        """Join each net's points across a horizontal channel from y low to y high.

        Points below the channel are given as (x, y, "below"), above it as
        (x, y, "above"). Each point rises or falls on the lower metal to its
        net's own level, where one wire of the crossing metal joins them. A
        point's vertical wire blocks the level of any net whose wire from the
        other side shares its x, so levels are ordered to keep them apart.
        """
        names = list(nets)
        after = {name: set() for name in names}
        for a in names:
            for b in names:
                if a == b:
                    continue
                for xa, _, side_a in nets[a]:
                    for xb, _, side_b in nets[b]:
                        if abs(xa - xb) < WIDTH + SPACE and side_a == "below" and side_b == "above":
                            after[b].add(a)
        order = []
        while len(order) < len(names):
            ready = [n for n in names if n not in order and after[n] <= set(order)]
            if not ready:
                raise RouteError(f"channel at y {low:.2f}: no order of levels keeps {sorted(set(names) - set(order))} apart")
            order.append(ready[0])
        levels = {name: low + PITCH * (index + 1) for index, name in enumerate(order)}
        if levels[order[-1]] + PITCH > high:
            raise RouteError(f"channel at y {low:.2f} needs {PITCH * (len(order) + 1):.1f} um, has {high - low:.1f}")
        for name, points in nets.items():
            level = levels[name]
            xs = [x for x, _, _ in points]
            if max(xs) - min(xs) > 1e-6:
                self.line(name, across, (min(xs), level), (max(xs), level))
            for x, y, _ in points:
                self.line(name, lower, (x, y), (x, level))
                self.via(name, "via4" if (lower, across) == ("metal4", "metal5") else "via3", x, level)
        return levels
