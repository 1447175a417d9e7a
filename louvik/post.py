"""Bench figures from wave.txt"""

import os
import sys
from pathlib import Path

import numpy as np

from louvik.settling import settling_error
from louvik.sinefit import fit_samples
from louvik.spectrum import coherent_figures
from louvik.transfer import transfer_figures
from louvik.waves import read_wave

READ_DELAY = 1.0e-6
WARM_UP = 2
RECORD = 32
SIGNAL_BIN = 15
FIRST_SAMPLE = 1
SETTLED_SAMPLE = 20

# The benches ramp their supplies up over the first 2 us, and the logic
# outputs are not valid until the supplies have settled
SUPPLY_SETTLED = 5.0e-6

# ngspice 45's d_cosim drops or reverses events when two inputs of one
# sequencer copy cross the bridge threshold this close together, so such a
# run is void
INPUT_GAP = 1e-9

WAKEUP_MACROS = ("a", "b")

# Sensor range, INP from 0 to 1.2 V against INN at 0.6 V
SENSOR_AMPLITUDE = 0.6
SENSOR_LEVELS = {"bottom": 0.0, "middle": 0.6, "top": 1.2}
LEVEL_TOLERANCE = 0.01
MID_BAND = 0.1


def crossings(time, values, threshold, direction):
    """Interpolated times where values cross threshold, rising (+1) or falling (-1)."""
    above = values > threshold
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, threshold, direction, name, start=None):
    found = crossings(time, values, threshold, direction)
    if start is not None:
        found = found[found > start]
    if len(found) == 0:
        kind = "rising" if direction > 0 else "falling"
        raise ValueError(f"{name} has no {kind} crossing")
    return found[0]


def sampling_edges(wave, ready_time, threshold, count=None, skip=WARM_UP):
    """Falling clock edges after READY, past the warm-up, whose read instant lies in the record."""
    edges = crossings(wave["time"], wave["clk"], threshold, -1)
    edges = edges[edges > ready_time][skip:]
    edges = edges[edges + READ_DELAY <= wave["time"][-1]]
    if count is not None:
        if len(edges) < count:
            raise ValueError(f"only {len(edges)} sampling edges after READY, {count} needed")
        edges = edges[:count]
    return edges


