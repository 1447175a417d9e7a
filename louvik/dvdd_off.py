"""Logic-supply-off bench figures from wave.txt"""

import os
import sys
from pathlib import Path

import numpy as np

from louvik.post import SUPPLY_SETTLED, crossings, first_crossing, report, window_mean
from louvik.waves import read_wave

COLUMNS = ["time", "avdd", "dvdd", "clk", "pd", "ready", "enh", "tfh", "clkh", "lost", "i_avdd", "i_dvdd"]
HELD = ("enh", "tfh", "clkh")

# DVDD counts as absent below 5 % of its level, and as up from 99 %
DOWN = 0.05
UP = 0.99
# The macro settles for 3 us after DVDD reaches 0 V, and a window lasts at least 2 us
SETTLE = 3e-6
SHORTEST_WINDOW = 2e-6
# Two inputs of the sequencer changing closer than this upset d_cosim
CLASH = 1e-9


def input_spacing(time, pd, clk, threshold):
    """Smallest time between a PD edge and a CLK edge at the bridge threshold."""
    pd_edges = np.concatenate([crossings(time, pd, threshold, +1), crossings(time, pd, threshold, -1)])
    clk_edges = np.concatenate([crossings(time, clk, threshold, +1), crossings(time, clk, threshold, -1)])
    if len(pd_edges) == 0 or len(clk_edges) == 0:
        raise ValueError("pd or clk has no edge")
    return float(np.min(np.abs(pd_edges[:, None] - clk_edges[None, :])))


def wake_up(time, wave, release, threshold, after):
    """Clocks from a release to READY, and when READY rises."""
    ready = first_crossing(time, wave["ready"], threshold, +1, "ready", after)
    if ready <= release:
        raise ValueError(f"ready rises at {ready * 1e6:.3f} us, before the release at {release * 1e6:.3f} us")
    rising = crossings(time, wave["clk"], threshold, +1)
    return int(np.count_nonzero((rising > release) & (rising <= ready))), ready


def dvdd_off_figures(wave):
    time = wave["time"]
    dvdd = wave["dvdd"]
    level = float(np.max(dvdd))
    if level <= 0.0:
        raise ValueError("dvdd never rises")
    threshold = 0.5 * level

    # Find where DVDD leaves 0 V, falls back and returns
    rises = crossings(time, dvdd, DOWN * level, +1)
    falls = crossings(time, dvdd, DOWN * level, -1)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError(f"dvdd must rise, fall and rise again, found {len(rises)} rises and {len(falls)} falls")
    first_up, fallen, back = rises[0], falls[0], rises[1]
    valid = crossings(time, dvdd, UP * level, +1)
    fall_start = crossings(time, dvdd, UP * level, -1)
    if len(valid) != 2 or len(fall_start) != 1 or not valid[0] < fall_start[0] < fallen < back < valid[1]:
        raise ValueError("dvdd is not up between its rise and its fall")
    fall_start = fall_start[0]

    # Average the AVDD current with DVDD never up, then after it fell
    windows = {"never_up": (SUPPLY_SETTLED, first_up), "fallen": (fallen + SETTLE, back)}
    figures = {}
    for name, (start, stop) in windows.items():
        if stop - start < SHORTEST_WINDOW:
            raise ValueError(f"the {name} window lasts {(stop - start) * 1e6:.2f} us, "
                             f"under {SHORTEST_WINDOW * 1e6:.0f} us")
        figures[f"{name}_na"] = window_mean(time, wave["i_avdd"], start, stop) * 1e9

    # Read the level-shifted controls and the detector in both windows
    absent = np.zeros_like(time, dtype=bool)
    for start, stop in windows.values():
        absent |= (time >= start) & (time <= stop)
    figures["held_peak_v"] = float(max(np.max(wave[name][absent]) for name in HELD))
    figures["lost_low_v"] = float(np.min(wave["lost"][absent]))

    # Check the two inputs of the sequencer never change together
    spacing = input_spacing(time, wave["pd"], wave["clk"], threshold)
    if spacing < CLASH:
        raise ValueError(f"pd and clk change {spacing * 1e12:.0f} ps apart, under {CLASH * 1e9:.0f} ns")
    figures["input_spacing_ns"] = spacing * 1e9

    # Wake up once, and be ready when DVDD falls
    # READY is read only once DVDD is up, because the RTL's unknown state
    # passes the READY buffer while DVDD ramps and PD is still below the bridge.
    releases = crossings(time, wave["pd"], threshold, -1)
    releases = releases[releases > SUPPLY_SETTLED]
    if len(releases) != 2 or not first_up < releases[0] < fall_start or releases[1] < back:
        raise ValueError(f"pd must be released once before dvdd falls and once after it returns, "
                         f"found {len(releases)} releases")
    figures["first_ready_clocks"], first_ready = wake_up(time, wave, releases[0], threshold, valid[0])
    if first_ready >= fall_start or np.interp(fall_start, time, wave["ready"]) < threshold:
        raise ValueError("ready is not high when dvdd starts to fall")

    # Wake up again after DVDD returns with PD high
    figures["ready_clocks"], _ = wake_up(time, wave, releases[1], threshold, valid[1])
    return figures


def dvdd_off_bench(folder):
    return dvdd_off_figures(read_wave(Path(folder) / "wave.txt", COLUMNS))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        print("usage: python3 -m louvik.dvdd_off [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))

    return report("dvdd_off", lambda: dvdd_off_bench(folder))


if __name__ == "__main__":
    sys.exit(main())
