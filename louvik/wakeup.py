"""Wake-up bench: power-down with the sequencer as kit cells, then wake-up with the RTL

Three decks run two at a time, each with one ngspice thread and its own
folder. benches/powerdown.sp (in the subfolder powerdown) holds a macro whose
sequencer is the synthesised kit cells on its switched supply, from the
supply ramp through power-down and the release to PD rising again inside a
clock pulse, and gives the power-down current. benches/wakeup.sp runs once
for each of two macros (wakeup_a and wakeup_b), with one RTL sequencer a
deck, on to READY and the first samples, because a wake-up of kit cells
takes longer than CI allows.
"""

import os
import sys
from pathlib import Path

import numpy as np

from louvik.decks import DeckError, assemble, run_all, set_params
from louvik.post import (SUPPLY_SETTLED, WAKEUP_MACROS, check_finite, clock_period, crossings, first_crossing,
                         format_value, logic_threshold, wakeup_bench, window_mean)
from louvik.waves import read_wave

COLUMNS = ["time", "clk", "pd_a", "ready_a", "clk_gated_a", "bias_en_a", "track_force_a", "vddl_a", "pdl_a",
           "i_a", "id_a"]

# The switched supply is at VSS in power-down and near DVDD once released
PARKED_VDDL = 0.05
RISEN_VDDL = 0.95
EDGE_LEAD = 0.1e-6
# An output follows PD, or CLK_GATED follows CLK, within a few gate delays
OUTPUT_DELAY = 20e-9
# The RTL releases the bias on the second rising edge after PD falls, or the
# third when PD falls inside the first flip-flop's recovery window
RELEASE_CLOCKS = (2, 3)

# The release and the input's sign of each RTL macro
WAKEUP_PARAMS = {"a": {"release": "33u", "sign": "1"}, "b": {"release": "39.9u", "sign": "-1"}}


