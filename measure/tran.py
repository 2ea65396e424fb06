import numpy as np

from measure.raw import MeasureError, read
from measure.script import run
from measure.tones import fit, last_periods

SIGNAL_HZ = 26.5
REJECT_HZ = 1000.0
PERIODS = 2

# code 01 (S1 high, S2 low) sets EN0 alone; the eighth clock cycle ends at 0.35 ms
CODE = {"v(xdut.en0)": True, "v(xdut.en1)": False, "v(xdut.en2)": False}
LOADED_S = 0.5e-3
HIGH = 0.8
LOW = 0.2


def check_code(time, enables, vdd):
    # every flop must hold its level from the load to the end of the record,
    # since a flop that drops part way leaves the gain of the wrong code
    after = time >= LOADED_S
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"the record ends before {LOADED_S * 1e3:g} ms, when the code has loaded")
    for (name, high), level in zip(CODE.items(), enables):
        share = level[after] / vdd[after]
        wrong = share < HIGH if high else share > LOW
        if np.any(wrong):
            first = np.nonzero(wrong)[0][0]
            state = "low" if high else "high"
            raise MeasureError(
                f"{name} is {state} ({level[after][first]:.3g} V with VDD at {vdd[after][first]:.3g} V) "
                f"at {time[after][first]:.4g} s: code 01 did not load or did not hold")


def measure(folder):
    time, (out, inp, *enables, vdd) = read(folder / "tran.raw", ["v(out)", "v(in)", *CODE, "v(vdd)"])
    check_code(time, enables, vdd)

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
