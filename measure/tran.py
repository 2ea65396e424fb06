import numpy as np

from measure.raw import MeasureError, read
from measure.code import CODE_01, check_code
from measure.script import run
from measure.tones import fit, last_periods

SIGNAL_HZ = 26.5
REJECT_HZ = 1000.0
PERIODS = 2

# the eighth clock cycle ends at 0.35 ms
LOADED_S = 0.5e-3


def measure(folder):
    time, (out, inp, *enables, vdd) = read(folder / "tran.raw", ["v(out)", "v(in)", *CODE_01, "v(vdd)"])
    check_code(time, enables, vdd, LOADED_S)

    start, stop = last_periods(time, SIGNAL_HZ, PERIODS)
    tones = [SIGNAL_HZ, REJECT_HZ]
    out_amplitude = np.abs(fit(time, out, tones, start, stop)[1])
    in_amplitude = np.abs(fit(time, inp, tones, start, stop)[1])
    if np.any(in_amplitude == 0) or np.any(out_amplitude == 0):
        raise MeasureError(f"a tone is missing (out {out_amplitude}, in {in_amplitude})")

    gains = 20 * np.log10(out_amplitude / in_amplitude)
    return [
        ("gain_db", gains[0]),
        ("reject_db", gains[0] - gains[1]),
    ]


def main():
    run("measure.tran", measure)


if __name__ == "__main__":
    main()
