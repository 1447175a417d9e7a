# Pulse kinds of the PD-on-a-clock-edge sweep

import numpy as np
import pytest

from conftest import DVDD, clock_level, step_level, time_grid, write_wave
from louvik.pd_edge import NONE, SHORTENED, WHOLE, bracket, edge_figures, inner_leads

AVDD = 3.6
STOP = 56e-6
RISE = 50e-6
FALL = 55e-6


def edge_wave(folder, gated, shifted=None, lead=0.4e-9, vddl_end=0.0):
    """A sweep record: an earlier whole pulse at 40 us, PD rising lead before the 50 us edge, and the given
    gated pulse (None, or its start and end)."""
    extra = [t + d for t in (RISE - lead, RISE, FALL, 40e-6, 45e-6) for d in (-1e-9, 0.0, 1e-9, 0.5e-9)]
    if gated is not None:
        extra += [t + d for t in gated for d in (-1e-9, 0.0, 1e-9)]
    grid = time_grid(STOP, extra=extra)
    clock = clock_level(grid, STOP)
    columns = {"time": grid, "clk": clock}
    columns["pd_a"] = step_level(grid, 27.5e-6, DVDD, 0.0) + step_level(grid, RISE - lead, 0.0, DVDD)

    def pulses(level, spans):
        out = np.zeros_like(grid)
        for start, end in spans:
            out += step_level(grid, start, 0.0, level) - step_level(grid, end, 0.0, level)
        return out

    spans = [(40e-6, 45e-6)] + ([] if gated is None else [gated])
    columns["clk_gated_a"] = pulses(DVDD, spans)
    shifted_spans = [(40e-6 + 1e-9, 45e-6 + 20e-9)] + ([] if shifted is None else [shifted])
    columns["clkh_a"] = pulses(AVDD, shifted_spans)
    columns["vddl_a"] = np.where(grid < FALL + 50e-9, DVDD, vddl_end)
    write_wave(folder / "edge.txt", columns)
    return folder


def test_no_pulse_when_pd_leads_the_latch(tmp_path):
    print("pd_edge: PD ahead of the latch's closing gives no gated pulse")
    figures = edge_figures(edge_wave(tmp_path, None))
    assert figures["gated_pulse"] == NONE
    assert figures["shifted_pulse"] == NONE
    assert figures["pd_to_clock_ps"] == pytest.approx(-400.0, abs=1.0)


def test_whole_pulse_with_a_late_start(tmp_path):
    print("pd_edge: a pulse that starts 0.8 ns late and ends with CLK is whole")
    figures = edge_figures(edge_wave(tmp_path, (RISE + 0.8e-9, FALL + 0.3e-9), (RISE + 1.8e-9, FALL + 20e-9)))
    assert figures["gated_pulse"] == WHOLE
    assert figures["shifted_pulse"] == WHOLE
    assert figures["gated_delay_ps"] == pytest.approx(800.0, abs=20.0)


def test_pulse_cut_short_is_shortened(tmp_path):
    print("pd_edge: a gated pulse that ends 1 us into the high phase is shortened")
    figures = edge_figures(edge_wave(tmp_path, (RISE + 0.5e-9, RISE + 1e-6)))
    assert figures["gated_pulse"] == SHORTENED


def test_runt_under_half_the_swing_is_shortened(tmp_path, monkeypatch):
    print("pd_edge: a runt that peaks at a third of DVDD is shortened")
    folder = edge_wave(tmp_path, None)
    text = (folder / "edge.txt").read_text().splitlines()
    names = text[0].split()
    data = np.loadtxt(folder / "edge.txt", skiprows=1)
    time = data[:, 0]
    column = names.index("clk_gated_a")
    data[:, column] += np.where(np.abs(time - (RISE + 0.5e-9)) <= 0.5e-9, DVDD / 3, 0.0)
    write_wave(folder / "edge.txt", {name: data[:, index] for index, name in enumerate(names)})
    assert edge_figures(folder)["gated_pulse"] == SHORTENED


def test_switched_supply_left_up_fails(tmp_path):
    print("pd_edge: VDDL not parked at the end of the record fails")
    with pytest.raises(ValueError, match="not parked"):
        edge_figures(edge_wave(tmp_path, None, vddl_end=0.6))


def test_inner_leads_split_the_bracket_evenly():
    print("pd_edge: four leads split 3000 to 1000 ps into five equal steps")
    assert inner_leads(3000, 1000, 4) == [2600, 2200, 1800, 1400]


def test_inner_leads_stop_at_the_resolution():
    print("pd_edge: no lead is run closer than 10 ps to a lead already run")
    assert inner_leads(450, 440, 4) == []
    assert inner_leads(460, 430, 4) == [450, 440]


def test_bracket_finds_the_first_pulse():
    print("pd_edge: the bracket is the last lead with no pulse and the next with one")
    results = {3000: {"gated_pulse": NONE}, 1000: {"gated_pulse": NONE}, 500: {"gated_pulse": WHOLE},
               0: {"gated_pulse": WHOLE}}
    assert bracket(results) == (1000, 500)
    assert bracket({500: {"gated_pulse": WHOLE}, 0: {"gated_pulse": WHOLE}}) is None
