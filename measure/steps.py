import argparse
import math
import re
import sys
from pathlib import Path

from measure.raw import MeasureError
from measure.table import read_values

# windows of the gain rows, from the locked limits
WINDOWS = {
    "gain_00_mc": (-1.5, 1.5),
    "step_01_mc": (5.5, 6.5),
    "step_10_mc": (11.5, 12.5),
    "step_11_mc": (17.5, 18.5),
}
SPREAD = 3.3
SAMPLE = re.compile(r"sample (\d+)$")


def sample_values(rows, name):
    values = {}
    for row in rows:
        if row["row"] != name:
            continue
        match = SAMPLE.search(row["where"])
        if not match:
            continue
        try:
            values[int(match[1])] = float(row["value"])
        except ValueError as error:
            raise MeasureError(f"{name}: unreadable value {row['value']!r}") from error
    return values


def statistics(values):
    if len(values) < 2:
        raise MeasureError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def summary(rows, samples):
    lines = []
    for name, (low, high) in WINDOWS.items():
        values = sample_values(rows, name)
        if not values:
            raise MeasureError(f"no sample of {name} in the table")
        missing = sorted(set(range(1, samples + 1)) - set(values))
        mean, sigma = statistics(list(values.values()))
        below, above = mean - SPREAD * sigma, mean + SPREAD * sigma
        inside = low <= below and above <= high
        lines.append(f"{name}: {len(values)} of {samples} samples, mean {mean:.3f}, sigma {sigma:.3f}, "
                     f"mean - 3.3 sigma {below:.3f}, mean + 3.3 sigma {above:.3f}, window {low:g} to {high:g}, "
                     f"{'inside' if inside else 'OUTSIDE'}")
        if missing:
            lines.append(f"{name}: no value from samples {' '.join(map(str, missing))}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="step statistics of a mismatch run")
    parser.add_argument("table", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args()
    try:
        rows = read_values(options.table)
        lines = summary(rows, options.samples)
    except (OSError, MeasureError) as error:
        print(f"measure.steps: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
