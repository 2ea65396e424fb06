import numpy as np

from measure.code import check_schedule
from measure.raw import MeasureError, read
from measure.script import run
from measure.tones import fit, last_periods

SIGNAL_HZ = 26.5
REJECT_HZ = 1000.0
PERIODS = 2

# code 01 loads by 0.35 ms, the pins fall to 00 at 0.3 s and rise to 11 at
# 0.33 s, and each burst of eight clock cycles ends 0.25 ms after its change
STEP_00_S = 0.3
STEP_11_S = 0.33
LOADED_S = 0.5e-3
SCHEDULE = (("01", LOADED_S, STEP_00_S), ("00", STEP_00_S + LOADED_S, STEP_11_S), ("11", STEP_11_S + LOADED_S, None))
NAMES = ["v(out)", "v(in)", "v(cm)", "v(vcm)", "v(xdut.en0)", "v(xdut.en1)", "v(xdut.en2)", "v(vdd)"]


def gains(time, out, inp, stop):
    start = stop - PERIODS / SIGNAL_HZ
    if start < time[0]:
        raise MeasureError(f"the record starts after {start:g} s")
    tones = [SIGNAL_HZ, REJECT_HZ]
    out_amplitude = np.abs(fit(time, out, tones, start, stop)[1])
    in_amplitude = np.abs(fit(time, inp, tones, start, stop)[1])
    if np.any(in_amplitude == 0) or np.any(out_amplitude == 0):
        raise MeasureError(f"a tone is missing before {stop:g} s (out {out_amplitude}, in {in_amplitude})")
    return 20 * np.log10(out_amplitude / in_amplitude)


def measure(folder):
    time, (out, inp, cm, vcm, *enables, vdd) = read(folder / "tran.raw", NAMES)
    stop = float(time[-1])
    if stop < STEP_11_S + PERIODS / SIGNAL_HZ:
        raise MeasureError(f"record of {stop:g} s ends too soon after the step to code 11")
    schedule = [(code, start, stop if end is None else end) for code, start, end in SCHEDULE]
    check_schedule(time, enables, vdd, schedule)

    at_01 = gains(time, out, inp, STEP_00_S)
    at_11 = gains(time, out, inp, stop)
    after = time >= STEP_00_S
    return [
        ("gain_db", at_01[0]),
        ("reject_db", at_01[0] - at_01[1]),
        ("gain_11_db", at_11[0]),
        # the code step from 01 to 11 is 12 dB, read in one run so that the
        # filter's own gain error cancels
        ("step_01_11_db", at_11[0] - at_01[0]),
        ("cm_step_mv", float(np.max(np.abs(cm[after] - vcm[after]))) * 1e3),
    ]


def main():
    run("measure.tranfd", measure)


if __name__ == "__main__":
    main()
