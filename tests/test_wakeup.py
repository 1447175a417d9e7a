# Power-down figures of the kit-cell deck

import numpy as np
import pytest

from conftest import DVDD, PERIOD, clock_level, step_level, time_grid, write_wave
from louvik import wakeup
from louvik.wakeup import COLUMNS, powerdown_figures

RELEASE = 27.5e-6
ENTRY = 42e-6
CLOCK_END = 45e-6
STOP = 47e-6


def powerdown_wave(folder, current=70e-9, logic=60e-9, bias_edge=40e-6, pulse_at=None, parked=0.0, ready_at=None,
                   gated_end=CLOCK_END, parked_end=0.0):
    """A kit-cell record: PD falls mid-period, VDDL rises, bias and forced track rise on bias_edge, and PD
    rises again 2 us into a clock pulse, which ends with CLK."""
    grid = time_grid(STOP, extra=[t + d for t in (RELEASE, ENTRY, gated_end) for d in (-1e-9, 1e-9, 20e-9)])
    columns = {"time": grid, "clk": clock_level(grid, STOP)}
    columns["pd_a"] = step_level(grid, RELEASE, DVDD, 0.0) + step_level(grid, ENTRY, 0.0, DVDD)
    columns["pdl_a"] = step_level(grid, RELEASE + 10e-9, DVDD, 0.0) + step_level(grid, ENTRY + 1e-9, 0.0, DVDD)
    columns["vddl_a"] = (step_level(grid, RELEASE + 5e-9, parked, DVDD, ramp=10e-9)
                         - step_level(grid, gated_end + 50e-9, 0.0, DVDD - parked_end, ramp=20e-9))
    for name in ("bias_en_a", "track_force_a"):
        columns[name] = step_level(grid, bias_edge + 2e-9, 0.0, DVDD) - step_level(grid, ENTRY + 3e-9, 0.0, DVDD)
    columns["ready_a"] = np.zeros_like(grid) if ready_at is None else step_level(grid, ready_at, 0.0, DVDD)
    gated = np.where((grid > RELEASE) & (grid < gated_end + 1e-9), columns["clk"], 0.0)
    if pulse_at is not None:
        gated = np.where(np.abs(grid - pulse_at) < 1e-6, DVDD, gated)
    columns["clk_gated_a"] = gated
    columns["i_a"] = np.where(grid < RELEASE + 20e-9, current, 20e-6)
    columns["id_a"] = np.where(grid < RELEASE + 20e-9, logic, 5e-6)
    write_wave(folder / "powerdown.txt", {name: columns[name] for name in COLUMNS})
    return folder


def test_powerdown_figures_of_a_clean_record(tmp_path):
    print("wakeup: the current over the two periods before the release, and the release clock")
    figures = powerdown_figures(powerdown_wave(tmp_path))
    assert figures["powerdown_na"] == pytest.approx(70.0, rel=1e-6)
    assert figures["powerdown_dvdd_na"] == pytest.approx(60.0, rel=1e-6)
    assert figures["release_clocks"] == 2
    assert figures["switched_supply_v"] == pytest.approx(DVDD, rel=1e-6)


@pytest.mark.parametrize("case, options, message", [
    ("a gated clock pulse in power-down", {"pulse_at": 20e-6}, "clk_gated_a is high in power-down"),
    ("VDDL left up in power-down", {"parked": 0.3}, "rises above"),
    ("bias released one clock early", {"bias_edge": 40e-6 - PERIOD}, "1 clocks after the release"),
    ("READY before the end of the deck", {"ready_at": 35e-6}, "ready_a rises"),
    ("the gated clock cut when PD rises", {"gated_end": ENTRY + 5e-9}, "not with the clock pulse"),
    ("VDDL left up after PD rises", {"parked_end": 0.6}, "not parked at the end"),
], ids=lambda value: value if isinstance(value, str) else "")
def test_powerdown_record_that_differs_from_the_rtl_fails(tmp_path, case, options, message):
    print(f"wakeup: {case} fails the bench")
    with pytest.raises(ValueError, match=message):
        powerdown_figures(powerdown_wave(tmp_path, **options))


def test_missing_record_fails_the_command(tmp_path, monkeypatch, capsys):
    print("wakeup: 'figures' on a folder with no records exits 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main(["figures"]) == 1
    assert "powerdown.txt" in capsys.readouterr().err


def test_figure_that_is_not_finite_fails_the_command(tmp_path, monkeypatch, capsys):
    print("wakeup: a NaN power-down current exits 1 and prints no figure")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(wakeup, "powerdown_figures", lambda folder: {"powerdown_na": float("nan")})
    monkeypatch.setattr(wakeup, "wakeup_bench", lambda folder: {"ready_clocks": 65})
    assert wakeup.main(["figures"]) == 1
    captured = capsys.readouterr()
    assert "powerdown_na is not finite" in captured.err
    assert "powerdown_na =" not in captured.out


def test_command_without_the_sign_off_netlist_fails(tmp_path, monkeypatch, capsys):
    print("wakeup: the bench outside signoff, with no header or netlist, exits 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wakeup.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
