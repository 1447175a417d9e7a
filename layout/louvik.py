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
from draw import ROOT, label, write_cell  # noqa: E402
from louvik_core import substrate_ring  # noqa: E402
from route import PITCH, Placed, RouteError, Router  # noqa: E402

GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "louvik.gds"

# Phases from the clock driver into the core's switch channel
PHASES = ("TRKB", "TRKBL", "TRK", "TRKE", "TRKY", "KICK", "FRC", "PARK")
PHASE_TAP = -74.0
# Level shifters, left to right, and the driver input each one feeds
SHIFTERS = (("XLSCLK", "CLKH"), ("XLSEN", "ENH"), ("XLSTF", "TFH"))

# Floorplan
DRIVER_LEFT = -66.0
CELL_GAP = 3.2
RING_MARGIN = 3.0
RING_WIDTH = 1.0

# Core pins, taken off their Metal3 tracks at these x
ANALOG_TAPS = {"INP": -74.4, "INN": -73.6, "OUTP": -72.8, "OUTN": 72.8, "IBIAS": 87.9}
PARKB_TAP = 86.6
CORE_SUPPLY_TAPS = {"AVDD": 84.8, "VSS": 80.0}
# Sequencer's supply cell and block, and the nets between them by the
# supply cell's pin and the block's
SUPPLY_LEFT = 30.0
BLOCK_GAP = 6.0
BLOCK_NETS = {"GCLK": "CLK", "PDL": "PDL", "BIAS_EN_L": "BIAS_EN", "TRACK_FORCE_L": "TRACK_FORCE",
              "READY_L": "READY"}
SEQUENCER_OUTPUTS = ("CLK_GATED", "BIAS_EN", "TRACK_FORCE")
LOGIC_STRAPS = {"DVDD": 26.0, "VSS": 22.0}

