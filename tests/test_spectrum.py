# Coherent spectrum tests

import math

import numpy as np
import pytest

from louvik.spectrum import coherent_figures, harmonic_bin


def record(count=32, signal_bin=15, hd2_dbc=None, hd3_dbc=None):
    index = np.arange(count)
    angle = 2 * math.pi * signal_bin * index / count
    values = np.sin(angle + 0.3)
    if hd2_dbc is not None:
        values += 10 ** (hd2_dbc / 20) * np.sin(2 * angle + 1.1)
    if hd3_dbc is not None:
        values += 10 ** (hd3_dbc / 20) * np.sin(3 * angle + 0.7)
    return values


def test_harmonics_alias_to_expected_bins():
    print("checking that HD2 and HD3 of bin 15 of 32 land in bins 2 and 13")
    assert harmonic_bin(2, 15, 32) == 2
    assert harmonic_bin(3, 15, 32) == 13


def test_third_harmonic_at_minus_80_dbc_reads_within_half_a_db():
    print("checking a -80 dBc HD3 reads as HD3, SFDR and SNDR")
    figures = coherent_figures(record(hd3_dbc=-80), 15, 32)
    assert figures["hd3_dbc"] == pytest.approx(-80, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(80, abs=0.5)
    assert figures["hd2_dbc"] < -200


def test_second_harmonic_is_told_from_third():
    print("checking unequal HD2 and HD3 are reported in their own figures")
    figures = coherent_figures(record(hd2_dbc=-70, hd3_dbc=-90), 15, 32)
    assert figures["hd2_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-90, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.1)


def test_sndr_sums_every_spur():
    print("checking HD2 and HD3 both at -80 dBc give 3 dB less SNDR than SFDR")
    figures = coherent_figures(record(hd2_dbc=-80, hd3_dbc=-80), 15, 32)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(80.0 - 10 * math.log10(2), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(76.99, abs=0.005)


def test_truncated_record_fails():
    print("checking a record one sample short is refused")
    with pytest.raises(ValueError, match="expected 32"):
        coherent_figures(record()[:31], 15, 32)


def test_non_integer_cycles_fail():
    print("checking a non-integer number of cycles is refused")
    with pytest.raises(ValueError, match="whole number"):
        coherent_figures(record(), 15.5, 32)


def test_non_finite_record_fails():
    print("checking a record with a NaN is refused")
    values = record()
    values[4] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        coherent_figures(values, 15, 32)
