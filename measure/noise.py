import numpy as np
from scipy.integrate import trapezoid

from measure.raw import MeasureError, read
from measure.script import run

FILE = "noise.raw"
VECTOR = "inoise_spectrum"
BAND_LOW_HZ = 10.0
BAND_HIGH_HZ = 70.0
GRID_POINTS = 6001


def integrated_rms(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(
            f"band {low:g} to {high:g} Hz is not inside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("noise density has zero or negative points")

    grid = np.linspace(low, high, GRID_POINTS)
    fine = 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(density))
    return float(np.sqrt(trapezoid(fine ** 2, grid)))


def measure(folder):
    frequency, (density,) = read(folder / FILE, [VECTOR])
    return [("noise_uv", integrated_rms(frequency, density) * 1e6)]


def main():
    run("measure.noise", measure)


if __name__ == "__main__":
    main()
