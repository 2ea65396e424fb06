import argparse
import re
import sys
from pathlib import Path

from measure.raw import MeasureError
from measure.table import read_values

# issel_fd aims its HD2 at least this far under issel's
HD2_AIM_DB = 20.0
SAMPLE = re.compile(r"sample (\d+)")
SHIFT = re.compile(r"cmshift\s*=\s*(-?[0-9.e+-]+)")
CM_ROWS = ("gain_00_cm", "step_01_cm", "step_10_cm", "step_11_cm", "cmr_26p5hz", "cmr_50hz")


def values(rows, name, samples):
    # {(cmshift or None, sample): value} for one row, every sample present
    found = {}
    for row in rows:
        if row["row"] != name:
            continue
        sample = SAMPLE.search(row["where"])
        if not sample:
            continue
        shift = SHIFT.search(row["where"])
        key = (float(shift[1]) if shift else None, int(sample[1]))
        try:
            found[key] = float(row["value"])
        except ValueError as error:
            raise MeasureError(f"{name}: unreadable value {row['value']!r} at {row['where']}") from error
    if not found:
        raise MeasureError(f"no sample of {name} in the table")
    for shift in {key[0] for key in found}:
        missing = sorted(set(range(1, samples + 1)) - {key[1] for key in found if key[0] == shift})
        if missing:
            raise MeasureError(f"{name}: no value from samples {' '.join(map(str, missing))}")
    return found


def hd2(rows, samples):
    issel = values(rows, "hd2_issel", samples)
    fd = values(rows, "hd2_fd", samples)
    thd_fd = values(rows, "thd_fd", samples)
    lines = ["sample  issel HD2 (dB)  issel_fd HD2 (dB)  difference (dB)  issel_fd THD (dB)"]
    misses = []
    for sample in range(1, samples + 1):
        key = (None, sample)
        difference = issel[key] - fd[key]
        lines.append(f"{sample:6d}  {issel[key]:14.1f}  {fd[key]:17.1f}  {difference:15.1f}  {thd_fd[key]:17.1f}")
        if difference < HD2_AIM_DB:
            misses.append(f"sample {sample} ({difference:.1f} dB)")
    if misses:
        lines.append(f"under the {HD2_AIM_DB:g} dB aim: {', '.join(misses)}")
    else:
        lines.append(f"every sample's HD2 is at least {HD2_AIM_DB:g} dB under issel's")
    return lines


def cm(rows, samples):
    # one line a sample, one column a row at each common-mode shift
    found = {name: values(rows, name, samples) for name in CM_ROWS}
    columns = []
    for name in CM_ROWS:
        shifts = sorted({key[0] for key in found[name]}, key=lambda value: (value is None, value))
        columns += [(name, shift) for shift in shifts]
    labels = [f"{name} {'nominal' if shift is None else f'{shift * 1e3:+g} mV'}" for name, shift in columns]
    lines = ["sample  " + "  ".join(labels)]
    for sample in range(1, samples + 1):
        figures = [f"{found[name][(shift, sample)]:{len(label)}.2f}" for (name, shift), label in zip(columns, labels)]
        lines.append(f"{sample:6d}  " + "  ".join(figures))
    for (name, shift), label in zip(columns, labels):
        picked = [found[name][(shift, sample)] for sample in range(1, samples + 1)]
        lines.append(f"{label}: {min(picked):.2f} to {max(picked):.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="records of issel_fd on mismatch samples")
    parser.add_argument("record", choices=("hd2", "cm"))
    parser.add_argument("table", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args()
    try:
        rows = read_values(options.table)
        lines = (hd2 if options.record == "hd2" else cm)(rows, options.samples)
    except (OSError, MeasureError) as error:
        print(f"measure.fdrecords: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
