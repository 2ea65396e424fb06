import numpy as np
import pytest

from measure.raw import MeasureError
from measure.settling import period_gains, settle_time
from signals import uneven_time

F0 = 26.5
TAU = 0.1
GAIN = 10.0


def record(envelope, stop=1.5):
    time = uneven_time(stop, 1 / F0 / 100, seed=11)
    inp = 0.2 * np.sin(2 * np.pi * F0 * time)
    out = GAIN * envelope(time) * 0.2 * np.sin(2 * np.pi * F0 * time - 0.6) + 0.01
    return time, out, inp


def test_rising_tone():
    time, out, inp = record(lambda t: 1 - np.exp(-t / TAU))
    expected = TAU * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle_time(time, out, inp, F0) == pytest.approx(expected, abs=1 / F0)


def test_overshooting_tone():
    time, out, inp = record(lambda t: 1 + 3 * np.exp(-t / TAU))
    expected = TAU * np.log(3 / (10 ** (1 / 20) - 1))
    assert settle_time(time, out, inp, F0) == pytest.approx(expected, abs=1 / F0)


def test_wider_tolerance_settles_sooner():
    time, out, inp = record(lambda t: 1 - np.exp(-t / TAU))
    expected = TAU * np.log(1 / (1 - 10 ** (-3 / 20)))
    assert settle_time(time, out, inp, F0, tolerance_db=3.0) == pytest.approx(expected, abs=1 / F0)


def test_final_gain():
    time, out, inp = record(lambda t: 1 - np.exp(-t / TAU))
    ends, gains = period_gains(time, out, inp, F0)
    assert ends[-1] == time[-1]
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 1 / F0))
    assert gains[-1] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


def test_settled_from_the_start():
    time, out, inp = record(lambda t: np.ones_like(t))
    assert settle_time(time, out, inp, F0) == 0.0


def test_too_few_periods():
    time, out, inp = record(lambda t: np.ones_like(t), stop=2.9 / F0)
    with pytest.raises(MeasureError, match="at least 3"):
        settle_time(time, out, inp, F0)
