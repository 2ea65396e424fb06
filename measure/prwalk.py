from measure.raw import MeasureError, read
from measure.script import run
from measure.windows import window_mean

F0 = 10.0
KINDS = ("in", "bp", "out")
WINDOW_S = 1.0
EARLIER_S = 5.0
# OUT's gate settles within 0.1 mV of its 120 s level only after about 60 s
RECORD_S = 60.0


def walk(time, inp, gate, stop):
    # whole periods, so the tone drops out of both means
    start = stop - WINDOW_S
    if abs(WINDOW_S * F0 - round(WINDOW_S * F0)) > 1e-9:
        raise MeasureError("the window is not a whole number of periods")
    return window_mean(time, gate, start, stop) - window_mean(time, inp, start, stop)


def measure(folder):
    names = [f"v(inp{k + 1})" for k in range(len(KINDS))] + [f"v(x{kind}.fgp)" for kind in KINDS]
    time, waves = read(folder / "prwalk.raw", names)
    stop = float(time[-1])
    if stop < RECORD_S - 1e-6:
        raise MeasureError(f"record of {stop:g} s is too short, {RECORD_S:g} s settle the walk")
    figures = []
    worst = 0.0
    drift = 0.0
    for k, kind in enumerate(KINDS):
        inp, gate = waves[k], waves[k + len(KINDS)]
        settled = walk(time, inp, gate, stop)
        earlier = walk(time, inp, gate, stop - EARLIER_S)
        figures.append((f"fg_walk_{kind}_mv", settled * 1e3))
        worst = max(worst, abs(settled))
        drift = max(drift, abs(settled - earlier))
    figures.append(("fg_rectify_mv", worst * 1e3))
    figures.append(("walk_last_5s_mv", drift * 1e3))
    return figures


def main():
    run("measure.prwalk", measure)


if __name__ == "__main__":
    main()
