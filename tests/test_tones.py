from pathlib import Path

import numpy as np
import pytest

from measure.raw import MeasureError, read
from measure.tones import amplitudes, fit, harmonic_amplitudes, last_periods, thd_db
from signals import uneven_time

CASES = Path(__file__).parent / "cases" / "raw"
F0 = 30.0
FUNDAMENTAL = 0.5
SECOND_DB = -40.0
THIRD_DB = -46.0


def distorted(time):
    second = FUNDAMENTAL * 10 ** (SECOND_DB / 20)
    third = FUNDAMENTAL * 10 ** (THIRD_DB / 20)
    phase = 2 * np.pi * F0 * time
    return (0.2 + FUNDAMENTAL * np.sin(phase + 0.3)
            + second * np.sin(2 * phase + 1.1) + third * np.cos(3 * phase - 0.4))


def test_harmonics_on_uneven_points():
    time = uneven_time(0.2, 1 / F0 / 150, seed=1)
    fundamental, found = harmonic_amplitudes(time, distorted(time), F0, 4)

    assert fundamental == pytest.approx(FUNDAMENTAL, rel=0.005)
    assert 20 * np.log10(found[0] / fundamental) == pytest.approx(SECOND_DB, abs=0.5)
    assert 20 * np.log10(found[1] / fundamental) == pytest.approx(THIRD_DB, abs=0.5)
    assert np.all(found[2:] < 1e-3 * FUNDAMENTAL * 10 ** (THIRD_DB / 20))


def test_thd_on_uneven_points():
    time = uneven_time(0.2, 1 / F0 / 150, seed=2)
    expected = 10 * np.log10(10 ** (SECOND_DB / 10) + 10 ** (THIRD_DB / 10))
    assert thd_db(time, distorted(time), F0, 4) == pytest.approx(expected, abs=0.5)


def test_two_tones_at_once():
    time = uneven_time(0.3, 1 / 1000 / 40, seed=3)
    signal = 0.3 * np.cos(2 * np.pi * 26.5 * time + 0.7) + 0.02 * np.sin(2 * np.pi * 1000 * time) - 0.05
    start, stop = last_periods(time, 26.5, 2)
    dc, phasors = fit(time, signal, [26.5, 1000.0], start, stop)

    assert np.abs(phasors) == pytest.approx([0.3, 0.02], rel=0.005)
    assert np.angle(phasors[0]) == pytest.approx(0.7, abs=0.01)
    assert np.angle(phasors[1]) == pytest.approx(-np.pi / 2, abs=0.01)
    assert dc == pytest.approx(-0.05, abs=1e-4)


def test_window_is_the_last_periods():
    time = uneven_time(0.3, 1e-4, seed=4)
    start, stop = last_periods(time, 26.5, 2)
    assert stop == time[-1]
    assert stop - start == pytest.approx(2 / 26.5)

    # the tone only exists before the window, so nothing must be found in it
    signal = np.where(time < start - 0.01, np.sin(2 * np.pi * 26.5 * time), 0.0)
    assert amplitudes(time, signal, [26.5], start, stop)[0] < 1e-6


def test_short_record():
    time = uneven_time(3.5 / F0, 1 / F0 / 150, seed=5)
    with pytest.raises(MeasureError, match="shorter"):
        thd_db(time, distorted(time), F0, 4)


def test_window_outside_record():
    time = uneven_time(0.1, 1e-4, seed=6)
    with pytest.raises(MeasureError, match="shorter"):
        fit(time, np.sin(time), [26.5], 0.05, 0.12)


def test_ngspice_rc_response():
    time, (out, inp) = read(CASES / "rc_tran.raw", ["v(out)", "v(in)"])
    start, stop = last_periods(time, 30.0, 2)
    ratio = fit(time, out, [30.0], start, stop)[1][0] / fit(time, inp, [30.0], start, stop)[1][0]
    expected = 1 / (1 + 2j * np.pi * 30.0 * 1e3 * 1e-6)
    assert abs(ratio) == pytest.approx(abs(expected), rel=1e-3)
    assert np.angle(ratio) == pytest.approx(np.angle(expected), abs=1e-3)
