import numpy as np

from measure.raw import read
from measure.code import CODE_01, check_code
from measure.script import run
from measure.settling import period_gains, settle_time

SIGNAL_HZ = 26.5

# the burst after the 50 ms reset ends at 50.3 ms
LOADED_S = 50.5e-3


def measure(folder):
    time, (out, inp, *enables, vdd) = read(folder / "startup.raw", ["v(out)", "v(in)", *CODE_01, "v(vdd)"])
    check_code(time, enables, vdd, LOADED_S)
    _, gains = period_gains(time, out, inp, SIGNAL_HZ)
    return [
        ("settle_ms", settle_time(time, out, inp, SIGNAL_HZ) * 1e3),
        ("final_gain_db", gains[-1]),
    ]


def main():
    run("measure.startup", measure)


if __name__ == "__main__":
    main()
