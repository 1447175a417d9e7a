# Supply-ramp figure tests

import numpy as np
import pytest

from conftest import DVDD, PERIOD, clock_level, step_level, time_grid, write_wave
from louvik import ramp

AVDD = 3.3
STOP = 845e-6
RELEASE = 173e-6
FIRST_UP = (0.0, 50e-6)
SECOND_UP = (100e-6, 150e-6)
SECOND_LEAVES = SECOND_UP[0] + ramp.DOWN * (SECOND_UP[1] - SECOND_UP[0])
SECOND_VALID = SECOND_UP[0] + ramp.VALID * (SECOND_UP[1] - SECOND_UP[0])
# The deck holds CLK low until both supplies are up
CLOCK_START = 160e-6


def supply(time, span, level):
    return np.interp(time, span, [0.0, level])


def macro_columns(grid, avdd_first=True, enh_bump=(60e-6, 0.05), ready_at=823e-6, release=RELEASE,
                  current=(2e-9, 5e-9), early_ready=0.0, clock_start=CLOCK_START):
    """Columns of one macro: supplies in either order, a bump on ENH and READY at ready_at."""
    avdd_span, dvdd_span = (FIRST_UP, SECOND_UP) if avdd_first else (SECOND_UP, FIRST_UP)
    avdd = supply(grid, avdd_span, AVDD)
    dvdd = supply(grid, dvdd_span, DVDD)

    # PD follows DVDD until the release
    pd = np.minimum(dvdd, step_level(grid, release, DVDD, 0.0))

    # One bump on ENH, 1 us wide
    bump_at, bump_height = enh_bump
    enh = bump_height * np.interp(grid, [bump_at - 1e-6, bump_at, bump_at + 1e-6], [0.0, 1.0, 0.0])

    # A short READY pulse before the supplies are valid, when asked for
    ready = step_level(grid, ready_at, 0.0, DVDD)
    ready = ready + early_ready * np.interp(grid, [119e-6, 120e-6, 121e-6], [0.0, 1.0, 0.0])

    # AVDD current while the second supply is down, then in power-down
    down_current, parked_current = current
    i_avdd = np.interp(grid, [SECOND_LEAVES - 1e-10, SECOND_LEAVES + 1e-10], [down_current, parked_current])
    # The clock from clock_start on, or with no start a clock 2 us late that runs
    # throughout and is as high as DVDD while it ramps
    if clock_start is None:
        clock = np.minimum(clock_level(grid - 2e-6, STOP), dvdd)
    else:
        clock = np.where(grid > clock_start - PERIOD / 4, clock_level(grid, STOP), 0.0)
    return {
        "time": grid, "avdd": avdd, "dvdd": dvdd, "clk": clock, "pd": pd,
        "ready": ready, "enh": enh, "clkh": np.full_like(grid, AVDD) * (avdd > 0), "tfh": np.zeros_like(grid),
        "i_avdd": i_avdd,
    }


def ramp_wave(folder, first=None, second=None):
    extra = [RELEASE - 1e-9, RELEASE + 1e-9, 823e-6 - 1e-9, 823e-6 + 1e-9,
             SECOND_LEAVES - 1e-10, SECOND_LEAVES + 1e-10]
    grid = time_grid(STOP, extra=extra)
    for order, options in (("avdd_first", first), ("dvdd_first", second)):
        (folder / order).mkdir(exist_ok=True)
        write_wave(folder / order / "wave.txt", macro_columns(grid, avdd_first=order == "avdd_first", **(options or {})))
    return folder


