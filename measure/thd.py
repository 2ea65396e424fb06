import numpy as np

from measure.raw import read
from measure.script import run
from measure.tones import harmonic_amplitudes, thd_db

F0 = 30.0
PERIODS = 4


def measure(folder):
    time, (out,) = read(folder / "thd.raw", ["v(out)"])
    fundamental, harmonics = harmonic_amplitudes(time, out, F0, PERIODS)
    return [
        ("thd_db", thd_db(time, out, F0, PERIODS)),
        ("hd2_db", float(20 * np.log10(harmonics[0] / fundamental))),
        ("fund_mv", fundamental * 1e3),
    ]


def main():
    run("measure.thd", measure)


if __name__ == "__main__":
    main()
