import math

import numpy as np
import pytest

from dowse.simulation import distortion
from dowse.simulation.distortion import DistortionError

FREQUENCY = 1e4


def wave(harmonics, points=20001, stop=5e-4, uneven=False):
    if uneven:
        time = np.sort(np.random.default_rng(7).uniform(0, stop, points))
        time[0], time[-1] = 0.0, stop
    else:
        time = np.linspace(0, stop, points)
    values = 3e-6 + sum(amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + 0.3 * order)
                        for order, amplitude in harmonics.items())
    return time, values


@pytest.mark.parametrize("uneven", [False, True])
def test_one_percent_is_minus_40_db(uneven):
    time, values = wave({1: 1e-6, 3: 1e-8}, uneven=uneven)
    assert distortion.thd_db(time, values, FREQUENCY) == pytest.approx(-40.0, abs=0.01)


def test_harmonics_add_as_power():
    time, values = wave({1: 1e-6, 2: 6e-9, 5: 8e-9})
    assert distortion.thd_db(time, values, FREQUENCY) == pytest.approx(-40.0, abs=0.01)


def test_amplitudes_in_either_order():
    second = distortion.harmonics(*wave({1: 1e-6, 2: 2e-8, 3: 1e-8}), FREQUENCY)
    third = distortion.harmonics(*wave({1: 1e-6, 2: 1e-8, 3: 2e-8}), FREQUENCY)
    assert second[1] == pytest.approx(2e-8, rel=1e-3) and second[2] == pytest.approx(1e-8, rel=1e-3)
    assert third[1] == pytest.approx(1e-8, rel=1e-3) and third[2] == pytest.approx(2e-8, rel=1e-3)


def test_a_pure_sine_has_none():
    time, values = wave({1: 1e-6})
    assert distortion.thd_db(time, values, FREQUENCY) < -100


@pytest.mark.parametrize("change", ["nan", "short", "unequal", "falling", "no_fundamental", "frequency"])
def test_bad_input_fails(change):
    time, values = wave({1: 1e-6})
    frequency = FREQUENCY
    if change == "nan":
        values[5] = math.nan
    elif change == "short":
        time, values = time[:1000], values[:1000]
    elif change == "unequal":
        values = values[:-1]
    elif change == "falling":
        time = time[::-1].copy()
    elif change == "no_fundamental":
        values = np.full_like(time, 3e-6)
    elif change == "frequency":
        frequency = -1.0
    with pytest.raises(DistortionError):
        distortion.thd_db(time, values, frequency)
