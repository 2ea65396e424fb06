import numpy as np

from measure.raw import MeasureError, read
from measure.script import run
from measure.settling import period_gains

SIGNAL_HZ = 26.5
STEP_S = 1.0
TOLERANCE_DB = 1.0


def recovery(ends, gains, reference_db):
    # the gain must be back within the tolerance of the undisturbed gain and stay there
    outside = np.nonzero(np.abs(gains - reference_db) > TOLERANCE_DB)[0]
    if outside.size and outside[-1] == gains.size - 1:
        raise MeasureError(
            f"not recovered by the end of the record: {gains[-1]:.2f} dB against {reference_db:.2f} dB")
    return float(ends[outside[-1]]) if outside.size else float(ends[0] - 1 / SIGNAL_HZ)


def after_step(name, folder):
    time, (out, inp) = read(folder / name, ["v(out)", "v(in)"])
    keep = time >= STEP_S
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"{name}: the record ends before {STEP_S} s")
    return period_gains(time[keep], out[keep], inp[keep], SIGNAL_HZ)


def measure(folder):
    _, reference = after_step("overload_ref.raw", folder)
    ends, gains = after_step("overload.raw", folder)
    settled = recovery(ends, gains, reference[-1])
    return [
        ("recovery_ms", (settled - STEP_S) * 1e3),
        ("reference_gain_db", reference[-1]),
    ]


def main():
    run("measure.overload", measure)


if __name__ == "__main__":
    main()
