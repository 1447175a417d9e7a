# Ports and wells of the drawn leaves

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402
import leaves  # noqa: E402

PORTS = {
    "clock_driver": (["CLKH", "TFH", "ENH"],
                     ["TRK", "TRKE", "TRKY", "TRKB", "TRKBL", "KICK", "FRC", "PARK", "PARKB"],
                     ["AVDD", "VSS"]),
    "level_shifter": (["IN", "LOST"], ["OUT", "OUTB"], ["AVDD", "VSS", "DVDD"]),
    "dvdd_detector": (["DVDD"], ["LOST"], ["AVDD", "VSS"]),
}


@pytest.fixture(scope="module")
def drawn():
    return {name: getattr(leaves, name)().cell for name in PORTS}


def edges(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, x1


def ports(cell):
    found = {}
    for label in cell.labels:
        assert (label.layer, label.texttype) == (30, 25), f"{label.text} is not on the Metal3 text layer"
        found.setdefault(label.text, []).append(label.origin)
    return found


@pytest.mark.parametrize("name", PORTS)
def test_signal_ports_at_their_edges(drawn, name):
    print(f"leaves: {name} has its inputs on the left edge and its outputs on the right edge")
    cell = drawn[name]
    left, right = edges(cell)
    inputs, outputs, supplies = PORTS[name]
    found = ports(cell)
    assert set(found) == set(inputs + outputs + supplies)
    for net in inputs:
        assert [round(x - 0.15, 3) for x, _ in found[net]] == [round(left, 3)], net
    for net in outputs:
        assert [round(x + 0.15, 3) for x, _ in found[net]] == [round(right, 3)], net


@pytest.mark.parametrize("name", PORTS)
def test_rails_labelled_at_both_ends(drawn, name):
    print(f"leaves: {name} has each rail labelled at the left and at the right edge")
    cell = drawn[name]
    left, right = edges(cell)
    found = ports(cell)
    for net in PORTS[name][2]:
        assert sorted(round(x, 3) for x, _ in found[net]) == [round(left + 0.5, 3), round(right - 0.5, 3)], net


def test_clock_driver_outputs_in_order(drawn):
    print("leaves: the clock driver's outputs run from top to bottom in order, at least 1.2 um apart")
    found = ports(drawn["clock_driver"])
    heights = [found[net][0][1] for net in PORTS["clock_driver"][1]]
    assert all(upper - lower >= 1.2 - 1e-6 for upper, lower in zip(heights, heights[1:]))


def test_logic_well_apart_from_analog_wells(drawn, tmp_path):
    print("leaves: the level shifter's DVDD n-well touches no AVDD n-well")
    path = tmp_path / "level_shifter.gds"
    draw.write_cell(drawn["level_shifter"], path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("level_shifter")
    wells = db.Region(top.begin_shapes_rec(layout.find_layer(31, 0))).merged()
    assert wells.count() == 2
    first, second = [db.Region(polygon) for polygon in wells.each()]
    assert first.separation_check(second, 1800).is_empty()
