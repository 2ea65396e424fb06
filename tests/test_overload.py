import numpy as np
import pytest

from measure.overload import SIGNAL_HZ, recovery
from measure.raw import MeasureError


def test_recovery_is_last_period_outside():
    ends = 1 + np.arange(1, 41) / SIGNAL_HZ
    gains = np.full(ends.size, 18.0)
    gains[:10] = 14.0
    assert recovery(ends, gains, 18.0) == pytest.approx(ends[9])


def test_drift_outside_the_tolerance_is_not_recovered():
    ends = 1 + np.arange(1, 41) / SIGNAL_HZ
    gains = np.linspace(-5.0, -4.5, ends.size)
    with pytest.raises(MeasureError):
        recovery(ends, gains, 18.0)


def test_undisturbed_record_recovers_at_once():
    ends = 1 + np.arange(1, 41) / SIGNAL_HZ
    assert recovery(ends, np.full(ends.size, 18.0), 18.2) == pytest.approx(1.0)
