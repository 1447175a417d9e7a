# DC transfer tests

import math

import numpy as np
import pytest

from louvik.transfer import transfer_figures


def test_polynomial_coefficients_give_harmonics_offset_and_gain():
    print("checking HD2, HD3, offset and gain of a known polynomial")
    vd = np.linspace(-1, 1, 201)
    c = [1.5e-3, 0.95, 4e-4, -8e-4, 0.0, 1e-5]
    out = np.polynomial.polynomial.polyval(vd, c)
    figures = transfer_figures(vd, out)
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(4e-4 / (2 * 0.95)))
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(8e-4 / (4 * 0.95)))
    assert figures["offset_mv"] == pytest.approx(1.5)
    assert figures["gain"] == pytest.approx(0.95)


def test_gain_of_two_is_seen():
    print("checking a gain of 2 reads as 2")
    vd = np.linspace(-1, 1, 201)
    assert transfer_figures(vd, 2 * vd)["gain"] == pytest.approx(2.0)


def test_short_sweep_fails():
    print("checking a sweep of 5 points is refused")
    with pytest.raises(ValueError):
        transfer_figures(np.linspace(-1, 1, 5), np.linspace(-1, 1, 5))
