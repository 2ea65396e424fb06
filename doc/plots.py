"""Datasheet plots from the typical-corner runs of `make tt`."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.raw import read  # noqa: E402

RUNS = ROOT / "build" / "tt"
CODES = ("00", "01", "10", "11")


def run_folder(bench):
    folder = RUNS / bench / "spec" / bench / "tt"
    if not folder.is_dir():
        raise SystemExit(f"{folder} is missing; run make tt first")
    return folder


def response():
    folder = run_folder("ac")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in CODES:
        frequency, (out, inp) = read(folder / f"ac_{code}.raw", ["v(out)", "v(in)"])
        axis.semilogx(frequency, 20 * np.log10(np.abs(out / inp)), label=f"code {code}")
    axis.set_xlim(0.1, 1e4)
    axis.set_ylim(-60, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("IN to OUT, typical corner, extracted issel_ota")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center", ncol=4, fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")


def noise():
    folder = run_folder("noise")
    frequency, (density,) = read(folder / "noise.raw", ["inoise_spectrum"])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, density * 1e6)
    axis.axvspan(10, 70, alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (uV/sqrt(Hz))")
    axis.set_title("input-referred noise at code 00, typical corner, extracted issel_ota")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise.png")


def startup():
    folder = run_folder("startup")
    time, (out, inp) = read(folder / "startup.raw", ["v(out)", "v(in)"])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time * 1e3, out, label="OUT")
    axis.plot(time * 1e3, inp, label="IN", alpha=0.7)
    axis.set_xlim(0, 300)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("start-up from 0 V, code 01, typical corner, extracted issel_ota")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png")


if __name__ == "__main__":
    response()
    noise()
    startup()
