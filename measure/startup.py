from measure.raw import read
from measure.script import run
from measure.settling import period_gains, settle_time

SIGNAL_HZ = 26.5


def measure(folder):
    time, (out, inp) = read(folder / "startup.raw", ["v(out)", "v(in)"])
    _, gains = period_gains(time, out, inp, SIGNAL_HZ)
    return [
        ("settle_ms", settle_time(time, out, inp, SIGNAL_HZ) * 1e3),
        ("final_gain_db", gains[-1]),
    ]


def main():
    run("measure.startup", measure)


if __name__ == "__main__":
    main()
