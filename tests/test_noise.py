from pathlib import Path

import numpy as np
import pytest

from measure.noise import integrated_rms
from measure.raw import MeasureError, read

CASES = Path(__file__).parent / "cases" / "raw"
FREQUENCY = np.logspace(0, 3, 31)


def test_flat_spectrum():
    density = np.full(FREQUENCY.size, 10e-9)
    assert integrated_rms(FREQUENCY, density) == pytest.approx(10e-9 * np.sqrt(60), rel=0.005)


def test_flicker_spectrum():
    # a 1/f power density is a straight line in log-log, so the coarse sweep loses nothing
    density = np.sqrt(1e-14 / FREQUENCY)
    assert integrated_rms(FREQUENCY, density) == pytest.approx(np.sqrt(1e-14 * np.log(7)), rel=0.005)


def test_ngspice_thermal_noise():
    frequency, (density,) = read(CASES / "rc_noise.raw", ["inoise_spectrum"])
    thermal = np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert integrated_rms(frequency, density) == pytest.approx(thermal * np.sqrt(60), rel=0.005)


def test_band_outside_sweep():
    frequency = np.logspace(1.5, 3, 31)
    with pytest.raises(MeasureError, match="not inside"):
        integrated_rms(frequency, np.full(frequency.size, 10e-9))
