import math

import numpy as np

from measure.raw import MeasureError
from measure.tones import fit


def period_gains(time, out, inp, f0):
    time = np.asarray(time, dtype=float)
    count = math.floor((time[-1] - time[0]) * f0 * (1 + 1e-9))
    if count < 3:
        raise MeasureError(
            f"record of {(time[-1] - time[0]) * 1e3:.4g} ms holds {count} periods of {f0:g} Hz, at least 3 are needed")

    # windows are laid back from the end of the record, so the last one is whole
    ends = time[-1] - np.arange(count)[::-1] / f0
    gains = []
    for end in ends:
        start = end - 1 / f0
        out_phasor = fit(time, out, [f0], start, end)[1][0]
        in_phasor = fit(time, inp, [f0], start, end)[1][0]
        if abs(in_phasor) == 0 or abs(out_phasor) == 0:
            raise MeasureError(f"no {f0:g} Hz tone in the period ending at {end:g} s")
        gains.append(20 * np.log10(abs(out_phasor) / abs(in_phasor)))
    return ends, np.array(gains)


def settle_time(time, out, inp, f0, tolerance_db=1.0):
    ends, gains = period_gains(time, out, inp, f0)
    outside = np.nonzero(np.abs(gains - gains[-1]) > tolerance_db)[0]
    return float(ends[outside[-1]]) if outside.size else 0.0
