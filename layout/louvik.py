"""Louvik macro layout

Places the drawn blocks into build/gds/louvik.gds and wires them. The core
keeps its own coordinates. The clock driver, the level shifters and the
logic-supply detector lie in rows above the switches, and the sequencer with
its supply cell lies above them, on the DVDD side. Analog pins leave at the
bottom edge and logic pins at the top edge.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, box, label, snap  # noqa: E402
from route import PITCH, Placed, RouteError, Router, centre  # noqa: E402

GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "louvik.gds"

# Phases from the clock driver into the core's switch channel
PHASES = ("TRKB", "TRKBL", "TRK", "TRKE", "TRKY", "KICK", "FRC", "PARK")
PHASE_TAP = -74.0
# Level shifters, left to right, and the driver input each one feeds
SHIFTERS = (("XLSCLK", "CLKH"), ("XLSEN", "ENH"), ("XLSTF", "TFH"))

# Floorplan
DRIVER_LEFT = -66.0
CELL_GAP = 4.0
RING_MARGIN = 3.0
RING_WIDTH = 1.0

# Core pins, taken off their Metal3 tracks at these x
ANALOG_TAPS = {"INP": -74.4, "INN": -73.6, "OUTP": -72.8, "OUTN": 72.8, "IBIAS": 87.9}
PARKB_TAP = 86.6
CORE_SUPPLY_TAPS = {"AVDD": 84.8, "VSS": 81.0}
# Supply straps on TopMetal2, 2 um wide, at these x over each level shifter
STRAP = 2.0
STRAP_OFFSETS = (10.0, 16.0, 22.0)
# The core's VSS strap may step sideways at this height; beside the compacted core it runs straight
VSS_JOG = (81.0, 15.0)


def read(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"louvik.py: {path} is missing, run make layout")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise SystemExit(f"louvik.py: {path.name} has no cell {name}")
    return cells[name]


def channel_height(count):
    return PITCH * (count + 2) + 1.0


def track_y(placed, net):
    _, x0, y0, x1, y1 = placed.pin(net)
    return (y0 + y1) / 2


def edge_exit(router, placed, pin, side, distance, net=None):
    """Run a pin's Metal3 track out past the cell's side and rise to Metal4; returns the point."""
    net = net or pin
    _, x0, y0, x1, y1 = placed.pin(pin, side)
    y = (y0 + y1) / 2
    if side == "left":
        x = placed.x0 - distance
        router.line(net, "metal3", (x1, y), (x, y))
    else:
        x = placed.x1 + distance
        router.line(net, "metal3", (x0, y), (x, y))
    router.via(net, "via3", x, y)
    return x, y


def rail_crossings(placed, net, x):
    """The y of each Metal3 rail of a net that runs under x in a placed cell."""
    found = []
    pins = placed.pins().get(net, [])
    for metal, x0, y0, x1, y1 in pins:
        if metal != "metal3":
            continue
        for other in pins:
            if other is not (metal, x0, y0, x1, y1) and abs(other[2] - y0) < 1e-6 and other[1] != x0:
                low, high = sorted((x0, other[1]))
                if low < x < high:
                    found.append(round((y0 + y1) / 2, 4))
    return sorted(set(found))


def tap(router, net, x, y):
    router.via(net, "via3", x, y)
    return x, y


def main():
    top = gdstk.Cell("louvik")
    router = Router(top)

    # Core in its own coordinates
    core_cell = read("louvik_core")
    (cx0, cy0), (_, _) = core_cell.bounding_box()
    core = Placed(top, core_cell, "core").place(cx0, cy0)

    # Clock driver above the P-side switch, turned so that its outputs face the core's taps
    driver = Placed(top, read("clock_driver"), "clock_driver", quarter_turns=2)
    channel1 = channel_height(4) + 4 * STRAP + 2.0
    driver.place(DRIVER_LEFT, core.y1 + channel1)

    # Level shifters in a row above the driver
    shifter_cell = read("level_shifter")
    channel2 = channel_height(len(SHIFTERS))
    shifters = {}
    x = DRIVER_LEFT
    for name, _ in SHIFTERS:
        shifters[name] = Placed(top, shifter_cell, name).place(x, driver.y1 + channel2)
        x = shifters[name].x1 + CELL_GAP
    shifter_top = max(s.y1 for s in shifters.values())

    # Logic-supply detector above them
    channel3 = channel_height(2 * len(SHIFTERS) + 2)
    detector = Placed(top, read("dvdd_detector"), "dvdd_detector").place(DRIVER_LEFT, shifter_top + channel3)

    # Phases straight down to the core's tracks
    for index, net in enumerate(PHASES):
        x = PHASE_TAP + index * PITCH
        start = edge_exit(router, driver, net, "left", driver.x0 - x)
        router.line(net, "metal4", start, (x, track_y(core, net)))
        tap(router, net, x, track_y(core, net))

    # PARKB over the core to the bias mirror
    parkb = edge_exit(router, driver, "PARKB", "left", driver.x0 - (PHASE_TAP + len(PHASES) * PITCH))
    tap(router, "PARKB", PARKB_TAP, track_y(core, "PARKB"))
    router.channel({"PARKB": [(PARKB_TAP, track_y(core, "PARKB"), "below"), (*parkb, "above")]},
                   core.y1, core.y1 + channel_height(1))

    # Shifted levels into the driver's inputs
    nets = {}
    for index, (name, net) in enumerate(SHIFTERS):
        into = edge_exit(router, driver, net, "right", (index + 1) * PITCH)
        out = edge_exit(router, shifters[name], "OUT", "right", PITCH, net)
        nets[net] = [(*into, "below"), (*out, "above")]
    router.channel(nets, driver.y1, driver.y1 + channel2)

    # LOST to every level shifter
    lost = [(*edge_exit(router, detector, "LOST", "right", PITCH), "above")]
    for name, _ in SHIFTERS:
        lost.append((*edge_exit(router, shifters[name], "LOST", "left", PITCH), "below"))
    router.channel({"LOST": lost}, shifter_top, shifter_top + channel3)

    # Analog pins down to the bottom edge
    bottom = core.y0 - RING_MARGIN - RING_WIDTH - 2.0
    for net, x in ANALOG_TAPS.items():
        y = track_y(core, net)
        tap(router, net, x, y)
        router.line(net, "metal4", (x, y), (x, bottom))
        label(top, "metal4", net, x - 0.15, bottom - 0.15, x + 0.15, bottom + 0.3)

    # Supply straps down over each level shifter, joined in the first channel
    straps = {"AVDD": [], "VSS": [], "DVDD": []}
    for shifter in shifters.values():
        for offset, net in zip(STRAP_OFFSETS, ("AVDD", "VSS", "DVDD")):
            straps[net].append(shifter.x0 + offset)
    joins = {"AVDD": core.y1 + 4.0, "VSS": core.y1 + 8.5}
    dvdd_join = detector.y1 + 3.0
    for net, places in straps.items():
        low = joins.get(net, driver.y1)
        high = dvdd_join if net == "DVDD" else detector.y1
        for x in places:
            router.line(net, "topmetal2", (x, low), (x, high), STRAP)
            for cell in (driver, *shifters.values(), detector):
                for y in rail_crossings(cell, net, x):
                    router.stack(net, "metal3", "topmetal2", x, y, 2, 2)
            if net in joins:
                router.via(net, "topvia2", x, low)

    # Detector's DVDD input from the first level shifter's rail
    first = shifters[SHIFTERS[0][0]]
    rail = edge_exit(router, first, "DVDD", "left", 3 * PITCH)
    sense = edge_exit(router, detector, "DVDD", "left", 3 * PITCH)
    router.line("DVDD", "metal4", rail, sense)

    # Core supplies up to the joins
    for net, x in CORE_SUPPLY_TAPS.items():
        router.stack(net, "metal3", "topmetal2", x, track_y(core, net), 2, 1)
    avdd_x = CORE_SUPPLY_TAPS["AVDD"]
    router.line("AVDD", "topmetal2", (avdd_x, bottom), (avdd_x, joins["AVDD"]), STRAP)
    router.via("AVDD", "topvia2", avdd_x, joins["AVDD"])
    vss_x, vss_jog = CORE_SUPPLY_TAPS["VSS"], VSS_JOG
    router.line("VSS", "topmetal2", (vss_x, bottom), (vss_x, vss_jog[1]), STRAP)
    router.line("VSS", "topmetal2", (vss_x, vss_jog[1]), (vss_jog[0], vss_jog[1]), STRAP)
    router.line("VSS", "topmetal2", (vss_jog[0], vss_jog[1]), (vss_jog[0], joins["VSS"]), STRAP)
    router.via("VSS", "topvia2", vss_jog[0], joins["VSS"])
    for x in straps["DVDD"]:
        router.via("DVDD", "topvia2", x, dvdd_join)
    router.line("DVDD", "topmetal1", (min(straps["DVDD"]), dvdd_join), (max(straps["DVDD"]), dvdd_join), 1.64)
    for net, y in joins.items():
        places = straps[net] + [avdd_x if net == "AVDD" else vss_jog[0]]
        router.line(net, "topmetal1", (min(places), y), (max(places), y), 1.64)
    for net, x in (("AVDD", avdd_x), ("VSS", vss_x)):
        label(top, "topmetal2", net, x - STRAP / 2, bottom - 0.15, x + STRAP / 2, bottom + 2.0)

    router.check([core, driver, detector, *shifters.values()])
    library = gdstk.Library("louvik", unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        library.add(cell)
    library.add(top)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"louvik.py: wrote {OUTPUT.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
          f"{(x1 - x0) * (y1 - y0) * 1e-6:.4f} mm2")


if __name__ == "__main__":
    try:
        main()
    except RouteError as error:
        raise SystemExit(f"louvik.py: {error}")
