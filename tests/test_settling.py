# Settling tests

import numpy as np
import pytest

from louvik.settling import fit_time_constant, settling_error


@pytest.mark.parametrize("time_constant", [20e-9, 150e-9])
def test_step_time_constant_is_recovered(time_constant):
    print(f"checking a step with tau {time_constant * 1e9:.0f} ns")
    time = np.linspace(0, 1e-6, 400) + 3e-6
    values = 0.4 - 0.7 * np.exp(-(time - 3e-6) / time_constant)
    assert fit_time_constant(time, values) == pytest.approx(time_constant, rel=1e-4)


def test_flat_record_has_no_time_constant():
    print("checking a record with no step is refused")
    with pytest.raises(ValueError):
        fit_time_constant(np.linspace(0, 1e-6, 50), np.linspace(0.0, 1e-3, 50))


def pattern(positive_error, negative_error):
    """Alternate for 6 samples, stay for 4, twice; alternating samples miss by the error."""
    signs = np.array([1, -1, 1, -1, 1, -1, -1, -1, -1, -1, 1, -1, 1, -1, 1, 1, 1, 1], dtype=float)
    samples = []
    for index, sign in enumerate(signs):
        alternating = index > 0 and signs[index - 1] != sign
        miss = (positive_error if sign > 0 else negative_error) if alternating else 0.0
        samples.append(sign * (1.0 - miss))
    return np.array(samples), signs


@pytest.mark.parametrize("errors", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_worse_level_is_reported_in_either_order(errors):
    print(f"checking level errors {errors} give the larger")
    error, per_level = settling_error(*pattern(*errors))
    assert error == pytest.approx(max(errors))
    assert per_level[1.0] == pytest.approx(errors[0])
    assert per_level[-1.0] == pytest.approx(errors[1])


def test_level_without_steady_samples_fails():
    print("checking a level that never stays is refused")
    signs = np.array([1, -1, 1, -1, -1, -1, -1, 1], dtype=float)
    with pytest.raises(ValueError, match="positive level has no steady"):
        settling_error(signs, signs)
