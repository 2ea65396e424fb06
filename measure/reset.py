import numpy as np

from measure.raw import MeasureError, read
from measure.script import run
from measure.windows import label, window_mean

RELEASE_S = 0.02
WINDOW_S = 0.05
LONG_ENDS = (0.2, 1.0, 5.0, 10.0, 20.0, 30.0)


def measure(folder):
    names = ["v(out)", "v(vcm)", "v(xdut.vpr)"]
    time, (out, vcm, vpr) = read(folder / "reset.raw", names)
    stop = float(time[-1])
    if stop < RELEASE_S + 2 * WINDOW_S:
        raise MeasureError(f"record of {stop:g} s ends too soon after the reset")
    offset = out - vcm

    after = time > RELEASE_S
    figures = [
        ("out_reset_mv", abs(window_mean(time, offset, stop - WINDOW_S, stop)) * 1e3),
        ("out_offset_mv", window_mean(time, offset, stop - WINDOW_S, stop) * 1e3),
        ("out_lowest_v", float(np.min(out[after]))),
        ("vpr_peak_v", float(np.max(vpr[after]))),
        ("vpr_end_v", float(vpr[-1])),
    ]
    for end in LONG_ENDS:
        if stop >= end * (1 - 1e-9) and end > RELEASE_S + WINDOW_S:
            figures.append((f"out_{label(end)}_mv", window_mean(time, offset, end - WINDOW_S, end) * 1e3))
    return figures


def main():
    run("measure.reset", measure)


if __name__ == "__main__":
    main()
