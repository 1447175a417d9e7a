"""Sequencer supply cell layout"""

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import ROOT, Block, Device, box, label, via, write_cell  # noqa: E402

OUTPUT = ROOT / "build" / "gds" / "sequencer_supply.gds"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
ROW_HEIGHT = 3.78

# Always-on row, left to right, with each pin's net
ROW = [
    ("XRAIL", "sg13g2_fill_2", {}),
    ("XPDB", "sg13g2_inv_1", {"A": "PD", "Y": "PDB"}),
    ("XCG", "sg13g2_lgcp_1", {"CLK": "CLK", "GATE": "PDB", "GCLK": "GCLK"}),
    ("XHG", "sg13g2_nor2b_1", {"A": "CLK_GATED", "B_N": "PD", "Y": "HG"}),
    ("XPG", "sg13g2_nand2b_1", {"A_N": "PD", "B": "VDDL", "Y": "PDL"}),
    ("XCKO", "sg13g2_and2_1", {"A": "GCLK", "B": "VDDL", "X": "CLK_GATED"}),
    ("XISEN", "sg13g2_nor2b_1", {"A": "PDL", "B_N": "BIAS_EN_L", "Y": "BIAS_EN"}),
    ("XISTF", "sg13g2_nor2b_1", {"A": "PDL", "B_N": "TRACK_FORCE_L", "Y": "TRACK_FORCE"}),
    ("XISRD", "sg13g2_nor2b_1", {"A": "PDL", "B_N": "READY_L", "Y": "READY"}),
]

# Via1 on each pin, in the cell's own um
# Each point lies on the 5 nm grid where the pin's Metal1 holds a whole via pad, and the pins
# of one cell are at least 0.41 um apart in x, so their Metal2 stubs to the
# channel above never meet. The outputs of the nor2b and nand2b cells are
# taken low on their lower leg for that reason.
PIN_VIA = {
    "sg13g2_inv_1": {"A": (0.465, 1.685), "Y": (0.97, 2.5)},
    "sg13g2_lgcp_1": {"GATE": (1.44, 1.945), "CLK": (4.9, 1.85), "GCLK": (6.67, 2.5)},
    "sg13g2_nor2b_1": {"B_N": (0.445, 1.685), "A": (1.955, 1.685), "Y": (1.465, 0.96)},
    "sg13g2_nand2b_1": {"A_N": (0.4, 1.685), "B": (1.02, 1.685), "Y": (1.95, 0.96)},
    "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.6)},
}

# Channel above the row, bottom track first
LOGIC_NETS = ["DVDD", "VSS", "PD", "PDB", "CLK", "GCLK", "HG", "CLK_GATED", "VDDL", "PDL",
              "BIAS_EN_L", "TRACK_FORCE_L", "READY_L", "BIAS_EN", "TRACK_FORCE", "READY"]
LEFT_PORTS = ["DVDD", "VSS", "PD", "CLK"]
RIGHT_PORTS = ["CLK_GATED", "BIAS_EN", "TRACK_FORCE", "READY"]
# Nets to and from the routed block, in the order of its pins
TOP_PORTS = ["VDDL", "GCLK", "PDL", "BIAS_EN_L", "TRACK_FORCE_L", "READY_L"]
# Nets that both channels carry, joined on Metal4 left of the rows
SHARED = ["VDDL", "HG", "DVDD", "VSS"]


def device_block():
    """Header, park pull-down and decoupling under a channel of their own."""
    block = Block("sequencer_supply_devices", SHARED)
    block.skip(1.0)
    block.place(Device("XMHDR", "pmosHV", 16, 0.45, ("VDDL", "HG", "DVDD", "DVDD"), ng=4))
    well_end = block.x
    block.place(Device("XMPDN", "nmosHV", 0.3, 0.45, ("VDDL", "HG", "VSS", "VSS")), gap=5.0)
    block.place(Device("XMCDL", "nmosHV", 10, 10, ("VSS", "VDDL", "VSS", "VSS")))
    block.wire()
    block.tap("DVDD", 0.4, well_end + 1.2, well=True)
    block.tap("VSS", well_end + 2.6, block.x + 1.2)
    box(block.cell, "nwell", -0.4, -2.4, well_end + 1.9, block.row_top + 0.9)
    box(block.cell, "tgo", -0.4, -2.4, block.x + 1.9, block.row_top + 0.9)
    return block


