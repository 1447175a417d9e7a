"""Sine fits at a known frequency"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Sine:
    amplitude: float
    phase: float
    offset: float
    frequency: float

    def __call__(self, time):
        return self.amplitude * np.sin(2.0 * math.pi * self.frequency * np.asarray(time) + self.phase) + self.offset


@dataclass
class SampleFit:
    gain: float
    offset: float
    delay: float
    residual: np.ndarray

    @property
    def sample_error(self):
        return float(np.max(np.abs(self.residual)))


def fit_sine(time, values, frequency):
    """Three-parameter least-squares fit of A sin(2 pi f t + phase) + offset."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be vectors of one length")
    if len(time) < 4:
        raise ValueError(f"a sine fit needs at least 4 points, got {len(time)}")
    if frequency <= 0.0:
        raise ValueError(f"frequency {frequency} must be positive")

    # Solve values = a sin + b cos + c
    angle = 2.0 * math.pi * frequency * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return Sine(amplitude=math.hypot(a, b), phase=math.atan2(b, a), offset=float(c), frequency=frequency)


def fit_samples(input_time, input_values, sample_time, samples, frequency):
    """Gain, offset and delay of held samples against the input sine.

    The delay is positive when the samples follow the input, so a sample
    taken at sample_time holds the input of sample_time - delay.
    """
    source = fit_sine(input_time, input_values, frequency)
    held = fit_sine(sample_time, samples, frequency)
    if source.amplitude <= 0.0:
        raise ValueError("input has no component at the fit frequency")

    # Wrap the phase lag into one signal period centred on zero
    lag = (source.phase - held.phase + math.pi) % (2.0 * math.pi) - math.pi
    delay = lag / (2.0 * math.pi * frequency)

    residual = np.asarray(samples, dtype=float) - held(sample_time)
    return SampleFit(
        gain=held.amplitude / source.amplitude,
        offset=held.offset - source.offset * held.amplitude / source.amplitude,
        delay=delay,
        residual=residual,
    )
