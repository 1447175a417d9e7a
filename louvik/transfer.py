"""DC transfer fit"""

import math

import numpy as np

ORDER = 5


def transfer_figures(input_voltage, output_voltage, amplitude=1.0):
    """HD2, HD3, offset and gain from a fifth-order fit of output against input."""
    input_voltage = np.asarray(input_voltage, dtype=float)
    output_voltage = np.asarray(output_voltage, dtype=float)
    if input_voltage.shape != output_voltage.shape or input_voltage.ndim != 1:
        raise ValueError("input and output must be vectors of one length")
    if len(input_voltage) <= ORDER:
        raise ValueError(f"a fit of order {ORDER} needs more than {ORDER} points")
    if not (np.all(np.isfinite(input_voltage)) and np.all(np.isfinite(output_voltage))):
        raise ValueError("sweep holds non-finite values")

    # Fit c0 + c1 x + ... + c5 x^5
    c = np.polynomial.polynomial.polyfit(input_voltage, output_voltage, ORDER)
    if c[1] == 0.0:
        raise ValueError("transfer has no linear gain")

    # Scale the harmonics to a sine of the given amplitude
    second = abs(c[2] * amplitude / (2.0 * c[1]))
    third = abs(c[3] * amplitude**2 / (4.0 * c[1]))
    floor = 1e-15
    return {
        "hd2_dbc": 20.0 * math.log10(max(second, floor)),
        "hd3_dbc": 20.0 * math.log10(max(third, floor)),
        "offset_mv": c[0] * 1e3,
        "gain": c[1],
    }
