"""Supply-ramp bench

benches/ramp.sp runs twice side by side, with AVDD first and with DVDD
first, each in its own folder with one ngspice thread and one macro.
"""

import os
import sys
from pathlib import Path

import numpy as np

from louvik.decks import DeckError, assemble, run_all, set_params
from louvik.post import check_input_gap, crossings, first_crossing, format_value, window_mean
from louvik.waves import read_wave

ORDERS = {"avdd_first": {"avdd_start": "0", "dvdd_start": "100u"},
          "dvdd_first": {"avdd_start": "100u", "dvdd_start": "0"}}
COLUMNS = ("time", "avdd", "dvdd", "clk", "pd", "ready", "enh", "clkh", "tfh", "i_avdd")

# A supply counts as valid from 99 % of its final level, and as down below 5 %
VALID = 0.99
DOWN = 0.05

PARKED_WINDOW = 10e-6


def supply_valid(time, level, name):
    """First time a supply reaches VALID of its final level."""
    final = float(level[-1])
    if final <= 0.0:
        raise ValueError(f"{name} ends at {final:.3g} V")
    return first_crossing(time, level, VALID * final, +1, name)


def ramp_macro(wave, order):
    """Figures of one macro: level-shifted BIAS_EN, READY and the parked current."""
    time = wave["time"]

    # Find when each supply is valid and when PD falls
    avdd_valid = supply_valid(time, wave["avdd"], "avdd")
    dvdd_valid = supply_valid(time, wave["dvdd"], "dvdd")
    both_valid = max(avdd_valid, dvdd_valid)
    threshold = 0.5 * float(wave["dvdd"][-1])
    check_input_gap(time, {"clk": wave["clk"], "pd": wave["pd"]}, threshold)
    release = first_crossing(time, wave["pd"], threshold, -1, "pd")
    if release <= both_valid:
        raise ValueError("pd falls before both supplies are valid")
    before_release = time <= release

    # Check BIAS_EN at AVDD level up to the release
    enh = wave["enh"]
    peak = int(np.argmax(np.where(before_release, enh, -np.inf)))
    figures = {"enh_peak_v": float(enh[peak])}
    notes = [f"{order}: ENH peaks at {time[peak] * 1e6:.2f} us, with AVDD at {wave['avdd'][peak]:.3f} V"
             f" and DVDD at {wave['dvdd'][peak]:.3f} V"]
    high = before_release & (enh > 0.5 * float(wave["avdd"][-1]))
    figures["enh_high_us"] = float(np.sum(np.diff(time)[high[:-1]])) * 1e6

    # Read the level shifters while DVDD is down and AVDD is up
    dvdd_leaves = first_crossing(time, wave["dvdd"], DOWN * float(wave["dvdd"][-1]), +1, "dvdd")
    if avdd_valid < dvdd_leaves:
        figures["enh_peak_dvdd_down_v"] = float(np.max(enh[time <= dvdd_leaves]))
        figures["dvdd_down_na"] = window_mean(time, wave["i_avdd"], avdd_valid, dvdd_leaves) * 1e9
        figures["clkh_dvdd_down_v"] = window_mean(time, wave["clkh"], avdd_valid, dvdd_leaves)
        figures["tfh_dvdd_down_v"] = window_mean(time, wave["tfh"], avdd_valid, dvdd_leaves)

    # Average the AVDD current just before the release
    start = max(both_valid, release - PARKED_WINDOW)
    figures["parked_na"] = window_mean(time, wave["i_avdd"], start, release) * 1e9

    # Read READY while DVDD ramps, then while AVDD alone is down
    ready = wave["ready"]
    figures["ready_peak_dvdd_ramp_v"] = float(np.max(ready[time <= dvdd_valid]))
    if dvdd_valid < avdd_valid:
        window = (time >= dvdd_valid) & (time <= avdd_valid)
        figures["ready_peak_avdd_down_v"] = float(np.max(ready[window]))

    # Time READY from DVDD valid against both supplies and the release
    if np.interp(dvdd_valid, time, ready) > threshold:
        ready_rise = dvdd_valid
    else:
        later = time >= dvdd_valid
        ready_rise = first_crossing(time[later], ready[later], threshold, +1, "ready")
    figures["ready_after_valid_us"] = (ready_rise - both_valid) * 1e6
    rising = crossings(time, wave["clk"], threshold, +1)
    figures["ready_clocks"] = int(np.count_nonzero((rising > release) & (rising <= ready_rise)))
    return figures, notes


def ramp_figures(folder):
    """Figures of both supply orders, each from its own folder, with the order as a prefix."""
    figures, notes = {}, []
    for order in ORDERS:
        try:
            wave = read_wave(Path(folder) / order / "wave.txt", list(COLUMNS))
            macro, macro_notes = ramp_macro(wave, order)
        except ValueError as error:
            raise ValueError(f"{order}: {error}") from error
        notes += macro_notes
        for name, value in macro.items():
            figures[f"{order}_{name}"] = value
    return figures, notes


def ramp_bench(folder):
    """Run both supply orders side by side, then read their figures."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    decks = []
    for order, params in ORDERS.items():
        own = Path(folder) / order
        own.mkdir(exist_ok=True)
        decks.append(set_params(assemble("ramp", own, header, netlist), params))
    run_all(decks, "ramp", jobs=len(decks))
    return ramp_figures(folder)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 2 or arguments[:1] not in ([], ["figures"]):
        print("usage: python3 -m louvik.ramp [figures [FOLDER]]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "."))

    # Compute every figure before printing any
    # 'figures' reads the waves of a finished run again
    try:
        figures, notes = ramp_figures(folder) if arguments else ramp_bench(folder)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (DeckError, ValueError, OSError, KeyError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"ramp: {note}")
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
