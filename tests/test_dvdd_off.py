# Logic-supply-off figure tests

import numpy as np
import pytest

from conftest import write_wave
from louvik import dvdd_off

AVDD = 3.3
DVDD = 1.2
PERIOD = 250e-9
EDGE = 2e-9
STOP = 76e-6
DVDD_SPANS = [(10e-6, 12e-6, 0.0, DVDD), (37e-6, 39e-6, DVDD, 0.0), (50e-6, 52e-6, 0.0, DVDD)]
CLOCK_RUNS = [(14.1875e-6, 36.1875e-6), (54.1875e-6, STOP)]
RELEASES = (16.1875e-6, 56.1875e-6)


def dvdd_level(time):
    level = np.zeros_like(time)
    for start, stop, before, after in DVDD_SPANS:
        level = np.where(time >= start, np.interp(time, [start, stop], [before, after]), level)
    return level


def clock_level(time, runs=CLOCK_RUNS):
    phase = np.mod(time, PERIOD)
    pulse = np.interp(phase, [0.0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0.0, 1.0, 1.0, 0.0, 0.0])
    running = np.zeros_like(time, dtype=bool)
    for start, stop in runs:
        running |= (time >= start) & (time <= stop)
    return np.where(running, pulse, 0.0)


def step(time, at, before, after):
    return np.interp(time, [at, at + EDGE], [before, after])


def bench_wave(folder, clocks=(65, 65), currents=(30e-9, 50e-9), releases=RELEASES, ready_at_fall=True,
               early_ready=False, runs=CLOCK_RUNS, fall=True):
    """A run with both wake-ups, READY after the given rising edges, and the given AVDD currents."""
    edges = np.arange(0.0, STOP, PERIOD)
    extra = np.concatenate([edges, edges + EDGE, edges + PERIOD / 2, edges + PERIOD / 2 + EDGE,
                            [t for span in DVDD_SPANS for t in span[:2]], [t for run in runs for t in run],
                            np.array(releases), np.array(releases) + EDGE])
    time = np.unique(np.round(np.concatenate([np.arange(0.0, STOP, 20e-9), extra]), 13))
    time = time[time <= STOP]
    dvdd = dvdd_level(time)
    if not fall:
        dvdd = np.where(time >= 12e-6, DVDD, dvdd)

    # PD follows DVDD and is released twice
    pd_source = step(time, releases[0], 1.0, 0.0) + step(time, 45e-6, 0.0, 1.0) - step(time, releases[1], 0.0, 1.0)
    pd = pd_source * dvdd
    clk = clock_level(time, runs) * dvdd

    # READY rises just after the chosen rising edge of each wake-up
    # The RTL holds READY until PD rises again at 45 us, and its buffer follows DVDD
    ready = np.zeros_like(time)
    for release, count, reset in zip(releases, clocks, (45e-6, STOP + 1.0)):
        rising = edges[edges > release]
        at = rising[count - 1] + 5e-9
        ready = np.maximum(ready, step(time, at, 0.0, 1.0) * (time < reset))
    if not ready_at_fall:
        ready = np.where((time > 36e-6) & (time < 50e-6), 0.0, ready)
    if early_ready:
        ready = np.maximum(ready, step(time, 53e-6, 0.0, 1.0))
    ready = ready * dvdd

    # The RTL's unknown READY follows DVDD up while it ramps
    ramping = ((time > 10e-6) & (time < 11e-6)) | ((time > 50e-6) & (time < 51e-6))
    ready = np.where(ramping, dvdd, ready)

    # AVDD current: the two windows' own levels, 5 uA while biased
    never_up, fallen = currents
    i_avdd = np.where(time < 10.5e-6, never_up, 5e-6)
    i_avdd = np.where((time >= 38e-6) & (time < 50.5e-6), fallen, i_avdd)
    i_avdd = np.where((time >= 37e-6) & (time < 38.6e-6), 6e-6, i_avdd)

    absent = (dvdd < 0.05 * DVDD)
    columns = {"time": time, "avdd": np.full_like(time, AVDD), "dvdd": dvdd, "clk": clk, "pd": pd, "ready": ready,
               "enh": np.where(absent, 0.0, AVDD * (time > 17e-6)), "tfh": np.zeros_like(time),
               "clkh": clock_level(time, runs) * AVDD, "lost": np.where(absent, AVDD, 0.0),
               "i_avdd": i_avdd, "i_dvdd": np.zeros_like(time)}
    return write_wave(folder / "wave.txt", columns).parent


