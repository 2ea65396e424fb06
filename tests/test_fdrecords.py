import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CM_ROWS = ("gain_00_cm", "step_01_cm", "step_10_cm", "step_11_cm", "cmr_26p5hz", "cmr_50hz")


def table(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)


def run(record, path, samples):
    return subprocess.run([sys.executable, "-m", "measure.fdrecords", record, str(path), "--samples", str(samples)],
                          cwd=ROOT, capture_output=True, text=True)


def hd2_rows(issel, fd):
    rows = []
    for sample, (old, new) in enumerate(zip(issel, fd), start=1):
        where = f"fast_low_supply sample {sample}"
        rows += [["hd2_issel", where, old, "dB", "schematic"], ["hd2_fd", where, new, "dB", "schematic"],
                 ["thd_fd", where, new + 3, "dB", "schematic"]]
    return rows


def test_hd2_lists_a_sample_under_the_aim(tmp_path):
    table(tmp_path / "values.csv", hd2_rows([-30.0, -32.0], [-55.0, -45.0]))
    result = run("hd2", tmp_path / "values.csv", 2)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["1", "-30.0", "-55.0", "25.0", "-52.0"]
    assert lines[2].split() == ["2", "-32.0", "-45.0", "13.0", "-42.0"]
    assert "sample 2 (13.0 dB)" in lines[-1]


def test_hd2_missing_sample_fails(tmp_path):
    table(tmp_path / "values.csv", hd2_rows([-30.0], [-55.0]))
    result = run("hd2", tmp_path / "values.csv", 2)
    assert result.returncode != 0
    assert "no value from samples 2" in result.stderr


def test_cm_lists_each_sample_at_each_shift(tmp_path):
    rows = []
    for name in CM_ROWS:
        for shift in (-0.05, 0.05):
            for sample in (1, 2):
                value = 10 * CM_ROWS.index(name) + sample + (0.5 if shift > 0 else 0)
                rows.append([name, f"fast_low_supply cmshift={shift:g} sample {sample}", value, "dB", "schematic"])
    table(tmp_path / "values.csv", rows)
    result = run("cm", tmp_path / "values.csv", 2)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[1:5] == ["gain_00_cm", "-50", "mV", "gain_00_cm"]
    assert [float(word) for word in lines[1].split()[1:3]] == [1.0, 1.5]
    assert [float(word) for word in lines[2].split()[-2:]] == [52.0, 52.5]
    assert "cmr_50hz +50 mV: 51.50 to 52.50" in lines


def test_empty_table_fails(tmp_path):
    (tmp_path / "values.csv").write_text("")
    result = run("cm", tmp_path / "values.csv", 2)
    assert result.returncode != 0
    assert "has no rows" in result.stderr
