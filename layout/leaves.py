"""Analog leaf layouts"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Block, Device, box, label, strip, write_cell  # noqa: E402

OUTPUT = ROOT / "build" / "gds"

# Rails span three track slots, so each is 1.5 um wide
RAIL_SLOTS = 3
BOTTOM_TAP = (-3.6, -3.2)


def hv(name, kind, w, l, nets, ng=1):
    return Device(name, "nmosHV" if kind == "n" else "pmosHV", w, l, nets, ng=ng)


def lv(name, kind, w, l, nets):
    return Device(name, "nmos" if kind == "n" else "pmos", w, l, nets)


def rails(*names):
    """Track slots of the rails, each net followed by its spare slots and a gap."""
    slots = []
    for name in names:
        slots += ["", name] + [""] * (RAIL_SLOTS - 1)
    return slots


def leaf(name, nets, groups, inputs, outputs, supplies, caps=(), cap_x=None):
    """One row of device groups under its channel, with ports at the edges.

    Each group is (kind, tie, thick, devices): an n group sits on a VSS tap
    strip, a p group in an n-well of its own tied to net tie.
    """
    block = Block(name, nets)
    cell = block.cell

    # Place the groups
    spans = []
    for kind, tie, thick, devices in groups:
        block.skip(4.0 if spans else 1.6)
        start = block.x
        for index, device in enumerate(devices):
            block.place(device, gap=0.0 if index == 0 else None)
        spans.append((kind, tie, thick, start, block.x))
    block.wire()

    # Taps, wells and the thick-oxide marker
    top = block.row_top + 0.9
    thick_edges = []
    for kind, tie, thick, start, end in spans:
        if kind == "n":
            block.tap("VSS", start - 0.8, end + 1.2)
            box(cell, "metal1", start - 0.73, BOTTOM_TAP[0] + 0.07, start - 0.33, block.TAP_Y[1] - 0.07)
        else:
            block.tap(tie, start - 0.8, end + 1.2, well=True)
            box(cell, "nwell", start - 1.6, -2.4, end + 1.9, top)
        if thick:
            thick_edges += [start - 1.6, end + 1.9]

    # One marker over the thick-oxide groups, which lie side by side
    if thick_edges:
        box(cell, "tgo", min(thick_edges), -2.4, max(thick_edges), top)

    # Capacitors after the row, or over it from cap_x
    # Over the row each bottom plate, on a static net, shields the devices
    # below from its top plate.
    x = block.x + 4.0 if cap_x is None else cap_x
    for cap_name, side, plus, minus in caps:
        y = (block.track_y(plus) + block.track_y(minus) - side) / 2
        x = block.cap(cap_name, side, plus, minus, x, y) + 2.5

    # Run the ports' tracks and the rails to the edges
    (x0, _), (x1, _) = cell.bounding_box()
    left, right = x0 - 0.5, x1 + 0.5
    for net in inputs:
        block.extend(net, left + 0.3)
    for net in outputs:
        block.extend(net, right - 0.3)
    for net in supplies:
        block.extend(net, left + 0.3)
        block.extend(net, right - 0.3)
    block.tracks()

    # Wide rails, labelled at both ends
    for net in supplies:
        y0 = block.track_y(net) - block.TRACK_WIDTH / 2
        y1 = y0 + (RAIL_SLOTS - 1) * block.TRACK_PITCH + block.TRACK_WIDTH
        box(cell, "metal3", left, y0, right, y1)
        label(cell, "metal3", net, left, y0, left + 1.0, y1)
        label(cell, "metal3", net, right - 1.0, y0, right, y1)

    # Ports on their tracks at the edges
    for net in inputs:
        y = block.track_y(net)
        label(cell, "metal3", net, left, y - 0.1, left + 0.3, y + 0.1)
    for net in outputs:
        y = block.track_y(net)
        label(cell, "metal3", net, right - 0.3, y - 0.1, right, y + 0.1)

    # Substrate tap along the whole cell, joined to each n group's strip
    strip(cell, left + 0.1, BOTTOM_TAP[0], right - 0.1, BOTTOM_TAP[1])
    box(cell, "psd", left, BOTTOM_TAP[0] - 0.1, right, BOTTOM_TAP[1] + 0.1)
    return block


def write(block):
    name = block.cell.name
    path = OUTPUT / f"{name}.gds"
    width, height = write_cell(block.cell, path)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"leaves.py: wrote {path.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")
    ports = sorted(((label.text, label.origin[0] - x0, label.origin[1] - y0)
                    for label in block.cell.labels), key=lambda item: (-item[2], item[1]))
    for text, x, y in ports:
        edge = "left" if x < (x1 - x0) / 2 else "right"
        print(f"leaves.py:   {name} port {text} at the {edge} edge, y {y:.2f}")


def clock_driver():
    outputs = ["TRK", "TRKE", "TRKY", "TRKB", "TRKBL", "KICK", "FRC", "PARK", "PARKB"]
    inner = ["NA1", "NA2", "NH1", "NH2", "NF1", "NDS", "NT1", "NY1", "NK1", "NL1",
             "TFB", "FRCN", "HOLDD", "KCKA", "KCKB", "HOLDN", "TRKN"]
    nets = []
    for net in inner + ["CLKH", "TFH", "ENH"]:
        nets += [net, ""]
    for net in reversed(outputs):
        nets += [net, ""]
    nets += rails("VSS", "AVDD")[1:]
    n = [
        hv("XMTFN", "n", 0.3, 0.45, ("TFB", "TFH", "VSS", "VSS")),
        hv("XMF1N", "n", 0.6, 0.45, ("FRCN", "TFH", "NF1", "VSS")),
        hv("XMF2N", "n", 0.6, 0.45, ("NF1", "ENH", "VSS", "VSS")),
        hv("XMF3N", "n", 1, 0.45, ("FRC", "FRCN", "VSS", "VSS")),
        hv("XMP1N", "n", 1, 0.45, ("PARK", "ENH", "VSS", "VSS")),
        hv("XMP2N", "n", 0.3, 0.45, ("PARKB", "PARK", "VSS", "VSS")),
        hv("XMA3N", "n", 1.5, 0.45, ("NA2", "PARKB", "VSS", "VSS")),
        hv("XMA2N", "n", 1.5, 0.45, ("NA1", "TFB", "NA2", "VSS")),
        hv("XMA1N", "n", 1.5, 0.45, ("TRKN", "CLKH", "NA1", "VSS")),
        hv("XMEN", "n", 0.5, 0.45, ("TRKE", "TRKN", "VSS", "VSS")),
        hv("XMT1N", "n", 1, 0.45, ("TRK", "TRKN", "VSS", "VSS")),
        hv("XMT2N", "n", 1, 0.45, ("TRK", "KICK", "VSS", "VSS")),
        hv("XMY2N", "n", 1, 0.45, ("TRKY", "TRKN", "VSS", "VSS")),
        hv("XMY1N", "n", 1, 0.45, ("TRKY", "TRKB", "VSS", "VSS")),
        hv("XMK1N", "n", 0.3, 1.2, ("KCKA", "TRKE", "VSS", "VSS")),
        hv("XMK2N", "n", 0.5, 0.45, ("KCKA", "FRC", "VSS", "VSS")),
        hv("XMK4N", "n", 1, 0.45, ("KCKB", "KCKA", "VSS", "VSS")),
        hv("XMK5N", "n", 4, 0.45, ("KICK", "KCKB", "VSS", "VSS")),
        hv("XMH3N", "n", 2, 0.45, ("NH2", "FRCN", "VSS", "VSS")),
        hv("XMH2N", "n", 2, 0.45, ("NH1", "TRKN", "NH2", "VSS")),
        hv("XMH1N", "n", 2, 0.45, ("HOLDN", "KICK", "NH1", "VSS")),
        hv("XMB2N", "n", 4, 0.45, ("TRKB", "HOLDN", "VSS", "VSS")),
        hv("XMDS", "n", 0.3, 8, ("NDS", "AVDD", "VSS", "VSS")),
        hv("XMD1N", "n", 0.3, 0.45, ("HOLDD", "TRKB", "NDS", "VSS")),
        hv("XMDC", "n", 8, 4, ("VSS", "HOLDD", "VSS", "VSS"), ng=2),
        hv("XML1N", "n", 2, 0.45, ("TRKBL", "HOLDN", "VSS", "VSS")),
        hv("XML2N", "n", 1, 0.45, ("TRKBL", "HOLDD", "VSS", "VSS")),
    ]
    p = [
        hv("XMTFP", "p", 0.6, 0.4, ("TFB", "TFH", "AVDD", "AVDD")),
        hv("XMF1P", "p", 0.6, 0.4, ("FRCN", "TFH", "AVDD", "AVDD")),
        hv("XMF2P", "p", 0.6, 0.4, ("FRCN", "ENH", "AVDD", "AVDD")),
        hv("XMF3P", "p", 1, 0.4, ("FRC", "FRCN", "AVDD", "AVDD")),
        hv("XMP1P", "p", 0.6, 0.4, ("PARK", "ENH", "AVDD", "AVDD")),
        hv("XMP2P", "p", 0.6, 0.4, ("PARKB", "PARK", "AVDD", "AVDD")),
        hv("XMA3P", "p", 1, 0.4, ("TRKN", "TFB", "AVDD", "AVDD")),
        hv("XMA2P", "p", 1, 0.4, ("TRKN", "PARKB", "AVDD", "AVDD")),
        hv("XMA1P", "p", 1, 0.4, ("TRKN", "CLKH", "AVDD", "AVDD")),
        hv("XMEP", "p", 1, 0.4, ("TRKE", "TRKN", "AVDD", "AVDD")),
        hv("XMT1P", "p", 2, 0.4, ("NT1", "TRKN", "AVDD", "AVDD")),
        hv("XMT2P", "p", 2, 0.4, ("TRK", "KICK", "NT1", "AVDD")),
        hv("XMY2P", "p", 2, 0.4, ("NY1", "TRKN", "AVDD", "AVDD")),
        hv("XMY1P", "p", 2, 0.4, ("TRKY", "TRKB", "NY1", "AVDD")),
        hv("XMK1P", "p", 1.5, 0.4, ("NK1", "FRC", "AVDD", "AVDD")),
        hv("XMK2P", "p", 1.5, 0.4, ("KCKA", "TRKE", "NK1", "AVDD")),
        hv("XMK4P", "p", 2, 0.4, ("KCKB", "KCKA", "AVDD", "AVDD")),
        hv("XMK5P", "p", 8, 0.4, ("KICK", "KCKB", "AVDD", "AVDD"), ng=2),
        hv("XMH3P", "p", 1.5, 0.4, ("HOLDN", "FRCN", "AVDD", "AVDD")),
        hv("XMH1P", "p", 1.5, 0.4, ("HOLDN", "TRKN", "AVDD", "AVDD")),
        hv("XMH2P", "p", 1.5, 0.4, ("HOLDN", "KICK", "AVDD", "AVDD")),
        hv("XMB2P", "p", 12, 0.4, ("TRKB", "HOLDN", "AVDD", "AVDD"), ng=3),
        hv("XMD1P", "p", 6, 0.4, ("HOLDD", "TRKB", "AVDD", "AVDD"), ng=3),
        hv("XML1P", "p", 2, 0.4, ("NL1", "HOLDN", "AVDD", "AVDD")),
        hv("XML2P", "p", 2, 0.4, ("TRKBL", "HOLDD", "NL1", "AVDD")),
    ]
    groups = [("n", "VSS", True, n), ("p", "AVDD", True, p)]
    return leaf("clock_driver", nets, groups, ["CLKH", "TFH", "ENH"], outputs, ["AVDD", "VSS"])


def level_shifter():
    # LOST, static while clocked, runs between the latch's two sides as a
    # shield, because side by side SETB coupled 9.6 fF into SET and its fall
    # pushed SET 0.46 V below VSS.
    nets = ["IN", "", "INB", "", "OUTB", "", "OUT", "", "SET", "LOST", "SETB", ""]
    nets += rails("VSS", "AVDD", "DVDD")
    groups = [
        ("p", "DVDD", False, [lv("XMIP", "p", 1, 0.13, ("INB", "IN", "DVDD", "DVDD"))]),
        ("n", "VSS", False, [lv("XMIN", "n", 0.5, 0.13, ("INB", "IN", "VSS", "VSS"))]),
        ("n", "VSS", True, [
            hv("XMN1", "n", 3, 0.45, ("SETB", "IN", "VSS", "VSS")),
            hv("XMN2", "n", 3, 0.45, ("SET", "INB", "VSS", "VSS")),
            hv("XMRS", "n", 0.3, 0.45, ("SET", "LOST", "VSS", "VSS")),
            hv("XMO1N", "n", 0.5, 0.45, ("OUT", "SETB", "VSS", "VSS")),
            hv("XMO2N", "n", 0.5, 0.45, ("OUTB", "SET", "VSS", "VSS")),
        ]),
        ("p", "AVDD", True, [
            hv("XMP1", "p", 0.3, 4, ("SETB", "SET", "AVDD", "AVDD")),
            hv("XMP2", "p", 0.3, 6, ("SET", "SETB", "AVDD", "AVDD")),
            hv("XMO1P", "p", 1, 0.4, ("OUT", "SETB", "AVDD", "AVDD")),
            hv("XMO2P", "p", 1, 0.4, ("OUTB", "SET", "AVDD", "AVDD")),
        ]),
    ]
    caps = [("XCDN", 8.06, "SET", "VSS"), ("XCUP", 8.06, "SETB", "AVDD")]
    return leaf("level_shifter", nets, groups, ["IN", "LOST"], ["OUT", "OUTB"], ["AVDD", "VSS", "DVDD"], caps, cap_x=2.0)


def dvdd_detector():
    chain = [f"RS{index}" for index in range(1, 10)]
    nets = ["DVDD", "", *chain, "RS", "NG", "", "SENSE", "", "", "SENSEB", "", "LOST", "", "PG"]
    nets += rails("VSS", "AVDD")[1:]
    resistors = []
    for index in range(1, 11):
        drain = "RS" if index == 10 else f"RS{index}"
        source = "AVDD" if index == 1 else f"RS{index - 1}"
        resistors.append(hv(f"XRS{index}", "p", 0.3, 10, (drain, "VSS", source, "AVDD")))
    groups = [
        ("n", "VSS", True, [
            hv("XMN1", "n", 1, 2, ("PG", "NG", "VSS", "VSS")),
            hv("XMN2", "n", 1, 2, ("NG", "NG", "VSS", "VSS")),
            hv("XMI2N", "n", 0.3, 0.45, ("LOST", "SENSEB", "VSS", "VSS")),
            hv("XMI1N", "n", 0.3, 0.45, ("SENSEB", "SENSE", "VSS", "VSS")),
            hv("XMS", "n", 1, 1, ("SENSE", "DVDD", "VSS", "VSS")),
        ]),
        ("p", "AVDD", True, [
            hv("XMK", "p", 0.3, 20, ("SENSE", "SENSEB", "AVDD", "AVDD")),
            hv("XMP", "p", 1, 2, ("SENSE", "PG", "AVDD", "AVDD")),
            hv("XMI1P", "p", 0.3, 0.4, ("SENSEB", "SENSE", "AVDD", "AVDD")),
            hv("XMI2P", "p", 0.6, 0.4, ("LOST", "SENSEB", "AVDD", "AVDD")),
            hv("XMR1", "p", 1, 2, ("PG", "PG", "AVDD", "AVDD")),
            hv("XMR2", "p", 1, 2, ("NG", "PG", "RS", "AVDD"), ng=4),
            *reversed(resistors),
        ]),
    ]
    caps = [("XCS", 5.7, "PG", "VSS")]
    return leaf("dvdd_detector", nets, groups, ["DVDD"], ["LOST"], ["AVDD", "VSS"], caps)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for build in (clock_driver, level_shifter, dvdd_detector):
        write(build())


if __name__ == "__main__":
    main()