def run(capsys, folder):
    code = ramp.main(["figures", str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.err


def test_ramp_reads_both_orders(capsys, tmp_path):
    print("checking the figures of AVDD first and DVDD first against the synthetic answer")
    code, figures, _ = run(capsys, ramp_wave(tmp_path))
    assert code == 0
    assert figures["avdd_first_enh_peak_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["avdd_first_enh_peak_dvdd_down_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["avdd_first_enh_high_us"] == 0.0
    assert figures["avdd_first_dvdd_down_na"] == pytest.approx(2.0, rel=1e-4)
    assert figures["avdd_first_clkh_dvdd_down_v"] == pytest.approx(AVDD, rel=1e-6)
    assert figures["avdd_first_tfh_dvdd_down_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["avdd_first_parked_na"] == pytest.approx(5.0, rel=1e-6)
    assert figures["avdd_first_ready_peak_dvdd_ramp_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["avdd_first_ready_after_valid_us"] == pytest.approx((823e-6 - SECOND_VALID) * 1e6, abs=1e-3)

    # Only macro A has AVDD up with DVDD down, and only macro B the reverse
    assert "dvdd_first_dvdd_down_na" not in figures
    assert "dvdd_first_enh_peak_dvdd_down_v" not in figures
    assert "avdd_first_ready_peak_avdd_down_v" not in figures
    assert figures["dvdd_first_ready_peak_avdd_down_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["dvdd_first_parked_na"] == pytest.approx(5.0, rel=1e-6)
    assert figures["dvdd_first_ready_after_valid_us"] == pytest.approx(
        figures["avdd_first_ready_after_valid_us"], abs=1e-6)


def test_ramp_counts_clocks_from_release():
    print("checking 65 rising edges from a release at 173 us to READY at 823 us")
    grid = time_grid(STOP, extra=[RELEASE, 823e-6])
    figures, _ = ramp.ramp_macro(macro_columns(grid), "avdd_first")
    assert figures["ready_clocks"] == 65

    # One period later READY comes one edge later
    assert ramp.ramp_macro(macro_columns(grid, ready_at=833e-6), "avdd_first")[0]["ready_clocks"] == 66


@pytest.mark.parametrize("higher", ["avdd_first", "dvdd_first"])
def test_ramp_keeps_each_macros_peak(capsys, tmp_path, higher):
    print(f"checking unequal ENH bumps are each kept, the higher on {higher}")
    small, large = {"enh_bump": (60e-6, 0.02)}, {"enh_bump": (160e-6, 1.7)}
    first, second = (large, small) if higher == "avdd_first" else (small, large)
    _, figures, _ = run(capsys, ramp_wave(tmp_path, first, second))
    lower = "dvdd_first" if higher == "avdd_first" else "avdd_first"
    assert figures[f"{higher}_enh_peak_v"] == pytest.approx(1.7, abs=1e-9)
    assert figures[f"{lower}_enh_peak_v"] == pytest.approx(0.02, abs=1e-9)


def test_ramp_times_enh_high_while_dvdd_ramps(capsys, tmp_path):
    print("checking a full-swing ENH pulse at 120 us, with DVDD rising, is timed and kept out of the DVDD-down peak")
    _, figures, _ = run(capsys, ramp_wave(tmp_path, first={"enh_bump": (120e-6, AVDD)}))
    assert figures["avdd_first_enh_peak_v"] == pytest.approx(AVDD, abs=1e-9)
    assert figures["avdd_first_enh_peak_dvdd_down_v"] == pytest.approx(0.0, abs=1e-12)

    # Above half of AVDD for the middle microsecond of the 2 us triangle
    assert figures["avdd_first_enh_high_us"] == pytest.approx(1.0, abs=0.2)


def test_ramp_ignores_enh_after_release(capsys, tmp_path):
    print("checking that ENH rising after the release, as in a normal wake-up, is not counted")
    _, figures, _ = run(capsys, ramp_wave(tmp_path, first={"enh_bump": (400e-6, AVDD)}))
    assert figures["avdd_first_enh_peak_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["avdd_first_enh_high_us"] == 0.0


@pytest.mark.parametrize("order", ["avdd_first", "dvdd_first"])
def test_ramp_shows_early_ready(capsys, tmp_path, order):
    print(f"checking a READY pulse at 120 us, before the second supply is valid, with {order}")
    pulse = {"early_ready": 1.0}
    first, second = (pulse, None) if order == "avdd_first" else (None, pulse)
    _, figures, _ = run(capsys, ramp_wave(tmp_path, first, second))
    if order == "avdd_first":
        # DVDD is still ramping at 120 us
        assert figures["avdd_first_ready_peak_dvdd_ramp_v"] == pytest.approx(1.0, abs=1e-9)
        assert figures["avdd_first_ready_after_valid_us"] == pytest.approx((823e-6 - SECOND_VALID) * 1e6, abs=1e-3)
        assert figures["dvdd_first_ready_peak_avdd_down_v"] == pytest.approx(0.0, abs=1e-12)
    else:
        # DVDD is valid and AVDD is still ramping at 120 us
        assert figures["dvdd_first_ready_peak_avdd_down_v"] == pytest.approx(1.0, abs=1e-9)
        # The pulse rises 1 V a microsecond and crosses half of DVDD
        crossing = 119e-6 + 0.5 * DVDD * 1e-6
        assert figures["dvdd_first_ready_after_valid_us"] == pytest.approx((crossing - SECOND_VALID) * 1e6, abs=1e-3)
        assert figures["dvdd_first_ready_clocks"] == 0
        assert figures["avdd_first_ready_peak_dvdd_ramp_v"] == pytest.approx(0.0, abs=1e-12)


def test_ramp_fails_on_early_release(capsys, tmp_path):
    print("checking a PD release before both supplies are valid fails")
    code, figures, error = run(capsys, ramp_wave(tmp_path, first={"release": 140e-6}))
    assert code == 1
    assert figures == {}
    assert "before both supplies" in error


def test_ramp_fails_without_ready(capsys, tmp_path):
    print("checking a READY that never rises fails")
    code, _, error = run(capsys, ramp_wave(tmp_path, second={"ready_at": 900e-6}))
    assert code == 1
    assert "dvdd_first: ready has no rising crossing" in error


def test_ramp_fails_on_missing_record(capsys, tmp_path):
    print("checking a missing wave.txt fails")
    code, figures, error = run(capsys, tmp_path)
    assert code == 1
    assert figures == {}
    assert "no such file" in error


def test_ramp_fails_on_truncated_row(capsys, tmp_path):
    print("checking a truncated last row fails")
    folder = ramp_wave(tmp_path)
    path = folder / "avdd_first" / "wave.txt"
    text = path.read_text().rstrip("\n")
    path.write_text(text[: text.rfind(" ")] + "\n")
    code, _, error = run(capsys, folder)
    assert code == 1
    assert "values, expected" in error


@pytest.mark.parametrize("order", ["avdd_first", "dvdd_first"])
def test_ramp_fails_on_clock_during_the_ramp(capsys, tmp_path, order):
    print(f"checking a clock that runs while DVDD ramps, so that PD and CLK cross together, fails {order}")
    running = {"clock_start": None}
    first, second = (running, None) if order == "avdd_first" else (None, running)
    code, figures, error = run(capsys, ramp_wave(tmp_path, first, second))
    assert code == 1
    assert figures == {}
    assert f"{order}: " in error
    assert "cross the bridge threshold 0 ps apart" in error


def test_ramp_command_without_the_sign_off_netlist_fails(capsys, tmp_path, monkeypatch):
    print("checking the ramp command outside signoff, with no header or netlist, exits 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ramp.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