def powerdown_macro(wave, suffix, threshold, period):
    """Power-down current of one kit-cell macro, and the checks that its logic released as the RTL does."""
    time = wave["time"]
    vddd = float(np.max(wave["clk"]))
    release = first_crossing(time, wave[f"pd_{suffix}"], threshold, -1, f"pd_{suffix}", SUPPLY_SETTLED)
    start = release - 2.0 * period
    if start < SUPPLY_SETTLED:
        raise ValueError(f"pd_{suffix} falls too early for a two-period power-down window")
    window = (time >= start) & (time <= release)

    # Parked, with no gated clock, before the release
    for name in ("clk_gated", "bias_en", "track_force", "ready"):
        if np.max(wave[f"{name}_{suffix}"][window]) > threshold:
            raise ValueError(f"{name}_{suffix} is high in power-down")
    if np.max(wave[f"vddl_{suffix}"][window]) > PARKED_VDDL:
        raise ValueError(f"vddl_{suffix} rises above {PARKED_VDDL} V in power-down")

    # Released as the RTL is, and never ready this early
    bias = first_crossing(time, wave[f"bias_en_{suffix}"], threshold, +1, f"bias_en_{suffix}", release)
    track = first_crossing(time, wave[f"track_force_{suffix}"], threshold, +1, f"track_force_{suffix}", release)
    rising = crossings(time, wave["clk"], threshold, +1)
    clocks = int(np.count_nonzero((rising > release) & (rising <= bias)))
    if clocks not in RELEASE_CLOCKS:
        raise ValueError(f"bias_en_{suffix} rises {clocks} clocks after the release, where the RTL takes "
                         f"{RELEASE_CLOCKS[0]} or {RELEASE_CLOCKS[1]}")
    if abs(track - bias) > 0.1 * period:
        raise ValueError(f"track_force_{suffix} and bias_en_{suffix} rise on different clocks")
    if np.max(wave[f"ready_{suffix}"][time > release]) > threshold:
        raise ValueError(f"ready_{suffix} rises before the end of the power-down deck")

    # PD again inside a clock pulse: the outputs fall at once, the pulse ends with CLK, VDDL parks
    entry = first_crossing(time, wave[f"pd_{suffix}"], threshold, +1, f"pd_{suffix}", bias)
    for name in ("bias_en", "track_force"):
        fall = first_crossing(time, wave[f"{name}_{suffix}"], threshold, -1, f"{name}_{suffix}", bias)
        if not entry <= fall <= entry + OUTPUT_DELAY:
            raise ValueError(f"{name}_{suffix} does not fall within {OUTPUT_DELAY * 1e9:.0f} ns of PD rising")
    clock_end = first_crossing(time, wave["clk"], threshold, -1, "clk", entry)
    gated_end = first_crossing(time, wave[f"clk_gated_{suffix}"], threshold, -1, f"clk_gated_{suffix}", bias)
    if abs(gated_end - clock_end) > OUTPUT_DELAY:
        raise ValueError(f"clk_gated_{suffix} ends {(gated_end - entry) * 1e9:.1f} ns after PD rises, "
                         f"not with the clock pulse")
    if wave[f"vddl_{suffix}"][-1] > PARKED_VDDL:
        raise ValueError(f"vddl_{suffix} is not parked at the end of the power-down deck")
    # The switched supply as each later clock edge arrives
    # Between edges VDDL droops for a few ns, deeper than in silicon because
    # of the deck's 10 fF on every node, so it is read just before the edges.
    edges = np.concatenate([rising, crossings(time, wave["clk"], threshold, -1)])
    edges = edges[(edges > release + 0.5 * period) & (edges < entry)] - EDGE_LEAD
    if len(edges) == 0:
        raise ValueError(f"no clock edge after the release of macro {suffix}")
    supply = float(np.min(np.interp(edges, time, wave[f"vddl_{suffix}"])))
    if supply < RISEN_VDDL * vddd:
        raise ValueError(f"vddl_{suffix} is {supply:.3f} V at a clock edge, below {RISEN_VDDL} of DVDD")

    return {"powerdown_na": window_mean(time, wave[f"i_{suffix}"], start, release) * 1e9,
            "powerdown_dvdd_na": window_mean(time, wave[f"id_{suffix}"], start, release) * 1e9,
            "release_clocks": clocks,
            "switched_supply_v": supply}


def powerdown_figures(folder):
    wave = read_wave(folder / "powerdown.txt", COLUMNS)
    threshold = logic_threshold(wave)
    rising = crossings(wave["time"], wave["clk"], threshold, +1)
    period = clock_period(rising[rising > SUPPLY_SETTLED])
    return powerdown_macro(wave, "a", threshold, period)


def bench(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # Write the kit-cell deck and one RTL deck a macro, each in its own folder
    runs = [("powerdown", "powerdown", {})]
    runs += [("wakeup", f"wakeup_{suffix}", WAKEUP_PARAMS[suffix]) for suffix in WAKEUP_MACROS]
    decks = []
    for deck, name, params in runs:
        own = folder / name
        own.mkdir(exist_ok=True)
        decks.append(set_params(assemble(deck, own, header, netlist), params))

    # Run them two at a time
    run_all(decks, "wakeup", jobs=2)
    figures = powerdown_figures(folder / "powerdown") | wakeup_bench(folder)
    print("wakeup: powerdown_* and release_clocks come from the sequencer as kit cells (powerdown.sp), "
          "the other figures from the RTL sequencer, the worse of two macros (wakeup.sp)")
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1 or arguments[:1] not in ([], ["figures"]):
        print("usage: python3 -m louvik.wakeup [figures]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # 'figures' reads the waves of a finished run again
        figures = bench(folder) if not arguments else powerdown_figures(folder / "powerdown") | wakeup_bench(folder)
        check_finite(figures)
    except (DeckError, ValueError, OSError, KeyError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
