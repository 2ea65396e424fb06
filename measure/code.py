import numpy as np

from measure.raw import MeasureError

# code 01 (S1 high, S2 low) sets EN0 alone
CODE_01 = {"v(xdut.en0)": True, "v(xdut.en1)": False, "v(xdut.en2)": False}
HIGH = 0.8
LOW = 0.2


def check_code(time, enables, vdd, loaded_s):
    # every flop must hold its level from the load to the end of the record,
    # since a flop that drops part way leaves the figure of the wrong code
    after = time >= loaded_s
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"the record ends before {loaded_s * 1e3:g} ms, when the code has loaded")
    for (name, high), level in zip(CODE_01.items(), enables):
        share = level[after] / vdd[after]
        wrong = share < HIGH if high else share > LOW
        if np.any(wrong):
            first = np.nonzero(wrong)[0][0]
            state = "low" if high else "high"
            raise MeasureError(
                f"{name} is {state} ({level[after][first]:.3g} V with VDD at {vdd[after][first]:.3g} V) "
                f"at {time[after][first]:.4g} s: code 01 did not load or did not hold")
