# Sensor range bench waves

import math

import numpy as np

from conftest import DVDD, PERIOD, RELEASE, clock_level, held_output, step_level, time_grid, write_wave

READY_AT = 32e-6
MIDDLE = 0.6
SWING = 0.6
OUTPUT_SHIFT = 0.6


def fall_edges(stop):
    return np.arange(0.0, stop, PERIOD) + PERIOD / 2


def logic_columns(grid, stop):
    return {"time": grid, "clk": clock_level(grid, stop), "pd": step_level(grid, RELEASE, DVDD, 0.0),
            "ready": step_level(grid, READY_AT, 0.0, DVDD)}


def sensor_sine_wave(folder, second=0.0, stop=400e-6):
    """INP a 1.2 Vpp sine at 15/32 fs about 0.6 V, held on each falling edge with an optional second harmonic."""
    frequency = 15 / 32 / PERIOD
    fall = fall_edges(stop)
    grid = time_grid(stop, extra=[READY_AT - 1e-9, READY_AT + 1e-9, RELEASE - 1e-9, RELEASE + 1e-9])

    def source(t):
        return SWING * np.sin(2 * math.pi * frequency * t)

    held = held_output(grid, fall, source(fall) + second * source(fall) ** 2)
    columns = logic_columns(grid, stop)
    columns.update({
        "vin_p": MIDDLE + source(grid), "vin_n": np.full_like(grid, MIDDLE),
        "outp": MIDDLE + OUTPUT_SHIFT + held, "outn": np.full_like(grid, MIDDLE + OUTPUT_SHIFT),
        "i_avdd": np.full_like(grid, 20e-6 / 3.3), "i_dvdd": np.full_like(grid, 1e-6 / 1.2),
        "v_avdd": np.full_like(grid, 3.3), "v_dvdd": np.full_like(grid, 1.2),
    })
    write_wave(folder / "wave.txt", columns)
    return folder


def sensor_settling_wave(folder, low_error, high_error, middle_samples=3, stop=300e-6):
    """Alternating 0 and 1.2 V on INP after two warm-up samples, five steady at each end, then 0.6 V."""
    fall = fall_edges(stop)
    first = int(np.count_nonzero(fall <= READY_AT)) + 2
    pattern = [0.0, 1.2] * 4 + [0.0] * 5 + [1.2] * 5 + [MIDDLE] * middle_samples
    levels = np.full(len(fall), 1.2)
    for index in range(first, len(fall)):
        levels[index] = pattern[min(index - first, len(pattern) - 1)]

    # Alternating samples miss their level by its error, towards the other end
    held = []
    for index, level in enumerate(levels):
        alternating = index > 0 and levels[index - 1] != level and level != MIDDLE
        miss = (low_error if level == 0.0 else -high_error) if alternating else 0.0
        held.append(level + miss)

    change = fall - PERIOD / 4
    extra = np.concatenate([change, change + 1e-9, [READY_AT - 1e-9, READY_AT + 1e-9, RELEASE - 1e-9, RELEASE + 1e-9]])
    grid = time_grid(stop, extra=extra)
    columns = logic_columns(grid, stop)
    columns.update({
        "vin_p": held_output(grid, change, levels), "vin_n": np.full_like(grid, MIDDLE),
        "outp": OUTPUT_SHIFT + held_output(grid, fall, held), "outn": np.full_like(grid, MIDDLE + OUTPUT_SHIFT),
    })
    write_wave(folder / "wave.txt", columns)
    return folder
