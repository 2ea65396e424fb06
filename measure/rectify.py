import numpy as np
from scipy.optimize import brentq

from measure.raw import MeasureError, read_columns
from measure.script import run

FILE = "prdc.raw"
TONE_PEAK = 0.075
ALPHA = 0.1
PHASES = 720


def offset(voltage, current, amplitude):
    # the tone period is far shorter than R C, so the floating gate settles
    # where the pseudo-resistor's current averages to zero over a period
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("sweep voltages repeat")
    theta = np.linspace(0, 2 * np.pi, PHASES, endpoint=False)
    swing = amplitude * np.sin(theta)
    low, high = voltage[0] + amplitude, voltage[-1] - amplitude
    if low >= high:
        raise MeasureError("sweep is too narrow for the tone")

    def mean_current(shift):
        return float(np.mean(np.interp(swing + shift, voltage, current)))

    if mean_current(low) * mean_current(high) > 0:
        raise MeasureError("mean current does not change sign inside the sweep")
    return brentq(mean_current, low, high, xtol=1e-7)


def measure(folder):
    voltage, current = read_columns(folder / FILE, ["v(v-sweep)", "i(vprx)"])
    shift = offset(voltage, current, (1 - ALPHA) * TONE_PEAK)
    return [("fg_rectify_mv", abs(shift) * 1e3)]


def main():
    run("measure.rectify", measure)


if __name__ == "__main__":
    main()
