import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.raw import MeasureError, read
from measure.tones import amplitudes, thd_db

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/model_tone.sp"
OSDI = ROOT / "build/model/issel.osdi"

AMPLITUDES_MV = [5, 10, 20, 37, 50, 75, 100, 125, 150, 200]
THD_LIMIT_DB = -38.0
THD_HZ = 30.0
THD_PERIODS = 4


def card_for(card, code):
    text = Path(card).read_text()
    if "code=0" not in text:
        raise MeasureError(f"{card} is not a model card of the model bench")
    return text.replace("code=0", f"code={code}", 1)


def simulate(folder, card, **params):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "card.spice").write_text(card)
    title, body = DECK.read_text().split("\n", 1)
    lines = body.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(".param "))
    values = dict(item.split("=") for item in lines[index].split()[1:])
    unknown = set(params) - set(values)
    if unknown:
        raise MeasureError(f"{DECK.name} has no parameter {', '.join(sorted(unknown))}")
    values.update({name: str(value) for name, value in params.items()})
    lines[index] = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    body = "\n".join(lines) + "\n"
    body = body.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
    (folder / "tone.sp").write_text(f"{title}\n.include card.spice\n{body}")
    result = subprocess.run(["ngspice", "-b", "-o", "tone.log", "tone.sp"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / "tone.log").read_text(errors="replace") if (folder / "tone.log").is_file() else ""
    if result.returncode != 0 or "error" in log.lower():
        raise MeasureError(f"ngspice failed in {folder}, see tone.log")
    time, (out, inp) = read(folder / "tone.raw", ["v(out)", "v(in)"])
    return time, out - 0.45, inp - 0.45


def input_range(amplitudes_mv, thd):
    """Amplitude at which THD reaches the limit, by interpolation in log amplitude; None beyond the sweep."""
    for index, value in enumerate(thd):
        if value > THD_LIMIT_DB:
            if index == 0:
                return 0.0
            low, high = amplitudes_mv[index - 1], amplitudes_mv[index]
            share = (THD_LIMIT_DB - thd[index - 1]) / (value - thd[index - 1])
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return None


def thd_sweep(card, folder):
    rows = []
    for code in range(4):
        sweep = []
        for amplitude in AMPLITUDES_MV:
            run = folder / f"code{code}_{amplitude}mv"
            time, out, _ = simulate(run, card_for(card, code), amp=f"{amplitude}m", freq=THD_HZ,
                                    tstep="50u", tstop=1.5)
            value = thd_db(time, out, THD_HZ, THD_PERIODS)
            peak = float(np.max(np.abs(out[time > time[-1] - THD_PERIODS / THD_HZ])))
            sweep.append(value)
            rows.append({"code": f"{code:02b}", "amplitude_mv": amplitude, "thd_db": round(value, 2),
                         "out_peak_mv": round(1e3 * peak, 1)})
            print(f"code {code:02b} {amplitude:4d} mV: THD {value:7.2f} dB, OUT peak {1e3 * peak:6.1f} mV")
        reach = input_range(AMPLITUDES_MV, sweep)
        where = f"{reach:.0f} mV peak" if reach is not None else f"no amplitude up to {AMPLITUDES_MV[-1]} mV"
        print(f"code {code:02b}: THD reaches {THD_LIMIT_DB:g} dB at {where}")
    with open(folder / "thd.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def spectrum(card, folder, seconds):
    run = folder / "spectrum"
    time, out, inp = simulate(run, card_for(card, 1), amp="20m", freq=26.5, amp2="20m", freq2="1k",
                              tstep="20u", tstop=seconds)
    start, stop = time[-1] - (seconds - 1.0), time[-1]
    tones = [26.5, 1000.0, 1000.0 - 26.5, 1000.0 + 26.5, 53.0, 79.5]
    out_amp = amplitudes(time, out, tones, start, stop)
    in_amp = amplitudes(time, inp, tones[:2], start, stop)
    gain = 20 * np.log10(out_amp[0] / in_amp[0])
    interferer = 20 * np.log10(out_amp[1] / in_amp[1])
    print(f"spectrum over {stop - start:.1f} s: gain at 26.5 Hz {gain:.2f} dB, at 1 kHz {interferer:.2f} dB, "
          f"rejection {gain - interferer:.1f} dB")
    for frequency, amplitude in zip(tones[2:], out_amp[2:]):
        level = 20 * np.log10(amplitude / out_amp[0])
        print(f"  {frequency:7.1f} Hz: {level:7.1f} dBc")
    return time, out, start


def plot_thd(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in ("00", "01", "10", "11"):
        points = [row for row in rows if row["code"] == code]
        axis.semilogx([row["amplitude_mv"] for row in points], [row["thd_db"] for row in points],
                      marker="o", label=f"code {code}")
    axis.axhline(THD_LIMIT_DB, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("input amplitude (mV peak)")
    axis.set_ylabel("THD (dB)")
    axis.set_title("THD at 30 Hz, Verilog-A model, typical")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def plot_spectrum(time, out, start, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step = 1 / 8000
    grid = np.arange(start, time[-1], step)
    signal = np.interp(grid, time, out) * np.hanning(grid.size)
    magnitude = np.abs(np.fft.rfft(signal)) * 2 / np.sum(np.hanning(grid.size))
    frequency = np.fft.rfftfreq(grid.size, step)
    keep = (frequency > 1) & (frequency < 2000)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency[keep], 20 * np.log10(np.maximum(magnitude[keep], 1e-12) / 1.0))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT (dBV)")
    axis.set_title("26.5 Hz and 1 kHz at 20 mV each, code 01, Verilog-A model")
    axis.set_ylim(-160, -20)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["thd", "spectrum"])
    parser.add_argument("card", help="model_card.spice written by the model bench")
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--seconds", type=float, default=60.0)
    args = parser.parse_args()
    if not OSDI.is_file():
        print(f"{OSDI} is missing (make model)", file=sys.stderr)
        sys.exit(1)
    try:
        folder = Path(args.out)
        if args.record == "thd":
            rows = thd_sweep(args.card, folder)
            if args.plot:
                plot_thd(rows, args.plot)
        else:
            time, out, start = spectrum(args.card, folder, args.seconds)
            if args.plot:
                plot_spectrum(time, out, start, args.plot)
    except MeasureError as error:
        print(f"model/records.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
