import numpy as np

from measure import ac
from measure.bandpass import gain_db_at
from measure.raw import MeasureError, read
from measure.script import run

TONES_HZ = (26.5, 50.0)


def rejection(folder):
    # differential gain at code 00 over the gain from the input's common mode
    # to the differential output, at each tone
    frequency, (out, common) = read(folder / "cm.raw", ["v(out)", "cm_in"])
    if np.any(np.abs(common) == 0):
        raise MeasureError("cm.raw: the common-mode drive is zero")
    differential = ac.transfer(folder, "00")
    figures = []
    for tone in TONES_HZ:
        matches = np.nonzero(np.isclose(frequency, tone, rtol=1e-6))[0]
        if matches.size != 1:
            raise MeasureError(f"cm.raw: no point at {tone:g} Hz")
        leak = abs(out[matches[0]] / common[matches[0]])
        if leak == 0:
            raise MeasureError(f"cm.raw: no output at {tone:g} Hz")
        wanted = gain_db_at(*differential, tone)
        figures.append((f"cmr_{tone:g}hz_db".replace(".", "p"), wanted - 20 * np.log10(leak)))
    return figures


def measure(folder):
    return list(ac.measure(folder)) + rejection(folder)


def main():
    run("measure.cmfd", measure, count_fallbacks=True)


if __name__ == "__main__":
    main()
