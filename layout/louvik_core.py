"""Louvik core layout

Draws louvik_core into build/gds/louvik_core.gds from the kit's device
cells, placed and wired here. The P side lies left of the axis (x = 0) and
the N side is its mirror image.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Block, Device, box, kit_cell, label, stack, via, write_cell  # noqa: E402

OUTPUT = ROOT / "build" / "gds" / "louvik_core.gds"

# Capacitor array
PITCH = 15.5
UNIT = 12.86
TRACK_OFFSET = {"OUTP": -4.0, "CS": 0.0, "OUTN": 4.0}
BUS_PITCH = 3.6

# Switch phases, which enter at the P side's edge
CONTROLS = ("TRKB", "TRKBL", "TRK", "TRKE", "TRKY", "KICK", "FRC", "PARK", "INP", "INN")

# Trunks on Metal4 along the axis
TRUNKS = {"VSS": [0.0], "PARK": [-1.0, 1.0], "AVDD": [-2.0, 2.0]}
# Bias line between the mirror rows on Metal4
BIAS_X = 3.5

# Right end of the switch capacitors and inner edge of the mirror's decoupling
CAP_END = 65.0
MIRROR_CAP_OFFSET = 40.0
PORT_ROOM = 3.0


# Sampling switch, one side
# Devices run outward from the axis, in local x, with the sampled-node devices
# first so that the sampled net's track stays short and away from the boost
# capacitor.
def switch_devices(side):
    other = "N" if side == "P" else "P"
    inp, inx, out = f"IN{side}", f"IN{other}", f"S{side}"
    n = lambda net: f"{net}_{side}"  # noqa: E731
    hv_n, hv_p = "nmosHV", "pmosHV"
    return [
        Device("XMS", hv_n, 1, 0.45, (out, n("GATE"), inp, "VSS")),
        Device("XMD", hv_n, 1, 0.45, (out, "VSS", inx, "VSS")),
        Device("XMPK", hv_n, 0.3, 0.45, (out, "PARK", "VSS", "VSS")),
        Device("XMIN", hv_n, 1, 0.45, (n("BOT"), "TRKY", inp, "VSS")),
        Device("XMBF", hv_n, 0.5, 0.45, (n("BOT"), "FRC", inp, "VSS")),
        Device("XMB1", hv_n, 1, 0.45, (n("BOT"), "TRKB", "VSS", "VSS")),
        Device("XMGC", hv_n, 4, 0.45, (n("GATE"), "AVDD", n("NG1"), "VSS")),
        Device("XMGT", hv_n, 2, 0.45, (n("NG1"), "TRKB", n("BOT"), "VSS")),
        Device("XMGP", hv_n, 0.5, 0.45, ("AVDD", "TRKY", n("NG1"), "VSS")),
        Device("XMGF", hv_n, 0.3, 0.45, ("AVDD", "FRC", n("NG1"), "VSS")),
        Device("XMPC", hv_n, 1, 0.45, (n("PASS"), "AVDD", n("NP1"), "VSS")),
        Device("XMPT", hv_n, 1, 0.45, (n("NP1"), "TRK", n("BOT"), "VSS")),
        Device("XMPF", hv_n, 0.3, 4, (n("NP1"), "FRC", n("BOT"), "VSS")),
        Device("XMCC", hv_n, 1.5, 0.45, (n("CHG"), "AVDD", n("NC1"), "VSS")),
        Device("XMCT", hv_n, 1.5, 0.45, (n("NC1"), "TRKBL", n("BOT"), "VSS")),
        Device("XMCF", hv_n, 1.5, 0.45, (n("NC1"), "FRC", n("BOT"), "VSS")),
        Device("XMKC", hv_n, 0.5, 0.45, (n("BLOCK"), "AVDD", n("NK1"), "VSS")),
        Device("XMKT", hv_n, 0.5, 0.45, (n("NK1"), "TRKE", n("BOT"), "VSS")),
        Device("XMKF", hv_n, 0.3, 0.45, ("AVDD", "FRC", n("NK1"), "VSS")),
    ], [
        Device("XMCH", hv_p, 1, 0.4, (n("TOP"), n("CHG"), "AVDD", n("TOP"))),
        Device("XMTG", hv_p, 1, 0.4, (n("GATE"), n("PASS"), n("TOP"), n("TOP"))),
        Device("XMPH", hv_p, 0.3, 0.8, (n("PASS"), n("GATE"), n("TOP"), n("TOP"))),
        Device("XMCP", hv_p, 1, 0.4, (n("CHG"), n("BLOCK"), n("TOP"), n("TOP"))),
        Device("XMKP", hv_p, 0.3, 0.8, (n("BLOCK"), n("CHG"), n("TOP"), n("TOP"))),
    ]


def switch_block(side):
    n = lambda net: f"{net}_{side}"  # noqa: E731
    # An empty track ("") keeps each swinging control line off the boosted nets,
    # and PARK, which is static while clocked, off the inputs. Two keep PASS
    # off the bottom plate, because beside it PASS coupled 9 fF, and its lift
    # at the kick pushed the bottom plate and the input up while the switch
    # was still on. An empty track parts each pair of phases that switch in
    # the same few nanoseconds, because TRKY beside TRKE pushed TRKE 0.4 V over
    # AVDD at track entry, and a phase beside PARK pushed PARK 0.3 V below VSS.
    nets = [n("BLOCK"), n("BOT"), "", "", n("PASS"), "KICK", "", n("TOP"), n("GATE"), n("CHG"),
            n("NG1"), n("NP1"), n("NC1"), n("NK1"), "", "TRKB", "TRKBL", "", "TRKE", "", "TRKY", "",
            "TRK", "", "FRC", "PARK", "", "INP", "INN", "AVDD", "VSS", f"S{side}"]
    block = Block(f"switch_{side.lower()}", nets)
    nmos, pmos = switch_devices(side)
    block.skip(5.0)
    for device in nmos:
        block.place(device)
    nmos_end = block.x
    block.skip(3.0)
    for device in pmos:
        block.place(device)
    block.wire()
    block.tap("VSS", 4.2, nmos_end + 1.2)
    well_start = nmos_end + 3.0
    block.tap(n("TOP"), well_start - 0.2, block.x + 1.2, well=True)
    box(block.cell, "nwell", well_start - 1.0, -2.4, block.x + 1.9, block.row_top + 0.9)
    box(block.cell, "tgo", 3.4, -2.4, block.x + 1.9, block.row_top + 0.9)

    # Boost and pass-lift capacitors over the channel, far from the sampled net
    # They end CAP_END inward of the ports, so that the top cell's phase wires
    # can come down onto the tracks next to the ports on Metal4.
    x = CAP_END
    for name, size, plus, minus in (("XCB", 17.4, n("TOP"), n("BOT")), ("XCK", 5.0, n("PASS"), "KICK"),
                                    ("XCBK", 3.0, n("BLOCK"), n("BOT"))):
        x -= size + 1.8 + 0.82
        block.cap(name, size, plus, minus, x)
        x -= 2.5

    # Shield each capacitor from the channel below it
    # The plates now lie over the phases' tracks, so a VSS sheet on Metal4 keeps
    # the phases off the bottom plates, with a hole for each plate's own via.
    hole = 0.7
    for name, x0, y0, size in block.caps:
        minus = {"XCB": n("BOT"), "XCK": "KICK", "XCBK": n("BOT")}[name]
        x1, y1 = x0 + size, y0 + size
        hx, hy = x0 + size / 2, block.track_y(minus)
        for left, bottom, right, upper in ((x0, y0, hx - hole, y1), (hx + hole, y0, x1, y1),
                                           (hx - hole, y0, hx + hole, hy - hole),
                                           (hx - hole, hy + hole, hx + hole, y1)):
            box(block.cell, "metal4", left, bottom, right, upper)
        strap = x0 + 0.25
        box(block.cell, "metal4", strap - 0.25, y1 - 0.3, strap + 0.25, block.track_y("VSS") + 0.3)
        via(block.cell, "via3", strap, block.track_y("VSS"))
        block.extend("VSS", strap)
    return block


def follower_block(side):
    gate, out = f"S{side}", f"OUT{side}"
    block = Block(f"follower_{side.lower()}", [gate, out, "VSS", "PARK"])
    block.skip(6.0)
    block.place(Device("XF", "pmosHV", 50, 0.7, ("VSS", gate, out, out), ng=10))
    well_end = block.x
    block.place(Device("XPK", "nmosHV", 0.3, 0.45, (out, "PARK", "VSS", "VSS")), gap=5.0)
    block.wire()
    ring_top = block.row_top + 1.4
    block.ring(out, 4.4, well_end + 1.3, ring_top)
    block.tap("VSS", well_end + 3.6, block.x + 1.4)
    box(block.cell, "nwell", 3.6, -2.4, well_end + 2.1, ring_top + 0.8)
    box(block.cell, "tgo", 3.6, -2.4, block.x + 2.0, ring_top + 0.8)
    return block


def mirror_blocks():
    """The bias mirror in two rows, each symmetric about its centre; returns both and their centres."""
    load = lambda name, out: Device(name, "pmosHV", 4, 16, (out, "VBP", "AVDD", "AVDD"))  # noqa: E731
    diode = lambda name: Device(name, "pmosHV", 4, 16, ("VBP", "VBP", "AVDD", "AVDD"))  # noqa: E731
    dummy = lambda name: Device(name, "pmosHV", 4, 16, ("AVDD", "AVDD", "AVDD", "AVDD"))  # noqa: E731

    # Lower row with the diodes on the axis, and the switches at its right end
    lower = Block("mirror", ["IBIAS", "PARKB", "PARK", "VSS", "OUTP", "VBP", "AVDD", "OUTN"])
    lower.place(dummy("XDUMMY0"))
    lower.place(load("XLP0", "OUTP"))
    lower.place(load("XLP1", "OUTP"))
    lower.place(diode("XD0"))
    lower_centre = lower.x + Block.GAP / 2
    lower.place(diode("XD1"))
    lower.place(load("XLN1", "OUTN"))
    lower.place(load("XLN0", "OUTN"))
    lower.place(dummy("XDUMMY1"))
    lower.place(Device("XSW", "pmosHV", 2, 0.45, ("IBIAS", "PARK", "VBP", "AVDD")))
    lower.place(Device("XPV", "pmosHV", 1, 0.45, ("VBP", "PARKB", "AVDD", "AVDD")))
    well_end = lower.x
    lower.place(Device("XPI", "nmosHV", 1, 0.45, ("IBIAS", "PARK", "VSS", "VSS")), gap=4.0)
    lower.wire()
    lower.tap("AVDD", -0.6, well_end + 1.2, well=True)
    lower.tap("VSS", well_end + 2.6, lower.x + 1.2)
    box(lower.cell, "nwell", -1.4, -2.4, well_end + 1.9, lower.row_top + 0.9)
    box(lower.cell, "tgo", -1.4, -2.4, lower.x + 1.9, lower.row_top + 0.9)

    # Bias decoupling over the lower channel, one capacitor on each side
    for name, offset in (("XCD0", -MIRROR_CAP_OFFSET - UNIT - 1.8), ("XCD1", MIRROR_CAP_OFFSET)):
        lower.cap(name, UNIT, "VBP", "AVDD", lower_centre + offset)

    # Upper row with the other loads, a dummy at each end
    upper = Block("mirror_upper", ["OUTP", "VBP", "AVDD", "OUTN"])
    upper.place(dummy("XDUMMY2"))
    for index in (2, 3, 4):
        upper.place(load(f"XLP{index}", "OUTP"))
    upper_centre = upper.x + Block.GAP / 2
    for index in (4, 3, 2):
        upper.place(load(f"XLN{index}", "OUTN"))
    upper.place(dummy("XDUMMY3"))
    well_end = upper.x
    upper.wire()
    upper.tap("AVDD", -0.6, well_end + 1.2, well=True)
    box(upper.cell, "nwell", -1.4, -2.4, well_end + 1.9, upper.row_top + 0.9)
    box(upper.cell, "tgo", -1.4, -2.4, well_end + 1.9, upper.row_top + 0.9)
    return (lower, lower_centre), (upper, upper_centre)


# Capacitor array assignment
# Each capacitor's units sum to zero in x and in y, so its centroid is the
# array's centre, and the N side is the mirror image of the P side.
def array_assignment():
    cells = {}
    for column in range(-4, 5):
        for row in range(-4, 5):
            cells[column, row] = "VSS"
    for row in range(-2, 3):
        cells[-1, row], cells[1, row] = "SP", "SN"
    cells[3, 3], cells[2, -3] = "SP", "SP"
    cells[-3, 3], cells[-2, -3] = "SN", "SN"
    cells[-1, 3], cells[1, -3] = "OUTP", "OUTP"
    cells[1, 3], cells[-1, -3] = "OUTN", "OUTN"
    for outer, first, second in ((3, (-3, -1, 1), (-2, 0, 2)), (2, (-2, 0, 2), (-1, 1, 3))):
        for row in first:
            cells[-outer, row], cells[outer, row] = "OUTP", "OUTN"
        for row in second:
            cells[outer, row], cells[-outer, row] = "OUTP", "OUTN"
    return cells


def check_centroids(cells):
    for net, count in (("SP", 7), ("SN", 7), ("OUTP", 14), ("OUTN", 14)):
        units = [place for place, name in cells.items() if name == net]
        if len(units) != count or sum(c for c, _ in units) or sum(r for _, r in units):
            raise ValueError(f"capacitor {net}: {len(units)} units, centroid off the centre")
        for column, row in units:
            mirror = {"SP": "SN", "SN": "SP", "OUTP": "OUTN", "OUTN": "OUTP"}[net]
            if cells[-column, row] != mirror:
                raise ValueError(f"capacitor {net}: unit ({column}, {row}) has no mirror image")


def track_net(column, role):
    if role == "CS":
        return "SP" if column in (-1, 2, 3) else "SN"
    return role


def draw_array(top, y_centre, bus_top, drops):
    """Units, plate tracks on TopMetal2, buses on TopMetal1 below, and the drops."""
    cells = array_assignment()
    check_centroids(cells)
    unit = kit_cell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    half = UNIT / 2
    for (column, row), net in cells.items():
        top.add(gdstk.Reference(unit, (column * PITCH - half, y_centre + row * PITCH - half)))

    # Bottom plates, one sheet on VSS
    edge = 4 * PITCH + half + 2.8
    box(top, "metal5", -edge, y_centre - edge, edge, y_centre + edge)
    for y in range(-4, 5):
        via(top, "via4", 0.0, y_centre + y * PITCH + 7.75, 2, 2)

    # Dummy ring top plates to the sheet
    for (column, row), net in cells.items():
        if net != "VSS" or (column == 0 and abs(row) < 4):
            continue
        cx, cy = column * PITCH, y_centre + row * PITCH
        if abs(row) == 4:
            sign = 1 if row > 0 else -1
            box(top, "topmetal1", cx - 1.5, cy + sign * (half - 0.5), cx + 1.5, cy + sign * (half + 2.3))
            via(top, "topvia1", cx, cy + sign * (half + 1.5))
        else:
            sign = 1 if column > 0 else -1
            box(top, "topmetal1", cx + sign * (half - 0.5), cy - 1.5, cx + sign * (half + 2.3), cy + 1.5)
            via(top, "topvia1", cx + sign * (half + 1.5), cy)

    # Centre column of dummies on its own VSS track
    low, high = y_centre - 4 * PITCH, y_centre + 4 * PITCH
    box(top, "topmetal2", -1.0, low - 1.0, 1.0, high + 1.0)
    for row in range(-4, 5):
        via(top, "topvia2", 0.0, y_centre + row * PITCH)

    # Plate tracks and buses
    buses = {"SP": bus_top, "SN": bus_top - BUS_PITCH, "OUTP": bus_top - 2 * BUS_PITCH,
             "OUTN": bus_top - 3 * BUS_PITCH}
    reach = {}
    for column in (-3, -2, -1, 1, 2, 3):
        for role, offset in TRACK_OFFSET.items():
            net = track_net(column, role)
            x = column * PITCH + offset
            bottom = buses[net]
            upper = high + 1.0
            if (x, net) in drops:
                bottom = min(bottom, drops[x, net][0])
                upper = max(upper, drops[x, net][1])
            box(top, "topmetal2", x - 1.0, bottom - 1.0, x + 1.0, upper + 1.0)
            for row in range(-4, 5):
                if cells[column, row] == net:
                    via(top, "topvia2", x, y_centre + row * PITCH)
            via(top, "topvia2", x, buses[net])
            low_x, high_x = reach.get(net, (x, x))
            reach[net] = (min(low_x, x), max(high_x, x))
    for net, y in buses.items():
        box(top, "topmetal1", reach[net][0] - 1.0, y - 0.82, reach[net][1] + 1.0, y + 0.82)
    return edge


def substrate_ring(top, x0, y0, x1, y1):
    """A P+ tap ring 1 um wide; returns the y of its bottom and top sides."""
    width = 1.0
    for left, bottom, right, upper in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                       (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        box(top, "activ", left, bottom, right, upper)
        box(top, "psd", left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1)
        box(top, "metal1", left + 0.1, bottom + 0.1, right - 0.1, upper - 0.1)
        horizontal = right - left > upper - bottom
        length = (right - left) if horizontal else (upper - bottom - 2 * width)
        start = 0.3 if horizontal else width + 0.3
        count = int((length - 0.6) // 0.5)
        for index in range(count):
            along = start + 0.08 + index * 0.5
            cx = left + along if horizontal else (left + right) / 2
            cy = (bottom + upper) / 2 if horizontal else bottom + along
            box(top, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    return y0 + width / 2, y1 - width / 2


def place(top, block, origin, mirror_x=False, flip_y=False):
    """Place a block, mirrored for the P side, and return its transform of points."""
    rotation = 3.141592653589793 if mirror_x == flip_y and mirror_x else 0.0
    reflection = mirror_x != flip_y
    if mirror_x and not flip_y:
        rotation = 3.141592653589793
    top.add(gdstk.Reference(block.cell, origin, rotation=rotation, x_reflection=reflection))

    def point(x, y):
        return (origin[0] + (-x if mirror_x else x), origin[1] + (-y if flip_y else y))
    return point


def main():
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    top = gdstk.Cell("louvik_core")

    # Blocks
    (mirror, centre), (upper, upper_centre) = mirror_blocks()
    followers = {side: follower_block(side) for side in "PN"}
    switches = {side: switch_block(side) for side in "PN"}

    # Vertical plan
    y_mirror = 0.0
    y_upper = mirror.channel + len(mirror.nets) * Block.TRACK_PITCH + 4.0
    y_follower = y_upper + upper.channel + len(upper.nets) * Block.TRACK_PITCH + 4.0
    follower_top = y_follower + followers["P"].channel + 4 * Block.TRACK_PITCH
    bus_top = follower_top + 4 * BUS_PITCH + 4.0
    y_centre = bus_top + 4.0 + 4 * PITCH + UNIT / 2 + 3.0
    array_top = y_centre + 4 * PITCH + UNIT / 2 + 3.0
    y_switch = array_top + 8.0 + switches["P"].channel + len(switches["P"].nets) * Block.TRACK_PITCH

    # Drops from the plate tracks into the blocks' channels
    drops = {}
    for side, sign in (("P", -1), ("N", 1)):
        follower, switch = followers[side], switches[side]
        gate_x, out_x = 1 * PITCH, 1 * PITCH + 4.0
        follower.extend(f"S{side}", gate_x)
        follower.extend(f"OUT{side}", out_x)
        switch.extend(f"S{side}", gate_x)
        gate_y = y_follower + follower.track_y(f"S{side}")
        out_y = y_follower + follower.track_y(f"OUT{side}")
        switch_y = y_switch - switch.track_y(f"S{side}")
        drops[sign * gate_x, f"S{side}"] = (gate_y, switch_y)
        drops[sign * out_x, f"OUT{side}"] = (out_y, out_y)

    # Joins across the axis and the trunks
    for net in (*CONTROLS, "AVDD", "VSS"):
        for side in "PN":
            switches[side].extend(net, 0.0)
    for net in ("VSS", "PARK"):
        for side in "PN":
            followers[side].extend(net, 0.0)
    mirror_shift, upper_shift = -centre, -upper_centre
    for net, places in TRUNKS.items():
        for x in places:
            mirror.extend(net, x - mirror_shift)
            if net in upper.nets:
                upper.extend(net, x - upper_shift)
            for side in "PN":
                if net in followers[side].nets:
                    followers[side].extend(net, abs(x))
                switches[side].extend(net, abs(x))

    # Loads to the follower outputs
    load_x = 1 * PITCH + 8.0
    for side, sign in (("P", -1), ("N", 1)):
        followers[side].extend(f"OUT{side}", load_x)
        mirror.extend(f"OUT{side}", sign * load_x - mirror_shift)
        upper.extend(f"OUT{side}", sign * load_x - upper_shift)
        mirror.extend("VBP", sign * BIAS_X - mirror_shift)
        upper.extend("VBP", sign * BIAS_X - upper_shift)

    # Ports at the edges
    port_x = 4 * PITCH + UNIT / 2 + 6.0
    for side in "PN":
        followers[side].extend(f"OUT{side}", port_x)
    for net in CONTROLS:
        switches["P"].extend(net, port_x)

    # Room at the mirror's right end for the top cell's taps
    for net in ("IBIAS", "PARKB", "AVDD", "VSS"):
        mirror.extend(net, mirror.right + PORT_ROOM)

    for block in [mirror, upper, *followers.values(), *switches.values()]:
        block.tracks()

    place(top, mirror, (mirror_shift, y_mirror))
    place(top, upper, (upper_shift, y_upper))
    for side, mirror_x in (("P", True), ("N", False)):
        place(top, followers[side], (0.0, y_follower), mirror_x=mirror_x)
        place(top, switches[side], (0.0, y_switch), mirror_x=mirror_x, flip_y=True)

    # Capacitor array and its drops
    draw_array(top, y_centre, bus_top, drops)
    for (x, net), (low, high) in drops.items():
        stack(top, "metal3", "topmetal2", x, low)
        if high != low:
            stack(top, "metal3", "topmetal2", x, high)

    # Trunks
    levels = [("mirror", y_mirror, mirror, False), ("mirror_upper", y_upper, upper, False),
              ("follower", y_follower, followers["P"], False),
              ("switch", y_switch, switches["P"], True)]
    bottom = y_mirror + mirror.track_y("VSS") - 1.0
    for net, places in TRUNKS.items():
        for x in places:
            ys = [(y + (-1 if flip else 1) * block.track_y(net)) for _, y, block, flip in levels
                  if net in block.nets]
            box(top, "metal4", x - 0.25, min(ys) - 0.3, x + 0.25, max(ys) + 0.3)
            for y in ys:
                via(top, "via3", x, y)
    for side, sign in (("P", -1), ("N", 1)):
        low = y_mirror + mirror.track_y(f"OUT{side}")
        middle = y_upper + upper.track_y(f"OUT{side}")
        high = y_follower + followers[side].track_y(f"OUT{side}")
        box(top, "metal4", sign * load_x - 0.25, low - 0.3, sign * load_x + 0.25, high + 0.3)
        for y in (low, middle, high):
            via(top, "via3", sign * load_x, y)

        # Bias line up to the upper row
        low, high = y_mirror + mirror.track_y("VBP"), y_upper + upper.track_y("VBP")
        box(top, "metal4", sign * BIAS_X - 0.25, low - 0.3, sign * BIAS_X + 0.25, high + 0.3)
        for y in (low, high):
            via(top, "via3", sign * BIAS_X, y)
    del bottom

    # Port labels on Metal3
    def port(net, x, y):
        label(top, "metal3", net, x - 0.15, y - 0.1, x + 0.15, y + 0.1)

    for side, sign in (("P", -1), ("N", 1)):
        port(f"OUT{side}", sign * (port_x + 0.1), y_follower + followers[side].track_y(f"OUT{side}"))
    for net in CONTROLS:
        port(net, -(port_x + 0.1), y_switch - switches["P"].track_y(net))
    for net in ("IBIAS", "PARKB", "AVDD", "VSS"):
        low, high = mirror.reach[net]
        port(net, high + mirror_shift + 0.1, y_mirror + mirror.track_y(net))

    # Substrate tie ring on VSS, tied to the VSS trunk at top and bottom
    (x0, y0), (x1, y1) = top.bounding_box()
    ring = substrate_ring(top, x0 - 3.0, y0 - 3.0, x1 + 3.0, y1 + 3.0)
    low = y_mirror + mirror.track_y("VSS")
    high = y_switch - switches["P"].track_y("VSS")
    box(top, "metal4", -0.25, ring[0], 0.25, low)
    box(top, "metal4", -0.25, high, 0.25, ring[1])
    for y in ring:
        stack(top, "metal1", "metal4", 0.0, y, 2, 2)

    width, height = write_cell(top, OUTPUT)
    print(f"louvik_core.py: array centre at y {y_centre:.2f}")
    print(f"louvik_core.py: wrote {OUTPUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
