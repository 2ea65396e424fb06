import numpy as np

from measure.raw import MeasureError
from measure.tones import fit


def window_mean(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(
            f"record ({time[0]:g} to {time[-1]:g} s) does not cover the window ({start:g} to {stop:g} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 points in the window {start:g} to {stop:g} s")

    # the edges are interpolated, so a window of whole periods stays whole
    # wherever the simulator's steps fall
    edges = np.interp([start, stop], time, signal)
    span = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[edges[0]], signal[inside], [edges[1]]])
    return float(np.trapezoid(values, span) / (stop - start))


def tone_window(time, out, inp, f0, start, stop, harmonics=range(2, 10)):
    # mean, gain, thd and hd2 of one window of whole periods
    orders = [1] + list(harmonics)
    mean, phasors = fit(time, out, [order * f0 for order in orders], start, stop)
    _, (reference,) = fit(time, inp, [f0], start, stop)
    fundamental = abs(phasors[0])
    if fundamental == 0 or abs(reference) == 0:
        raise MeasureError(f"no {f0:g} Hz tone in the window {start:g} to {stop:g} s")
    found = np.abs(phasors[1:])
    return {
        "mean": mean,
        "gain_db": float(20 * np.log10(fundamental / abs(reference))),
        "thd_db": float(20 * np.log10(np.sqrt(np.sum(found ** 2)) / fundamental)),
        "hd2_db": float(20 * np.log10(found[0] / fundamental)),
    }


def label(seconds):
    return f"{seconds:g}".replace(".", "_") + "s"
