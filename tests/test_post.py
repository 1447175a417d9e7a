# Bench post-processing tests

import math

import numpy as np
import pytest

from conftest import DVDD, PERIOD, RELEASE, clock_level, held_output, step_level, time_grid, write_wave
from cases import sensor_waves
from louvik import post


def run(capsys, bench, folder):
    code = post.main([bench, str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_sine_bench_reads_clean_record(capsys, sine_wave):
    print("checking sine figures of a clean record sampled 3 ns before the clock edge")
    code, figures, _ = run(capsys, "sine", sine_wave(delay=3e-9))
    assert code == 0
    assert figures["sample_error_mv"] < 1e-6
    assert figures["aperture_ns"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["sfdr_db"] > 200
    assert figures["supply_uw"] == pytest.approx(155.0, rel=1e-6)


def test_sine_bench_reads_third_harmonic(capsys, sine_wave):
    print("checking a -80 dBc HD3 in the held samples reads as such")
    third = 4 * 10 ** (-80 / 20)
    code, figures, _ = run(capsys, "sine", sine_wave(third=third))
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-80, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.5)


def test_sine_bench_reads_late_sampling_instant(capsys, sine_wave):
    print("checking a sample taken 3 ns after the clock edge reads a positive aperture")
    _, figures, _ = run(capsys, "sine", sine_wave(delay=-3e-9))
    assert figures["aperture_ns"] == pytest.approx(3.0, abs=1e-3)


def test_sine_bench_catches_swapped_edge(capsys, sine_wave):
    print("checking a hold on the rising edge shows half a period of aperture")
    _, figures, _ = run(capsys, "sine", sine_wave(delay=3e-9, hold_on_rising=True))
    assert figures["aperture_ns"] == pytest.approx(-(PERIOD / 2 * 1e9 + 3.0), abs=1e-3)


@pytest.mark.parametrize("lead, fails", [(0.5e-9, True), (-0.5e-9, True), (1.5e-9, False), (-1.5e-9, False)])
def test_input_gap_of_one_sequencer(lead, fails):
    print(f"checking PD {lead * 1e9:+.1f} ns from a clock edge {'fails' if fails else 'passes'}")
    edge = 25e-6
    grid = time_grid(40e-6, extra=[edge - lead + d for d in (-1e-9, 1e-9)])
    inputs = {"clk": clock_level(grid, 40e-6), "pd": step_level(grid, edge - lead, DVDD, 0.0)}
    if fails:
        with pytest.raises(ValueError, match="within 1 ns of each other"):
            post.check_input_gap(grid, inputs, DVDD / 2)
    else:
        post.check_input_gap(grid, inputs, DVDD / 2)


def test_sine_bench_fails_on_pd_at_a_clock_edge(capsys, sine_wave):
    print("checking a release 0.5 ns after a falling clock edge voids the sine record")
    code, figures, error = run(capsys, "sine", sine_wave(release=25e-6 + 0.5e-9))
    assert code == 1
    assert figures == {}
    assert "clk and pd cross the bridge threshold 500 ps apart at 25.0000 us" in error


def settling_wave(folder, positive_error, negative_error, release=RELEASE):
    stop = 400e-6
    ready_at = 32e-6
    fall = np.arange(0.0, stop, PERIOD) + PERIOD / 2
    sampled = fall[fall > ready_at][2:]
    signs = np.ones(len(fall))
    pattern = [1, -1, 1, -1, 1, -1, -1, -1, -1, 1, -1, 1, -1, 1, 1, 1, 1, -1]
    first = len(fall) - len(sampled)
    for index in range(first, len(fall)):
        signs[index] = pattern[(index - first) % len(pattern)]

    # Alternating samples miss the level by its error
    held = []
    for index, sign in enumerate(signs):
        alternating = index > 0 and signs[index - 1] != sign
        miss = (positive_error if sign > 0 else negative_error) if alternating else 0.0
        held.append(sign * (1.0 - miss))

    grid = time_grid(stop, extra=np.concatenate([fall - PERIOD / 4, fall - PERIOD / 4 + 1e-9, [release - 1e-9, release + 1e-9]]))
    vin = held_output(grid, fall - PERIOD / 4, signs)
    out = held_output(grid, fall, held)
    write_wave(folder / "wave.txt", {
        "time": grid, "clk": clock_level(grid, stop), "pd": step_level(grid, release, DVDD, 0.0),
        "ready": step_level(grid, ready_at, 0.0, DVDD), "vin_p": 1.65 + vin / 2, "vin_n": 1.65 - vin / 2, "outp": 1.2 + out / 2, "outn": 1.2 - out / 2,
    })
    return folder


@pytest.mark.parametrize("errors", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_settling_bench_reports_worse_level(capsys, tmp_path, errors):
    print(f"checking settling errors {errors} give the larger")
    code, figures, _ = run(capsys, "settling", settling_wave(tmp_path, *errors))
    assert code == 0
    assert figures["error_mv"] == pytest.approx(max(errors) * 1e3, rel=1e-6)


def test_settling_bench_fails_on_pd_at_a_clock_edge(capsys, tmp_path):
    print("checking a release 0.5 ns before a rising clock edge voids the settling record")
    code, figures, error = run(capsys, "settling", settling_wave(tmp_path, 0.1e-3, 0.1e-3, release=20e-6 - 0.5e-9))
    assert code == 1
    assert figures == {}
    assert "pd and clk cross the bridge threshold 500 ps apart" in error


def wakeup_wave(folder, releases, currents, first_errors, late=(0, 0)):
    """One RTL record a macro, each in its own folder wakeup_a and wakeup_b."""
    stop = 1000e-6
    fall = np.arange(0.0, stop, PERIOD) + PERIOD / 2
    for suffix, release, current, first_error, periods in zip("ab", releases, currents, first_errors, late):
        grid = time_grid(stop, extra=[release + d for d in (-1e-9, 1e-9)])
        ready_at = math.ceil(release / PERIOD) * PERIOD + (64 + periods) * PERIOD + 5e-9
        after = fall[fall > ready_at]
        held = np.where(np.arange(len(after)) == 0, 0.5 + first_error, 0.5)
        out = held_output(grid, after, held)
        own = folder / f"wakeup_{suffix}"
        own.mkdir(exist_ok=True)
        write_wave(own / "wave.txt", {
            "time": grid, "clk": clock_level(grid, stop), "pd": step_level(grid, release, DVDD, 0.0),
            "ready": step_level(grid, ready_at, 0.0, DVDD), "outp": 1.2 + out / 2, "outn": 1.2 - out / 2,
            "i_supply": np.where(grid < release + PERIOD, current, 50e-6)})
    return folder


@pytest.mark.parametrize("swap", [False, True], ids=["a worse", "b worse"])
def test_wakeup_bench_reports_worse_macro(capsys, tmp_path, swap):
    print("checking each wakeup figure of the RTL run is the larger of the two macros' decks")
    releases = [33e-6, 30e-6 - 0.1e-6]
    currents = [120e-9, 80e-9]
    first_errors = [0.2e-3, 0.4e-3]
    if swap:
        releases, currents, first_errors = releases[::-1], currents[::-1], first_errors[::-1]
    code, figures, _ = run(capsys, "wakeup", wakeup_wave(tmp_path, releases, currents, first_errors))
    assert code == 0
    assert figures["powerdown_rtl_na"] == pytest.approx(120.0, rel=1e-6)
    assert "powerdown_na" not in figures
    assert figures["ready_clocks"] == 65
    assert figures["first_sample_error_mv"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("late", [(1, 0), (0, 1)], ids=["a late", "b late"])
def test_wakeup_bench_counts_the_later_ready(capsys, tmp_path, late):
    print(f"checking READY of macro {'a' if late[0] else 'b'} one period late reads 66 clocks")
    wave = wakeup_wave(tmp_path, [32e-6, 47e-6], [100e-9, 100e-9], [0.2e-3, 0.2e-3], late)
    code, figures, _ = run(capsys, "wakeup", wave)
    assert code == 0
    assert figures["ready_clocks"] == 66


@pytest.mark.parametrize("suffix", ["a", "b"])
def test_wakeup_bench_fails_without_either_deck(capsys, tmp_path, suffix):
    print(f"checking a missing record of macro {suffix} fails the wakeup figures")
    folder = wakeup_wave(tmp_path, [32e-6, 47e-6], [100e-9, 100e-9], [0.2e-3, 0.2e-3])
    (folder / f"wakeup_{suffix}" / "wave.txt").unlink()
    code, figures, error = run(capsys, "wakeup", folder)
    assert code == 1
    assert figures == {}
    assert f"wakeup_{suffix}" in error


@pytest.mark.parametrize("suffix", ["a", "b"])
def test_wakeup_bench_fails_on_pd_at_a_clock_edge(capsys, tmp_path, suffix):
    print(f"checking a release of macro {suffix} 0.5 ns before a rising clock edge voids the wakeup figures")
    releases = [33e-6, 43e-6]
    releases["ab".index(suffix)] = 40e-6 - 0.5e-9
    code, figures, error = run(capsys, "wakeup", wakeup_wave(tmp_path, releases, [1e-7, 1e-7], [2e-4, 2e-4]))
    assert code == 1
    assert figures == {}
    assert f"wakeup_{suffix}: pd and clk cross the bridge threshold 500 ps apart" in error


def test_transfer_bench_reads_sweep(capsys, tmp_path):
    print("checking transfer figures from a sweep of 201 points")
    vd = np.linspace(-1, 1, 201)
    out = 0.97 * vd + 1e-3 * vd**2
    write_wave(tmp_path / "wave.txt", {"vd": vd, "outp": 1.2 + out / 2, "outn": 1.2 - out / 2})
    code, figures, _ = run(capsys, "transfer", tmp_path)
    assert code == 0
    assert figures["gain"] == pytest.approx(0.97)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(1e-3 / (2 * 0.97)), abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_wave_prints_no_figure(capsys, tmp_path):
    print("checking a missing wave.txt fails with a reason and no figure")
    code, figures, error = run(capsys, "sine", tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in error


def test_truncated_sine_record_fails(capsys, sine_wave, tmp_path):
    print("checking a record too short for 32 samples fails")
    folder = sine_wave()
    lines = (folder / "wave.txt").read_text().splitlines()
    (folder / "wave.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures, error = run(capsys, "sine", folder)
    assert code != 0 and figures == {}
    assert "sampling edges" in error


def test_folder_defaults_to_signoff_dir(capsys, sine_wave, monkeypatch):
    print("checking the folder comes from SIGNOFF_DIR when not given")
    monkeypatch.setenv("SIGNOFF_DIR", str(sine_wave()))
    assert post.main(["sine"]) == 0
    assert "sfdr_db = " in capsys.readouterr().out


def test_unknown_bench_fails(capsys):
    print("checking an unknown bench name is refused")
    assert post.main(["nobench"]) != 0


def test_first_crossing_skips_the_supply_ramp():
    print("post: a READY glitch during the supply ramp is not READY")
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 10e-6, 11e-6])
    ready = np.array([0.0, 0.7, 0.0, 0.0, 0.0, 1.2])
    assert post.first_crossing(time, ready, 0.6, +1, "ready") < 1e-6
    assert post.first_crossing(time, ready, 0.6, +1, "ready", post.SUPPLY_SETTLED) > 10e-6
    with pytest.raises(ValueError):
        post.first_crossing(time[:4], ready[:4], 0.6, +1, "ready", post.SUPPLY_SETTLED)


def test_sine_bench_reads_sensor_record(capsys, tmp_path):
    print("checking the sine post reads a clean single-ended sensor record")
    code, figures, _ = run(capsys, "sine", sensor_waves.sensor_sine_wave(tmp_path))
    assert code == 0
    assert figures["sfdr_db"] > 200
    assert figures["sample_error_mv"] < 1e-6


def test_sine_bench_reads_sensor_second_harmonic(capsys, tmp_path):
    print("checking a -80 dBc HD2 of the one moving side reads as such")
    second = 2 * 10 ** (-80 / 20) / sensor_waves.SWING
    code, figures, _ = run(capsys, "sine", sensor_waves.sensor_sine_wave(tmp_path, second=second))
    assert code == 0
    assert figures["hd2_dbc"] == pytest.approx(-80, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("errors", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_sensor_settling_bench_reports_worse_end(capsys, tmp_path, errors):
    print(f"checking sensor settling errors {errors} give the larger and the mid-range samples are left out")
    code, figures, _ = run(capsys, "sensor_settling", sensor_waves.sensor_settling_wave(tmp_path, *errors))
    assert code == 0
    assert figures["error_mv"] == pytest.approx(max(errors) * 1e3, rel=1e-6)


def test_sensor_settling_bench_reports_port_levels(capsys, tmp_path):
    print("checking the outputs' levels at 0, 0.6 and 1.2 V on INP")
    code, figures, _ = run(capsys, "sensor_settling", sensor_waves.sensor_settling_wave(tmp_path, 0.1e-3, 0.1e-3))
    assert code == 0
    shift, middle = sensor_waves.OUTPUT_SHIFT, sensor_waves.MIDDLE
    for name, level in (("bottom", 0.0), ("middle", 0.6), ("top", 1.2)):
        assert figures[f"outp_{name}_v"] == pytest.approx(level + shift, abs=1e-9)
        assert figures[f"outn_{name}_v"] == pytest.approx(middle + shift, abs=1e-9)
        assert figures[f"common_{name}_v"] == pytest.approx((level + middle) / 2 + shift, abs=1e-9)


def test_sensor_settling_bench_fails_without_middle_level(capsys, tmp_path):
    print("checking a sensor settling record with two samples at 0.6 V fails")
    code, figures, error = run(capsys, "sensor_settling",
                               sensor_waves.sensor_settling_wave(tmp_path, 0.1e-3, 0.1e-3, middle_samples=2, stop=250e-6))
    assert code == 1 and figures == {}
    assert "no three samples in a row at 0.6 V" in error


def test_port_levels_need_three_settled_samples():
    print("checking a level held for two samples alone is refused")
    inputs = np.array([0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 0.6, 0.6])
    with pytest.raises(ValueError, match="no three samples in a row at 0.6 V"):
        post.port_levels(inputs, inputs, inputs, post.SENSOR_LEVELS)


def test_sensor_transfer_bench_reads_sweep(capsys, tmp_path):
    print("checking sensor transfer figures from a sweep of INP against 0.6 V")
    vin_p = np.linspace(0.0, 1.2, 121)
    difference = vin_p - 0.6
    out = 0.99 * difference + 1e-3 * difference**2
    write_wave(tmp_path / "wave.txt", {"vin_p": vin_p, "vin_n": np.full_like(vin_p, 0.6),
                                       "outp": 1.2 + out, "outn": np.full_like(vin_p, 1.2)})
    code, figures, _ = run(capsys, "sensor_transfer", tmp_path)
    assert code == 0
    assert figures["gain"] == pytest.approx(0.99)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(1e-3 * 0.6 / (2 * 0.99)), abs=1e-3)
