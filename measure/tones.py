import math

import numpy as np
from scipy.interpolate import CubicSpline

from measure.raw import MeasureError

SAMPLES_PER_CYCLE = 64
MIN_SAMPLES = 4096


def last_periods(time, f0, periods):
    time = np.asarray(time, dtype=float)
    stop = float(time[-1])
    start = stop - periods / f0
    if start < time[0] - 1e-9 / f0:
        raise MeasureError(
            f"record of {(stop - time[0]) * 1e3:.4g} ms is shorter than {periods} periods "
            f"of {f0:g} Hz ({periods / f0 * 1e3:.4g} ms)")
    return max(start, float(time[0])), stop


def fit(time, signal, frequencies, start, stop):
    time, signal = _record(time, signal)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if stop <= start:
        raise MeasureError(f"empty fit window {start:g} to {stop:g} s")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"record ({time[0]:g} to {time[-1]:g} s) is shorter than the window ({start:g} to {stop:g} s)")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    grid, values = _resample(time, signal, start, stop, frequencies.max())

    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]

    # a cos + b sin is the real part of (a - jb) exp(jwt)
    phasors = solution[1::2] - 1j * solution[2::2]
    return float(solution[0]), phasors


def amplitudes(time, signal, frequencies, start, stop):
    return np.abs(fit(time, signal, frequencies, start, stop)[1])


def harmonic_amplitudes(time, signal, f0, periods, harmonics=range(2, 10)):
    start, stop = last_periods(time, f0, periods)
    orders = [1] + list(harmonics)
    found = amplitudes(time, signal, [order * f0 for order in orders], start, stop)
    return float(found[0]), found[1:]


def thd_db(time, signal, f0, periods, harmonics=range(2, 10)):
    fundamental, found = harmonic_amplitudes(time, signal, f0, periods, harmonics)
    if fundamental <= 0:
        raise MeasureError(f"no {f0:g} Hz fundamental in the record")
    return float(20 * np.log10(np.sqrt(np.sum(found ** 2)) / fundamental))


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError(f"time ({time.shape}) and signal ({signal.shape}) do not match")
    if time.size < 4:
        raise MeasureError(f"record has {time.size} points, at least 4 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record contains NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def _resample(time, signal, start, stop, highest):
    first = max(int(np.searchsorted(time, start, side="right")) - 3, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 3, time.size)
    time = time[first:last]
    signal = signal[first:last]

    # ngspice can repeat a time point at a breakpoint, keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    signal = signal[keep]
    if time.size < 4:
        raise MeasureError(f"only {time.size} time points around the window {start:g} to {stop:g} s")

    count = max(MIN_SAMPLES, math.ceil(SAMPLES_PER_CYCLE * (stop - start) * highest))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    return grid, CubicSpline(time, signal)(grid)