def clock_period(edges):
    spacing = np.diff(edges)
    period = float(np.mean(spacing))
    if np.max(np.abs(spacing - period)) > 0.01 * period:
        raise ValueError("clock edges are not uniform within 1 %")
    return period


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over start to stop."""
    if start < time[0] or stop > time[-1]:
        raise ValueError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2.0 * np.diff(grid)) / (stop - start))


def logic_threshold(wave):
    return 0.5 * float(np.max(wave["clk"]))


def check_input_gap(time, inputs, threshold, gap=INPUT_GAP):
    """Fail when two inputs of one sequencer copy cross the bridge threshold within gap of each other."""
    events = sorted((edge, name) for name, values in inputs.items()
                    for direction in (+1, -1) for edge in crossings(time, values, threshold, direction))

    # Two edges of different inputs that lie within gap have a neighbouring pair that does too
    for (first, first_name), (second, second_name) in zip(events, events[1:]):
        if first_name != second_name and second - first < gap:
            raise ValueError(f"{first_name} and {second_name} cross the bridge threshold {(second - first) * 1e12:.0f} ps "
                             f"apart at {first * 1e6:.4f} us, within {gap * 1e9:g} ns of each other")


def sine_bench(folder):
    # Read and find the record
    wave = read_wave(folder / "wave.txt", ["time", "clk", "pd", "ready", "vin_p", "vin_n", "outp", "outn",
                                           "i_avdd", "i_dvdd", "v_avdd", "v_dvdd"])
    time = wave["time"]
    threshold = logic_threshold(wave)
    check_input_gap(time, {"clk": wave["clk"], "pd": wave["pd"]}, threshold)
    ready = first_crossing(time, wave["ready"], threshold, +1, "ready", SUPPLY_SETTLED)
    edges = sampling_edges(wave, ready, threshold, RECORD)
    period = clock_period(edges)
    frequency = SIGNAL_BIN / RECORD / period

    # Sample the held output
    output = wave["outp"] - wave["outn"]
    samples = np.interp(edges + READ_DELAY, time, output)
    source = wave["vin_p"] - wave["vin_n"]

    # Take the spectrum of the record
    figures = coherent_figures(samples, SIGNAL_BIN, RECORD)

    # Fit the samples to the input over whole periods
    start, stop = edges[0], edges[0] + RECORD * period
    inside = (time >= start) & (time <= stop)
    fit = fit_samples(time[inside], source[inside], edges, samples, frequency)
    figures["sample_error_mv"] = fit.sample_error * 1e3

    # Report the sampling instant after the falling edge
    figures["aperture_ns"] = -fit.delay * 1e9

    # Average the supply power over the record
    power = wave["v_avdd"] * wave["i_avdd"] + wave["v_dvdd"] * wave["i_dvdd"]
    figures["supply_uw"] = window_mean(time, power, start, stop) * 1e6
    return figures


def settling_record(folder):
    """Wave and sampling edges after READY of a settling deck."""
    wave = read_wave(folder / "wave.txt", ["time", "clk", "pd", "ready", "vin_p", "vin_n", "outp", "outn"])
    time = wave["time"]
    threshold = logic_threshold(wave)
    check_input_gap(time, {"clk": wave["clk"], "pd": wave["pd"]}, threshold)
    ready = first_crossing(time, wave["ready"], threshold, +1, "ready", SUPPLY_SETTLED)
    edges = sampling_edges(wave, ready, threshold)
    if len(edges) < 5:
        raise ValueError(f"only {len(edges)} sampling edges after READY")
    return wave, edges


def settling_bench(folder):
    wave, edges = settling_record(folder)
    time = wave["time"]
    samples = np.interp(edges + READ_DELAY, time, wave["outp"] - wave["outn"])
    signs = np.interp(edges, time, wave["vin_p"] - wave["vin_n"])
    error, _ = settling_error(samples, signs)
    return {"error_mv": error * 1e3}


def sensor_settling_bench(folder):
    wave, edges = settling_record(folder)
    time = wave["time"]

    # Judge the steps, and keep the mid-range samples for the levels
    outp = np.interp(edges + READ_DELAY, time, wave["outp"])
    outn = np.interp(edges + READ_DELAY, time, wave["outn"])
    inputs = np.interp(edges, time, wave["vin_p"])
    difference = np.interp(edges, time, wave["vin_p"] - wave["vin_n"])
    step = np.abs(difference) > MID_BAND
    error, _ = settling_error(outp[step] - outn[step], difference[step])

    figures = {"error_mv": error * 1e3}
    figures.update(port_levels(inputs, outp, outn, SENSOR_LEVELS))
    return figures


def port_levels(inputs, outp, outn, levels):
    """OUTP, OUTN and their common mode at the last of three or more samples held at each input level."""
    figures = {}
    for name, level in levels.items():
        near = np.abs(np.asarray(inputs) - level) < LEVEL_TOLERANCE
        settled = [index for index in range(2, len(near)) if np.all(near[index - 2:index + 1])]
        if not settled:
            raise ValueError(f"no three samples in a row at {level:g} V")
        last = settled[-1]
        figures[f"outp_{name}_v"] = float(outp[last])
        figures[f"outn_{name}_v"] = float(outn[last])
        figures[f"common_{name}_v"] = float(outp[last] + outn[last]) / 2.0
    return figures


def wakeup_macro(folder):
    """Wake-up figures of one macro's RTL deck."""
    wave = read_wave(folder / "wave.txt", ["time", "clk", "pd", "ready", "outp", "outn", "i_supply"])
    time = wave["time"]
    threshold = logic_threshold(wave)
    check_input_gap(time, {"clk": wave["clk"], "pd": wave["pd"]}, threshold)
    rising = crossings(time, wave["clk"], threshold, +1)
    period = clock_period(rising[rising > SUPPLY_SETTLED])
    release = first_crossing(time, wave["pd"], threshold, -1, "pd", SUPPLY_SETTLED)
    ready = first_crossing(time, wave["ready"], threshold, +1, "ready", SUPPLY_SETTLED)
    if ready <= release:
        raise ValueError("ready rises before the release")

    # Count clock edges from the release to READY
    ready_clocks = int(np.count_nonzero((rising > release) & (rising <= ready)))

    # Average the current over the last two periods of power-down
    powerdown = window_mean(time, wave["i_supply"], release - 2.0 * period, release)

    # Compare the first valid sample with a settled one
    edges = sampling_edges(wave, ready, threshold, SETTLED_SAMPLE, skip=0)
    samples = np.interp(edges + READ_DELAY, time, wave["outp"] - wave["outn"])
    first_error = abs(samples[FIRST_SAMPLE - 1] - samples[SETTLED_SAMPLE - 1])

    return {"powerdown_rtl_na": powerdown * 1e9, "ready_clocks": ready_clocks,
            "first_sample_error_mv": first_error * 1e3, "release": release}


def wakeup_bench(folder):
    """Figures of the wake-up with the RTL sequencer, the larger of the two macros' decks."""
    macros = []
    for suffix in WAKEUP_MACROS:
        try:
            macros.append(wakeup_macro(Path(folder) / f"wakeup_{suffix}"))
        except ValueError as error:
            raise ValueError(f"wakeup_{suffix}: {error}") from error
    return {name: max(macro[name] for macro in macros)
            for name in ("ready_clocks", "first_sample_error_mv", "powerdown_rtl_na")}


def transfer_bench(folder):
    wave = read_wave(folder / "wave.txt", ["vd", "outp", "outn"])
    return transfer_figures(wave["vd"], wave["outp"] - wave["outn"])


def sensor_transfer_bench(folder):
    wave = read_wave(folder / "wave.txt", ["vin_p", "vin_n", "outp", "outn"])
    return transfer_figures(wave["vin_p"] - wave["vin_n"], wave["outp"] - wave["outn"], SENSOR_AMPLITUDE)


BENCHES = {
    "sine": sine_bench,
    "settling": settling_bench,
    "wakeup": wakeup_bench,
    "transfer": transfer_bench,
    "sensor_settling": sensor_settling_bench,
    "sensor_transfer": sensor_transfer_bench,
}


def check_finite(figures):
    """A NaN or infinite figure is a failed measurement, never a value to judge."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return figures


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m louvik.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "."))

    return report(arguments[0], lambda: BENCHES[arguments[0]](folder))


def report(bench, compute, errors=(ValueError, OSError)):
    """Print a post's figures as name = value, or its error, and return the exit status."""
    # Compute every figure before printing any
    try:
        figures = check_finite(compute())
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
