from dataclasses import dataclass

import numpy as np

from measure.raw import MeasureError

EDGE_DB = 3.0


@dataclass(frozen=True)
class Passband:
    peak_db: float
    peak_hz: float
    flow_hz: float
    fhigh_hz: float

    @property
    def fc_hz(self):
        return float(np.sqrt(self.flow_hz * self.fhigh_hz))


def passband(frequency, transfer):
    frequency, gain = _sweep(frequency, transfer)
    peak = int(np.argmax(gain))
    level = gain[peak] - EDGE_DB

    below = np.nonzero(gain[:peak] < level)[0]
    if below.size == 0:
        raise MeasureError(f"lower -{EDGE_DB:g} dB edge lies below the sweep start ({frequency[0]:g} Hz)")
    low = below[-1]
    flow = _crossing(frequency, gain, low, low + 1, level)

    above = np.nonzero(gain[peak + 1:] < level)[0]
    if above.size == 0:
        raise MeasureError(f"upper -{EDGE_DB:g} dB edge lies above the sweep stop ({frequency[-1]:g} Hz)")
    high = peak + 1 + above[0]
    fhigh = _crossing(frequency, gain, high - 1, high, level)

    return Passband(float(gain[peak]), float(frequency[peak]), flow, fhigh)


def gain_db_at(frequency, transfer, at_hz):
    frequency, gain = _sweep(frequency, transfer)
    at_hz = np.asarray(at_hz, dtype=float)
    if np.any(at_hz < frequency[0]) or np.any(at_hz > frequency[-1]):
        raise MeasureError(f"{at_hz} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    result = np.interp(np.log10(at_hz), np.log10(frequency), gain)
    return float(result) if result.ndim == 0 else result


def gain_db(transfer):
    magnitude = np.abs(np.asarray(transfer))
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("transfer function has zero or non-finite points")
    return 20 * np.log10(magnitude)


def _sweep(frequency, transfer):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer)
    if frequency.shape != transfer.shape or frequency.ndim != 1:
        raise MeasureError(f"frequency ({frequency.shape}) and transfer ({transfer.shape}) do not match")
    if frequency.size < 3:
        raise MeasureError(f"sweep has {frequency.size} points, at least 3 are needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("sweep frequencies must be positive and increasing")
    return frequency, gain_db(transfer)


def _crossing(frequency, gain, left, right, level):
    x = np.log10(frequency[[left, right]])
    y = gain[[left, right]]
    return float(10 ** (x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))
