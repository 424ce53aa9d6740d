import numpy as np
import pytest

from quafold.bandwidth import corner_frequency


def one_pole(frequency, corner, order=1):
    return 2.0 / (1 + 1j * frequency / corner) ** order


def test_single_pole_corner():
    frequency = np.logspace(8, 10.6, 105)
    assert corner_frequency(frequency, one_pole(frequency, 2.2e9)) == pytest.approx(2.2e9, rel=0.01)
    assert corner_frequency(frequency, one_pole(frequency, 1.1e9)) == pytest.approx(1.1e9, rel=0.01)


def test_two_poles_fall_earlier():
    frequency = np.logspace(8, 10.6, 105)
    assert corner_frequency(frequency, one_pole(frequency, 2e9, 2)) == pytest.approx(2e9 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_no_corner_in_range_fails():
    frequency = np.logspace(8, 9, 41)
    with pytest.raises(ValueError):
        corner_frequency(frequency, one_pole(frequency, 5e9))
