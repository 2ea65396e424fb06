import numpy as np

from measure.raw import MeasureError, read
from measure.script import run

LOOPS = ("gm2", "twoint", "gm2_2", "twoint_2", "load")
VECTORS = ["v(va)", "v(vb)", "i(ivi)"]


def loop_gain(voltage_run, current_run):
    # Middlebrook's double injection: a is the return side of the break and
    # b the forward side, VI runs from a to b and II injects into b
    _, (a1, b1, _) = voltage_run
    _, (_, _, i2) = current_run
    tv = -a1 / b1
    returned = -i2
    forward = 1 - returned
    ti = returned / forward
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    # every crossing of unity counts, since a band-pass loop crosses twice
    magnitude = np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses 1 inside the sweep")

    worst = None
    for k in crossings:
        x = np.log10(frequency[k:k + 2])
        y = magnitude[k:k + 2]
        at = x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])
        angle = np.interp(at, x, phase[k:k + 2])
        wrapped = np.degrees(np.angle(np.exp(1j * angle)))
        margin = 180.0 - abs(wrapped)
        if worst is None or margin < worst[1]:
            worst = (10 ** at, margin)
    return worst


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
