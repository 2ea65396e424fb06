import numpy as np
import pytest

from measure.raw import MeasureError
from measure.stab import loop_gain, phase_margin


def two_pole(frequency, unity_hz, pole_hz):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def runs(loop, frequency, forward_impedance):
    # a loop of gain L from b to a, with the forward side b loaded by an impedance
    # and the return side a driven through 10 kohm
    source = 1e4
    load = forward_impedance
    # voltage injection: v(a) - v(b) = 1
    b1 = -load / (source + load * (1 + loop))
    a1 = b1 + 1
    i1 = b1 / load
    # current injection of 1 A into b: currents split between load and source path
    # with the return voltage -L v(b) behind the source resistance
    b2 = 1 / (1 / load + (1 + loop) / source)
    i2 = -(b2 * (1 + loop)) / source
    a2 = b2
    return (frequency, (a1, b1, i1)), (frequency, (a2, b2, i2))


def test_single_pole_margin():
    frequency = np.logspace(-1, 4, 501)
    loop = two_pole(frequency, 40.0, 100.0)
    crossing, margin = phase_margin(frequency, loop)
    expected = 90 - np.degrees(np.arctan(crossing / 100.0))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 60 < margin < 75


def test_double_injection_recovers_loop():
    frequency = np.logspace(-1, 4, 301)
    loop = two_pole(frequency, 40.0, 100.0)
    load = 3e4 / (1 + 2j * np.pi * frequency * 3e4 * 1e-9)
    voltage_run, current_run = runs(loop, frequency, load)
    expected = loop * load / (load + 1e4)
    assert np.allclose(loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_low_margin_is_low():
    frequency = np.logspace(-1, 4, 501)
    loop = two_pole(frequency, 100.0, 20.0)
    _, margin = phase_margin(frequency, loop)
    assert margin < 30


def test_no_crossing_fails():
    frequency = np.logspace(-1, 4, 101)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 * np.ones_like(frequency, dtype=complex))
