import numpy as np

from measure.raw import MeasureError, read
from measure.script import run

LOOPS = ("gm2", "twoint", "load")
VECTORS = ["v(a)", "v(b)", "i(vi)"]


def loop_gain(voltage_run, current_run):
    # Middlebrook's double injection: a is the return side of the break and
    # b the forward side, VI runs from a to b and II injects into b
    _, (a1, b1, _) = voltage_run
    _, (_, _, i2) = current_run
    tv = -a1 / b1
    returned = -i2
    forward = 1 - returned
    ti = -returned / forward
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above[0]:
        raise MeasureError("loop gain is below 1 at the start of the sweep")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through 1 inside the sweep")
    k = crossings[0]
    # interpolate the crossing on log axes
    x = np.log10(frequency[k:k + 2])
    y = np.log10(magnitude[k:k + 2])
    crossing = x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # reference the unwrapped phase to the principal value at the start
    phase += np.degrees(np.angle(gain[0])) - phase[0]
    at_crossing = np.interp(crossing, np.log10(frequency), phase)
    margin = 180.0 + at_crossing
    if margin > 180.0:
        margin -= 360.0
    return 10 ** crossing, margin


def measure(folder):
    figures = []
    margins = []
    for loop in LOOPS:
        voltage_run = read(folder / f"stab_{loop}_v.raw", VECTORS)
        current_run = read(folder / f"stab_{loop}_i.raw", VECTORS)
        frequency = voltage_run[0]
        if frequency.shape != current_run[0].shape or np.any(frequency != current_run[0]):
            raise MeasureError(f"stab_{loop}: the two runs have different sweeps")
        crossing, margin = phase_margin(frequency, loop_gain(voltage_run, current_run))
        figures += [(f"pm_{loop}_deg", margin), (f"fu_{loop}_hz", crossing)]
        margins.append(margin)
    return [("pm_deg", min(margins))] + figures


def main():
    run("measure.stab", measure)


if __name__ == "__main__":
    main()
