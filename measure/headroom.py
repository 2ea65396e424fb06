from measure.raw import read
from measure.script import run
from measure.tones import harmonic_amplitudes, thd_db

F0 = 30.0
PERIODS = 4
CODES = ("01", "10", "11")


def measure(folder):
    figures = []
    for code in CODES:
        time, (out,) = read(folder / f"headroom_{code}.raw", ["v(out)"])
        fundamental, _ = harmonic_amplitudes(time, out, F0, PERIODS)
        window = out[time >= time[-1] - PERIODS / F0]
        figures += [
            (f"thd_{code}_db", thd_db(time, out, F0, PERIODS)),
            (f"fund_{code}_mv", fundamental * 1e3),
            (f"out_min_{code}_v", float(window.min())),
            (f"out_max_{code}_v", float(window.max())),
        ]
    return figures


def main():
    run("measure.headroom", measure)


if __name__ == "__main__":
    main()