def test_known_run(tmp_path):
    print("dvdd_off: both windows and both wake-ups of a synthetic run")
    figures = dvdd_off.dvdd_off_bench(bench_wave(tmp_path))
    assert figures["never_up_na"] == pytest.approx(30.0, rel=1e-6)
    assert figures["fallen_na"] == pytest.approx(50.0, rel=1e-6)
    assert figures["ready_clocks"] == 65
    assert figures["first_ready_clocks"] == 65
    assert figures["held_peak_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["lost_low_v"] == pytest.approx(AVDD)


def test_windows_in_both_orders(tmp_path):
    print("dvdd_off: unequal currents keep their own windows")
    figures = dvdd_off.dvdd_off_bench(bench_wave(tmp_path, currents=(80e-9, 20e-9)))
    assert figures["never_up_na"] == pytest.approx(80.0, rel=1e-6)
    assert figures["fallen_na"] == pytest.approx(20.0, rel=1e-6)


def test_each_wake_up_counted_apart(tmp_path):
    print("dvdd_off: the second wake-up is the one that the row judges")
    figures = dvdd_off.dvdd_off_bench(bench_wave(tmp_path, clocks=(65, 67)))
    assert figures["ready_clocks"] == 67
    assert figures["first_ready_clocks"] == 65
    figures = dvdd_off.dvdd_off_bench(bench_wave(tmp_path, clocks=(67, 66)))
    assert figures["ready_clocks"] == 66
    assert figures["first_ready_clocks"] == 67


def test_ready_low_at_the_fall_fails(tmp_path):
    print("dvdd_off: READY must be high when DVDD falls")
    with pytest.raises(ValueError, match="not high"):
        dvdd_off.dvdd_off_bench(bench_wave(tmp_path, ready_at_fall=False))


def test_ready_before_the_release_fails(tmp_path):
    print("dvdd_off: READY that comes back before the release fails")
    with pytest.raises(ValueError, match="before the release"):
        dvdd_off.dvdd_off_bench(bench_wave(tmp_path, early_ready=True))


def test_clock_and_pd_together_fail(tmp_path):
    print("dvdd_off: a release 0.5 ns from a clock edge fails")
    edge = 64 * PERIOD + PERIOD / 2 - 0.5e-9
    with pytest.raises(ValueError, match="apart"):
        dvdd_off.dvdd_off_bench(bench_wave(tmp_path, releases=(edge, RELEASES[1])))


def test_input_spacing_known():
    time = np.linspace(0.0, 10e-9, 10001)
    pd = np.interp(time, [3e-9, 3.01e-9], [0.0, 1.0])
    clk = np.interp(time, [5e-9, 5.01e-9], [0.0, 1.0])
    assert dvdd_off.input_spacing(time, pd, clk, 0.5) == pytest.approx(2e-9, abs=1e-12)
    assert dvdd_off.input_spacing(time, clk, pd, 0.5) == pytest.approx(2e-9, abs=1e-12)


def test_dvdd_that_never_falls_fails(tmp_path):
    print("dvdd_off: a run in which DVDD never falls")
    with pytest.raises(ValueError, match="rise, fall and rise again"):
        dvdd_off.dvdd_off_bench(bench_wave(tmp_path, fall=False))


def test_garbled_input_fails(tmp_path, capsys):
    print("dvdd_off: missing and truncated waves")
    assert dvdd_off.main([str(tmp_path)]) == 1
    (tmp_path / "wave.txt").write_text("time avdd dvdd\n0 3.3 0\n")
    assert dvdd_off.main([str(tmp_path)]) == 1
    assert "dvdd_off:" in capsys.readouterr().err
