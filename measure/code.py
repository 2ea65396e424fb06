import numpy as np

from measure.raw import MeasureError

# code 01 (S1 high, S2 low) sets EN0 alone
CODE_01 = {"v(xdut.en0)": True, "v(xdut.en1)": False, "v(xdut.en2)": False}
HIGH = 0.8
LOW = 0.2


def check_code(time, enables, vdd, loaded_s):
    # every flop must hold its level from the load to the end of the record,
    # since a flop that drops part way leaves the figure of the wrong code
    if np.count_nonzero(time >= loaded_s) < 2:
        raise MeasureError(f"the record ends before {loaded_s * 1e3:g} ms, when the code has loaded")
    check_schedule(time, enables, vdd, [("01", loaded_s, time[-1])])


def code_levels(code):
    # EN = {S1 & S2, S2, S1 | S2} for the pins S2 S1
    s2, s1 = int(code[0]), int(code[1])
    return {"v(xdut.en0)": bool(s1 or s2), "v(xdut.en1)": bool(s2), "v(xdut.en2)": bool(s1 and s2)}


def check_schedule(time, enables, vdd, schedule):
    # schedule: (code, from_s, to_s), each code held over its whole span
    for code, start, stop in schedule:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the record holds no span of code {code} from {start:g} to {stop:g} s")
        for (name, high), level in zip(code_levels(code).items(), enables):
            share = level[inside] / vdd[inside]
            wrong = share < HIGH if high else share > LOW
            if np.any(wrong):
                first = np.nonzero(wrong)[0][0]
                state = "low" if high else "high"
                raise MeasureError(
                    f"{name} is {state} ({level[inside][first]:.3g} V with VDD at {vdd[inside][first]:.3g} V) "
                    f"at {time[inside][first]:.4g} s: code {code} did not load or did not hold")
