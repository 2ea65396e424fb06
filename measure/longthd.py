from measure.raw import read
from measure.script import run
from measure.windows import label, tone_window, window_mean

F0 = 30.0
PERIODS = 4
WINDOW_ENDS = (0.3, 10.0, 20.0, 30.0)


def measure(folder):
    names = ["v(out)", "v(in)", "v(xdut.xbq1.xgm1.fgp)", "v(xdut.xbq1.lp)"]
    time, (out, inp, gate, lowpass) = read(folder / "longthd.raw", names)
    figures = []
    for end in WINDOW_ENDS:
        start = end - PERIODS / F0
        tone = tone_window(time, out, inp, F0, start, end)
        walk = window_mean(time, gate, start, end) - window_mean(time, inp, start, end)
        at = label(end)
        figures += [
            (f"thd_{at}_db", tone["thd_db"]),
            (f"hd2_{at}_db", tone["hd2_db"]),
            (f"gain_{at}_db", tone["gain_db"]),
            (f"out_mean_{at}_v", tone["mean"]),
            (f"fg_walk_{at}_mv", walk * 1e3),
            (f"lp1_mean_{at}_v", window_mean(time, lowpass, start, end)),
        ]
    return figures


def main():
    run("measure.longthd", measure)


if __name__ == "__main__":
    main()
