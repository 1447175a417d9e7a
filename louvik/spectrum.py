"""Coherent spectrum figures"""

import math

import numpy as np


def harmonic_bin(harmonic, signal_bin, count):
    """Bin of a harmonic after aliasing into the first Nyquist zone."""
    folded = (harmonic * signal_bin) % count
    return count - folded if folded > count // 2 else folded


def power_spectrum(samples):
    """One-sided power per bin, DC to Nyquist, of a real record."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2 / count**2
    spectrum[1:] *= 2.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def coherent_figures(samples, signal_bin, count):
    """SFDR, SNDR, HD2 and HD3 in dB of a coherent record at a known bin."""
    samples = np.asarray(samples, dtype=float)

    # Refuse a record that is not exactly coherent
    if samples.ndim != 1 or len(samples) != count:
        raise ValueError(f"record holds {samples.size} samples, expected {count}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds non-finite samples")
    if float(signal_bin) != int(signal_bin):
        raise ValueError(f"signal bin {signal_bin} is not a whole number of cycles")
    signal_bin = int(signal_bin)
    if not 0 < signal_bin < count / 2:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {count // 2 - 1}")

    # Split the spectrum into signal and the rest
    power = power_spectrum(samples)
    signal = power[signal_bin]
    if signal <= 0.0:
        raise ValueError("record holds no signal at its bin")
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0

    # Keep the logarithms finite on an ideal record
    floor = signal * 1e-30
    spur = max(others.max(), floor)
    noise_and_distortion = max(others.sum(), floor)
    second = max(power[harmonic_bin(2, signal_bin, count)], floor)
    third = max(power[harmonic_bin(3, signal_bin, count)], floor)

    return {
        "sfdr_db": 10.0 * math.log10(signal / spur),
        "sndr_db": 10.0 * math.log10(signal / noise_and_distortion),
        "hd2_dbc": 10.0 * math.log10(second / signal),
        "hd3_dbc": 10.0 * math.log10(third / signal),
    }
