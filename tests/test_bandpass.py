import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from measure.bandpass import EDGE_DB, gain_db_at, passband
from measure.raw import MeasureError, read, write

CENTRE_HZ = 26.5
Q = 1.2
FLAT_DB = 12.0


def biquad(frequency, centre_hz, q):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * centre_hz
    return (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def fourth_order(frequency, first_hz=CENTRE_HZ, second_hz=CENTRE_HZ):
    flat = 10 ** (FLAT_DB / 20)
    return flat * biquad(frequency, first_hz, Q) * biquad(frequency, second_hz, Q)


def sweep(per_decade=50):
    return np.logspace(0, 3, 3 * per_decade + 1)


def analytic_edges(first_hz=CENTRE_HZ, second_hz=CENTRE_HZ):
    def gain(frequency):
        return 20 * np.log10(abs(fourth_order(frequency, first_hz, second_hz)))

    peak = minimize_scalar(lambda x: -gain(10 ** x), bounds=(0, 3), method="bounded")
    peak_hz = 10 ** peak.x
    level = gain(peak_hz) - EDGE_DB
    low = brentq(lambda f: gain(f) - level, 1.0, peak_hz)
    high = brentq(lambda f: gain(f) - level, peak_hz, 1e3)
    return low, high, gain(peak_hz)


def test_analytic_edges_are_symmetric():
    low, high, peak_db = analytic_edges()
    assert np.sqrt(low * high) == pytest.approx(CENTRE_HZ, rel=1e-6)
    assert peak_db == pytest.approx(FLAT_DB, abs=1e-6)


def test_fourth_order_through_raw_file(tmp_path):
    frequency = sweep()
    inp = np.full(frequency.size, 0.5 + 0j)
    write(tmp_path / "ac.raw", "frequency", frequency, {"v(out)": fourth_order(frequency) * inp, "v(in)": inp})

    frequency, (out, inp) = read(tmp_path / "ac.raw", ["v(out)", "v(in)"])
    band = passband(frequency, out / inp)
    low, high, peak_db = analytic_edges()

    assert band.fc_hz == pytest.approx(np.sqrt(low * high), rel=0.01)
    assert gain_db_at(frequency, out / inp, band.fc_hz) == pytest.approx(FLAT_DB, abs=0.1)
    assert band.peak_db == pytest.approx(peak_db, abs=0.1)
    assert band.flow_hz == pytest.approx(low, rel=0.01)
    assert band.fhigh_hz == pytest.approx(high, rel=0.01)


def test_staggered_edges():
    frequency = sweep()
    band = passband(frequency, fourth_order(frequency, 18.0, 40.0))
    low, high, peak_db = analytic_edges(18.0, 40.0)

    assert band.flow_hz == pytest.approx(low, rel=0.005)
    assert band.fhigh_hz == pytest.approx(high, rel=0.005)
    assert band.peak_db == pytest.approx(peak_db, abs=0.05)
    assert band.fc_hz == pytest.approx(np.sqrt(low * high), rel=0.005)


def test_edges_in_order():
    frequency = sweep()
    band = passband(frequency, fourth_order(frequency))
    assert band.flow_hz < CENTRE_HZ < band.fhigh_hz
    assert band.flow_hz < band.fc_hz < band.fhigh_hz
    assert band.fhigh_hz / band.flow_hz > 1.5


def test_gain_between_points():
    frequency = sweep()
    transfer = fourth_order(frequency)
    for at_hz in (7.3, CENTRE_HZ, 61.0):
        expected = 20 * np.log10(abs(fourth_order(at_hz)))
        assert gain_db_at(frequency, transfer, at_hz) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("start_hz, stop_hz, side", [(22.0, 1e3, "lower"), (1.0, 30.0, "upper")])
def test_edge_outside_sweep(start_hz, stop_hz, side):
    frequency = np.geomspace(start_hz, stop_hz, 200)
    with pytest.raises(MeasureError, match=side):
        passband(frequency, fourth_order(frequency))


def test_gain_outside_sweep():
    frequency = sweep()
    with pytest.raises(MeasureError):
        gain_db_at(frequency, fourth_order(frequency), 2e3)