def logic_block(kit):
    """The always-on kit cells abutted in one row, under a channel of their own."""
    block = Block("sequencer_supply_logic", LOGIC_NETS)
    block.row_top = ROW_HEIGHT
    block.channel = ROW_HEIGHT + 1.4
    x = 0.0
    for _, name, pins in ROW:
        cell = kit[name]
        block.cell.add(gdstk.Reference(cell, (x, 0.0)))
        for pin, net in pins.items():
            px, py = PIN_VIA[name][pin]
            via(block.cell, "via1", x + px, py)
            block.stub(net, x + px, py)
        x += cell_width(cell)
    block.row_end = x

    # Tie the rails to their tracks over the fill cell
    via(block.cell, "via1", 0.24, ROW_HEIGHT)
    block.stub("DVDD", 0.24, ROW_HEIGHT)
    via(block.cell, "via1", 0.72, 0.0)
    block.stub("VSS", 0.72, 0.0)
    return block


def cell_width(cell):
    """Width of a kit cell from its boundary (189/4)."""
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (189, 4):
            (x0, _), (x1, _) = polygon.bounding_box()
            return round(x1 - x0, 4)
    raise ValueError(f"{cell.name} has no boundary")


def main():
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.read_gds(str(KIT_GDS))
    kit = {cell.name: cell for cell in library.cells}
    missing = {name for _, name, _ in ROW} - set(kit)
    if missing:
        raise SystemExit(f"sequencer_supply.py: the kit's GDS has no {sorted(missing)[0]}")
    top = gdstk.Cell("sequencer_supply")

    # Blocks, the logic row above the devices' channel
    devices = device_block()
    logic = logic_block(kit)
    y_logic = devices.channel + len(SHARED) * Block.TRACK_PITCH + 2.5
    x_shared = {net: -1.2 - index * 0.8 for index, net in enumerate(SHARED)}
    left = min(x_shared.values()) - 1.0

    # Ports on the right, and risers to the top edge past the row
    x_top = {net: logic.row_end + 1.0 + index * 0.8 for index, net in enumerate(TOP_PORTS)}
    right = max(x_top.values()) + 1.5
    for net, x in x_shared.items():
        devices.extend(net, x)
        logic.extend(net, x)
    for net in LEFT_PORTS:
        logic.extend(net, left + 0.3)
    for net in RIGHT_PORTS:
        logic.extend(net, right - 0.3)
    for net, x in x_top.items():
        logic.extend(net, x)
    devices.tracks()
    logic.tracks()
    top.add(gdstk.Reference(devices.cell, (0.0, 0.0)))
    top.add(gdstk.Reference(logic.cell, (0.0, y_logic)))

    # Join the shared nets on Metal4
    for net, x in x_shared.items():
        low, high = devices.track_y(net), y_logic + logic.track_y(net)
        box(top, "metal4", x - 0.15, low - 0.3, x + 0.15, high + 0.3)
        via(top, "via3", x, low)
        via(top, "via3", x, high)

    # Risers on Metal2 up to the block's side
    edge = y_logic + logic.track_y(LOGIC_NETS[-1]) + 2.0
    for net, x in x_top.items():
        y = y_logic + logic.track_y(net)
        via(top, "via2", x, y)
        box(top, "metal2", x - 0.1, y - 0.145, x + 0.1, edge - 0.3)
        via(top, "via2", x, edge - 0.4)
        box(top, "metal3", x - 0.2, edge - 0.6, x + 0.2, edge)
        label(top, "metal3", net, x - 0.15, edge - 0.35, x + 0.15, edge - 0.05)

    # Port labels at the left and right ends of the tracks
    for net in LEFT_PORTS:
        y = y_logic + logic.track_y(net)
        label(top, "metal3", net, left, y - 0.1, left + 0.3, y + 0.1)
    for net in RIGHT_PORTS:
        y = y_logic + logic.track_y(net)
        label(top, "metal3", net, right - 0.3, y - 0.1, right, y + 0.1)

    width, height = write_cell(top, OUTPUT)
    print(f"sequencer_supply.py: wrote {OUTPUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
