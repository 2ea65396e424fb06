import numpy as np

from measure.raw import MeasureError, read
from measure.script import run
from measure.settling import period_gains, settle_time

SIGNAL_HZ = 26.5

# code 01 (S1 high, S2 low) sets EN0 alone; the burst after the 50 ms reset
# ends at 50.3 ms
CODE = {"v(xdut.en0)": True, "v(xdut.en1)": False, "v(xdut.en2)": False}
LOADED_S = 50.5e-3
HIGH = 0.8
LOW = 0.2


def check_code(time, enables, vdd):
    # a settling time read at code 00, or after a flop has dropped, would say
    # nothing about the start-up that the row is about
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
    time, (out, inp, *enables, vdd) = read(folder / "startup.raw", ["v(out)", "v(in)", *CODE, "v(vdd)"])
    check_code(time, enables, vdd)
    _, gains = period_gains(time, out, inp, SIGNAL_HZ)
    return [
        ("settle_ms", settle_time(time, out, inp, SIGNAL_HZ) * 1e3),
        ("final_gain_db", gains[-1]),
    ]


def main():
    run("measure.startup", measure)


if __name__ == "__main__":
    main()
