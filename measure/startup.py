from measure.raw import MeasureError, read
from measure.script import run
from measure.settling import period_gains, settle_time

SIGNAL_HZ = 26.5


def measure(folder):
    time, (out, inp, en0, vdd) = read(folder / "startup.raw", ["v(out)", "v(in)", "v(xdut.en0)", "v(vdd)"])
    # the run loads code 01 through the logic; a settling time read at code 00
    # would say nothing about the start-up that the row is about
    if en0[-1] < 0.5 * vdd[-1]:
        raise MeasureError(f"EN0 ends at {en0[-1]:.3g} V with VDD at {vdd[-1]:.3g} V: code 01 did not load")
    _, gains = period_gains(time, out, inp, SIGNAL_HZ)
    return [
        ("settle_ms", settle_time(time, out, inp, SIGNAL_HZ) * 1e3),
        ("final_gain_db", gains[-1]),
    ]


def main():
    run("measure.startup", measure)


if __name__ == "__main__":
    main()