# Supply straps on TopMetal2, 2 um wide, at these x of AVDD, VSS and DVDD
# over each level shifter, clear of its capacitors
STRAP = 2.0
STRAP_OFFSETS = ((33.0, 39.0, 45.0),) * 3
ANALOG_JOIN = {"AVDD": 4.0, "VSS": 8.5}
DETECTOR_LEFT = 108.0
# The core's VSS strap may step sideways at this height; beside the compacted core it runs straight
VSS_JOG = (80.0, 15.0)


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
    """Run a pin's wire out past the cell's side and rise to Metal4; returns the point."""
    net = net or pin
    metal, x0, y0, x1, y1 = placed.pin(pin, side)
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    width = min(x1 - x0, y1 - y0, 0.3) if side in ("left", "right") else min(x1 - x0, 0.3)
    if side == "left":
        end = (placed.x0 - distance, y)
        router.line(net, metal, (x1, y), end, max(width, 0.3))
    elif side == "right":
        end = (placed.x1 + distance, y)
        router.line(net, metal, (x0, y), end, max(width, 0.3))
    elif side == "top":
        end = (x, placed.y1 + distance)
        router.line(net, metal, (x, y0), end, max(width, 0.2))
    else:
        end = (x, placed.y0 - distance)
        router.line(net, metal, (x, y1), end, max(width, 0.2))
    if metal != "metal4":
        router.stack(net, metal, "metal4", *end)
    return end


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
    detector_rails = {}

    # Core in its own coordinates
    core_cell = read("louvik_core")
    (cx0, cy0), (_, _) = core_cell.bounding_box()
    core = Placed(top, core_cell, "core").place(cx0, cy0)

    # Clock driver above the P-side switch, turned so that its outputs face the core's taps
    driver = Placed(top, read("clock_driver"), "clock_driver", quarter_turns=2)
    channel1 = channel_height(4) + 4 * STRAP + 2.0
    driver.place(DRIVER_LEFT, core.y1 + channel1)

    # Level shifters in a row above the driver, from the core's left edge
    shifter_cell = read("level_shifter")
    channel2 = channel_height(len(SHIFTERS) + 2)
    shifters = {}
    x = core.x0 + RING_MARGIN
    for name, _ in SHIFTERS:
        shifters[name] = Placed(top, shifter_cell, name).place(x, driver.y1 + channel2)
        x = shifters[name].x1 + CELL_GAP
    shifter_top = max(s.y1 for s in shifters.values())

    # Logic-supply detector on end beside the core, under the last level shifter
    detector = Placed(top, read("dvdd_detector"), "dvdd_detector", quarter_turns=1)
    detector.place(DETECTOR_LEFT, core.y0 + RING_MARGIN)

    # Sequencer's supply cell and its routed block side by side, pins up
    channel3 = max(channel_height(len(SEQUENCER_OUTPUTS)), 2 * STRAP + 9.0)
    supply = Placed(top, read("sequencer_supply"), "sequencer_supply").place(SUPPLY_LEFT, shifter_top + channel3)
    block = Placed(top, read("wake_sequencer_core"), "wake_sequencer_core", quarter_turns=2)
    block.place(supply.x1 + BLOCK_GAP, supply.y0)
    band_top = max(supply.y1, block.y1)
    channel5 = channel_height(len(BLOCK_NETS) + 1)
    logic_edge = band_top + channel5 + RING_MARGIN + RING_WIDTH + 1.0
    bottom = core.y0 - RING_MARGIN - RING_WIDTH - 1.0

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

    # Shifted levels into the driver's inputs, and LOST and DVDD up from the detector
    # The detector's DVDD input leaves at its foot and rises past its far side
    # to the last level shifter's DVDD rail.
    nets = {}
    for index, (name, net) in enumerate(SHIFTERS):
        into = edge_exit(router, driver, net, "right", (index + 1) * PITCH)
        out = edge_exit(router, shifters[name], "OUT", "right", PITCH, net)
        nets[net] = [(*into, "below"), (*out, "above")]
    nets["LOST"] = [(*edge_exit(router, detector, "LOST", "top", PITCH), "below")]
    for name, _ in SHIFTERS:
        nets["LOST"].append((*edge_exit(router, shifters[name], "LOST", "left", PITCH), "above"))
    last = shifters[SHIFTERS[-1][0]]
    foot = edge_exit(router, detector, "DVDD", "bottom", PITCH)
    riser = (detector.x1 + 1.2, foot[1])
    router.line("DVDD", "metal4", foot, (foot[0], foot[1] - PITCH))
    router.line("DVDD", "metal5", (foot[0], foot[1] - PITCH), (riser[0], foot[1] - PITCH))
    router.via("DVDD", "via4", foot[0], foot[1] - PITCH)
    router.via("DVDD", "via4", riser[0], foot[1] - PITCH)
    nets["DVDD"] = [(riser[0], foot[1] - PITCH, "below"),
                    (*edge_exit(router, last, "DVDD", "right", 2 * PITCH), "above")]
    router.channel(nets, driver.y1, driver.y1 + channel2)

    # Detector rails up to the supply joins above the core
    for net in ("AVDD", "VSS"):
        _, x0, _, x1, y1 = detector.pin(net, "top")
        rail_x = (x0 + x1) / 2
        router.line(net, "metal4", (rail_x, y1 - 0.5), (rail_x, ANALOG_JOIN[net] + core.y1))
        router.stack(net, "metal3", "metal4", rail_x, y1 - 0.5)
        router.stack(net, "metal4", "topmetal1", rail_x, ANALOG_JOIN[net] + core.y1)
        detector_rails[net] = rail_x

    # Sequencer's outputs down to the level shifters
    nets = {}
    for index, ((name, _), net) in enumerate(zip(SHIFTERS, SEQUENCER_OUTPUTS)):
        shifted = edge_exit(router, shifters[name], "IN", "left", 2 * PITCH, net)
        nets[net] = [(*shifted, "below"), (*edge_exit(router, supply, net, "right", (index + 2) * PITCH), "above")]
    router.channel(nets, shifter_top, shifter_top + channel3)

    # Supply cell to block
    nets = {}
    for index, (net, pin) in enumerate(BLOCK_NETS.items()):
        nets[net] = [(*edge_exit(router, supply, net, "top", PITCH), "below"),
                     (*edge_exit(router, block, pin, "top", PITCH, net), "below")]
    vddl = edge_exit(router, supply, "VDDL", "top", PITCH)
    levels = router.channel({**nets, "VDDL": [(*vddl, "below")]}, band_top, band_top + channel5)
    _, x0, _, x1, _ = block.pin("VDDL")
    strap_x, level = (x0 + x1) / 2, levels["VDDL"]
    router.line("VDDL", "metal5", (vddl[0], level), (strap_x, level))
    router.line("VDDL", "metal5", (strap_x, level), (strap_x, block.y1 - 1.0))
    router.via("VDDL", "topvia1", strap_x, block.y1 - 1.0)

    # Logic pins up to the top edge
    for index, net in enumerate(("PD", "CLK")):
        point = edge_exit(router, supply, net, "left", (index + 1) * PITCH)
        router.line(net, "metal4", point, (point[0], logic_edge))
        label(top, "metal4", net, point[0] - 0.15, logic_edge - 0.3, point[0] + 0.15, logic_edge + 0.15)
    point = edge_exit(router, supply, "READY", "right", PITCH)
    router.line("READY", "metal4", point, (point[0], logic_edge))
    label(top, "metal4", "READY", point[0] - 0.15, logic_edge - 0.3, point[0] + 0.15, logic_edge + 0.15)

    # Analog pins down to the bottom edge
    for net, x in ANALOG_TAPS.items():
        y = track_y(core, net)
        tap(router, net, x, y)
        router.line(net, "metal4", (x, y), (x, bottom))
        label(top, "metal4", net, x - 0.15, bottom - 0.15, x + 0.15, bottom + 0.3)

    # Supply straps on TopMetal2 over each level shifter
    # They take a via stack at every crossing of a rail of their own net, and
    # TopMetal1 joins them in the channels above the core and below the
    # sequencer.
    analog_join = {net: core.y1 + y for net, y in ANALOG_JOIN.items()}
    logic_join = {"DVDD": shifter_top + 4.0, "VSS": shifter_top + 4.0 + STRAP + 2.2}
    straps = {"AVDD": [], "VSS": [], "DVDD": []}
    for shifter, offsets in zip(shifters.values(), STRAP_OFFSETS):
        for offset, net in zip(offsets, ("AVDD", "VSS", "DVDD")):
            straps[net].append(shifter.x0 + offset)
    ends = {"AVDD": (analog_join["AVDD"], shifter_top), "VSS": (analog_join["VSS"], logic_join["VSS"]),
            "DVDD": (driver.y1, logic_join["DVDD"])}
    leaves = (driver, *shifters.values())
    for net, places in straps.items():
        low, high = ends[net]
        for x in places:
            router.line(net, "topmetal2", (x, low), (x, high), STRAP)
            for cell in leaves:
                for y in rail_crossings(cell, net, x):
                    router.stack(net, "metal3", "topmetal2", x, y, 2, 2)
            for join in (analog_join, logic_join):
                if net in join and low <= join[net] <= high:
                    router.via(net, "topvia2", x, join[net])

    # Core supplies up to the join above the core
    for net, x in CORE_SUPPLY_TAPS.items():
        router.stack(net, "metal3", "topmetal2", x, track_y(core, net), 2, 1)
    avdd_x = CORE_SUPPLY_TAPS["AVDD"]
    router.line("AVDD", "topmetal2", (avdd_x, bottom), (avdd_x, analog_join["AVDD"]), STRAP)
    router.via("AVDD", "topvia2", avdd_x, analog_join["AVDD"])
    vss_x, vss_jog = CORE_SUPPLY_TAPS["VSS"], VSS_JOG
    router.line("VSS", "topmetal2", (vss_x, bottom), (vss_x, vss_jog[1]), STRAP)
    router.line("VSS", "topmetal2", (vss_x, vss_jog[1]), (vss_jog[0], vss_jog[1]), STRAP)
    router.line("VSS", "topmetal2", (vss_jog[0], vss_jog[1]), (vss_jog[0], analog_join["VSS"]), STRAP)
    router.via("VSS", "topvia2", vss_jog[0], analog_join["VSS"])
    straps["AVDD"].append(avdd_x)
    straps["VSS"].append(vss_jog[0])

    # Sequencer supplies: the supply cell's rails, and the block's VSS strap
    for net, x in LOGIC_STRAPS.items():
        point = edge_exit(router, supply, net, "left", supply.x0 - x)
        router.stack(net, "metal4", "topmetal2", *point)
        router.line(net, "topmetal2", (x, logic_join[net]), (x, logic_edge), STRAP)
        router.via(net, "topvia2", x, logic_join[net])
        straps[net].append(x)
    _, x0, _, x1, _ = block.pin("VSS")
    block_vss = (x0 + x1) / 2
    router.line("VSS", "topmetal2", (block_vss, logic_join["VSS"]), (block_vss, block.y1 - 2.0), STRAP)
    router.via("VSS", "topvia2", block_vss, logic_join["VSS"])
    for y in (block.y0 + 3.0, block.y1 - 3.0):
        router.via("VSS", "topvia2", block_vss, y)
    straps["VSS"].append(block_vss)

    # Joins on TopMetal1
    for join in (analog_join, logic_join):
        for net, y in join.items():
            places = straps[net] + ([detector_rails[net]] if join is analog_join else [])
            router.line(net, "topmetal1", (min(places), y), (max(places), y), 1.64)

    # Supply pins
    for net, x in (("AVDD", avdd_x), ("VSS", vss_x)):
        label(top, "topmetal2", net, x - STRAP / 2, bottom - 0.15, x + STRAP / 2, bottom + 2.0)
    for net, x in LOGIC_STRAPS.items():
        label(top, "topmetal2", net, x - STRAP / 2, logic_edge - 2.0, x + STRAP / 2, logic_edge + 0.15)

    # Substrate tie ring round the whole, tied to VSS where its straps cross
    children = [core, driver, detector, supply, block, *shifters.values()]
    left = min(child.x0 for child in children) - RING_MARGIN - RING_WIDTH
    right = max(child.x1 for child in children) + RING_MARGIN + RING_WIDTH
    ring = substrate_ring(top, left, bottom + 1.0, right, logic_edge - 1.0)
    router.stack("VSS", "metal1", "topmetal2", vss_x, ring[0], 2, 2)
    router.stack("VSS", "metal1", "topmetal2", LOGIC_STRAPS["VSS"], ring[1], 2, 2)

    router.check(children)
    width, height = write_cell(top, OUTPUT)
    print(f"louvik.py: wrote {OUTPUT.name}, {width:.1f} x {height:.1f} um, {width * height * 1e-6:.4f} mm2")


if __name__ == "__main__":
    try:
        main()
    except RouteError as error:
        raise SystemExit(f"louvik.py: {error}")
