import numpy as np
import pytest

from measure.raw import MeasureError
from measure.rectify import offset

VOLTAGE = np.linspace(-0.1, 0.1, 201)


def test_odd_element_has_no_offset():
    current = 1e-15 * np.sinh(VOLTAGE / 0.04)
    assert offset(VOLTAGE, current, 0.0675) == pytest.approx(0, abs=1e-6)


def test_one_sided_exponential_matches_bessel():
    # i = I (exp(v / nUT) - 1) settles where exp(-shift / nUT) I0(A / nUT) = 1
    slope = 0.045
    amplitude = 0.0675
    current = 1e-15 * (np.exp(VOLTAGE / slope) - 1)
    expected = -slope * np.log(np.i0(amplitude / slope))
    assert offset(VOLTAGE, current, amplitude) == pytest.approx(expected, abs=2e-4)


def test_sign_follows_the_element():
    current = 1e-15 * (np.exp(VOLTAGE / 0.045) - 1)
    assert offset(VOLTAGE, current, 0.05) < 0
    assert offset(VOLTAGE, -current[::-1], 0.05) > 0


def test_no_sign_change_fails():
    with pytest.raises(MeasureError):
        offset(VOLTAGE, np.full(VOLTAGE.size, 1e-15), 0.05)
