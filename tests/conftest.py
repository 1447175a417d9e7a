# Synthetic bench waves

import math

import numpy as np
import pytest

PERIOD = 10e-6
RAMP = 2e-9
DVDD = 1.2
# PD falls mid-period, away from every clock edge
RELEASE = 23e-6


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def clock_corners(stop):
    """Rising edges at whole periods, falling edges half a period later."""
    corners = []
    for index in range(int(stop / PERIOD) + 1):
        start = index * PERIOD
        corners += [start - RAMP / 2, start + RAMP / 2, start + PERIOD / 2 - RAMP / 2, start + PERIOD / 2 + RAMP / 2]
    return np.array(corners[1:])


def clock_level(time, stop):
    corners = clock_corners(stop)
    levels = np.tile([DVDD, DVDD, 0.0, 0.0], len(corners) // 4 + 1)[: len(corners)]
    return np.interp(time, corners, levels)


def time_grid(stop, extra=()):
    grid = np.concatenate([np.arange(0.0, stop, 100e-9), clock_corners(stop), np.asarray(extra, dtype=float)])
    grid = np.unique(np.round(grid[(grid >= 0.0) & (grid <= stop)], 15))
    return grid


def step_level(time, at, before, after, ramp=RAMP):
    return np.interp(time, [at - ramp / 2, at + ramp / 2], [before, after])


def held_output(time, edges, values):
    """Output that holds values[k] from edges[k] on."""
    index = np.searchsorted(edges, time, side="right") - 1
    return np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], 0.0)


@pytest.fixture
def sine_wave(tmp_path):
    def make(delay=3e-9, gain=0.98, offset=2e-3, third=0.0, hold_on_rising=False, power=(150e-6, 5e-6),
             release=RELEASE):
        stop = 500e-6
        ready_at = 52e-6
        frequency = 15 / 32 / PERIOD
        fall = np.arange(0.0, stop, PERIOD) + PERIOD / 2
        hold_edges = fall - PERIOD / 2 if hold_on_rising else fall
        grid = time_grid(stop, extra=[ready_at - 1e-9, ready_at + 1e-9, release - 1e-9, release + 1e-9])

        def source(t):
            return np.sin(2 * math.pi * frequency * t)

        def transfer(x):
            return gain * (x + third * x**3) + offset

        output = held_output(grid, hold_edges, transfer(source(hold_edges - delay)))
        vin = source(grid)
        columns = {
            "time": grid,
            "clk": clock_level(grid, stop),
            "pd": step_level(grid, release, DVDD, 0.0),
            "ready": step_level(grid, ready_at, 0.0, DVDD),
            "vin_p": 1.65 + vin / 2,
            "vin_n": 1.65 - vin / 2,
            "outp": 1.2 + output / 2,
            "outn": 1.2 - output / 2,
            "i_avdd": np.full_like(grid, power[0] / 3.3),
            "i_dvdd": np.full_like(grid, power[1] / 1.2),
            "v_avdd": np.full_like(grid, 3.3),
            "v_dvdd": np.full_like(grid, 1.2),
        }
        return write_wave(tmp_path / "wave.txt", columns).parent

    return make
