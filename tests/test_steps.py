import csv
import subprocess
import sys
from pathlib import Path

import pytest

from measure.raw import MeasureError
from measure.steps import sample_values, statistics, summary

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = {"gain_00_mc": 0.2, "step_01_mc": 6.0, "step_10_mc": 12.0, "step_11_mc": 18.2}


def table(spread, samples=4, skip=()):
    rows = []
    for name, centre in NOMINAL.items():
        rows.append({"row": name.removesuffix("_mc"), "where": "slow", "value": str(centre)})
        for sample in range(1, samples + 1):
            if sample in skip:
                continue
            offset = spread * (1 if sample % 2 else -1)
            rows.append({"row": name, "where": f"slow vdd=1.35 sample {sample}", "value": str(centre + offset)})
    return rows


def test_statistics_known():
    mean, sigma = statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)


def test_nominal_row_not_a_sample():
    values = sample_values(table(0.1), "step_11_mc")
    assert sorted(values) == [1, 2, 3, 4]
    assert values[1] == pytest.approx(18.3)
    assert values[2] == pytest.approx(18.1)


@pytest.mark.parametrize("spread, verdict", [(0.05, "inside"), (0.2, "OUTSIDE")])
def test_step_11_against_window(spread, verdict):
    line = next(line for line in summary(table(spread), 4) if line.startswith("step_11_mc"))
    assert line.endswith(verdict)


def test_missing_samples_listed():
    lines = summary(table(0.05, samples=5, skip=(3,)), 5)
    assert "step_01_mc: no value from samples 3" in lines
    assert lines[0].startswith("gain_00_mc: 4 of 5 samples")


def test_absent_row_fails():
    rows = [row for row in table(0.05) if row["row"] != "step_10_mc"]
    with pytest.raises(MeasureError):
        summary(rows, 4)


def test_garbled_and_missing_table(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("not,a\ntable\n")
    for path in (garbled, tmp_path / "missing.csv"):
        result = subprocess.run([sys.executable, "-m", "measure.steps", str(path), "--samples", "4"],
                                capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0
        assert result.stdout == ""


def test_command_line(tmp_path):
    path = tmp_path / "values.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        for row in table(0.05):
            writer.writerow(dict(row, unit="dB", netlist="schematic"))
    result = subprocess.run([sys.executable, "-m", "measure.steps", str(path), "--samples", "4"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 4
