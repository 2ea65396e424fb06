import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.raw import write
from signals import uneven_time

ROOT = Path(__file__).resolve().parents[1]
LOGS = Path(__file__).parent / "cases" / "logs"


def reset_record(folder, cm_end_v):
    # OUT's pair settles to a common mode of cm_end_v above VCM and a 2 mV
    # differential offset; VPR rises with the supply
    shutil.copy(LOGS / "converged.log", folder / "run.log")
    time = uneven_time(0.3, 1e-4, seed=31)
    vcm = np.full(time.size, 0.45)
    settle = 1 - np.exp(-time / 0.02)
    common = vcm + cm_end_v * settle
    outp = common + 0.001 * settle
    outn = common - 0.001 * settle
    write(folder / "reset.raw", "time", time, {
        "v(out)": vcm + outp - outn, "v(vcm)": vcm, "v(xdut.vpr)": np.full(time.size, 0.6),
        "v(outp)": outp, "v(outn)": outn, "v(xdut.bp1p)": vcm, "v(xdut.bp1n)": vcm})


def figures(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.resetfd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = float(match[2])
    return found


def test_common_mode_and_difference(tmp_path):
    reset_record(tmp_path, -0.012)
    found = figures(tmp_path)
    assert abs(found["out_cm_reset_mv"] - 12.0) < 0.01
    assert abs(found["out_reset_mv"] - 2.0) < 0.01


def test_common_mode_missing(tmp_path):
    reset_record(tmp_path, 0.0)
    raw = tmp_path / "reset.raw"
    time = uneven_time(0.3, 1e-4, seed=31)
    write(raw, "time", time, {"v(out)": np.full(time.size, 0.45), "v(vcm)": np.full(time.size, 0.45),
                              "v(xdut.vpr)": np.full(time.size, 0.6)})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.resetfd"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
