import shutil

import numpy as np
import pytest

from measure.raw import write
from signals import sine, uneven_time
from test_post import LOGS, figures, run

SIGNAL_HZ = 26.5
GAIN_01_DB = 6.0
GAIN_11_DB = 18.0
REJECT_GAIN_DB = -30.0
CM_BUMP_V = 0.004


def enables(time, lose_en2_s=None):
    # 01 from 0.2 ms, 00 from 0.3002 s, 11 from 0.3302 s
    en0 = np.where((time >= 0.2e-3) & (time < 0.3002), 1.5, 0.0)
    en0[time >= 0.3302] = 1.5
    en1 = np.where(time >= 0.3302, 1.5, 0.0)
    en2 = np.where(time >= 0.3302, 1.5, 0.0)
    if lose_en2_s is not None:
        en2[time >= lose_en2_s] = 0.0
    return {"v(xdut.en0)": en0, "v(xdut.en1)": en1, "v(xdut.en2)": en2, "v(vdd)": np.full(time.size, 1.5)}


def record(folder, **lose):
    shutil.copy(LOGS / "converged.log", folder / "run.log")
    time = uneven_time(0.45, 1 / 1000 / 40, seed=31)
    inp = 0.45 + 0.02 * sine(SIGNAL_HZ, time) + 0.02 * sine(1000, time)
    gain = np.where(time < 0.3, 10 ** (GAIN_01_DB / 20), np.where(time < 0.33, 1.0, 10 ** (GAIN_11_DB / 20)))
    out = 0.45 + gain * 0.02 * sine(SIGNAL_HZ, time, -0.3) + 10 ** (REJECT_GAIN_DB / 20) * 0.02 * sine(1000, time)
    vcm = np.full(time.size, 0.45)
    cm = vcm + CM_BUMP_V * np.exp(-np.clip(time - 0.3302, 0, None) / 0.005) * (time >= 0.3302)
    write(folder / "tran.raw", "time", time,
          {"v(out)": out, "v(in)": inp, "v(cm)": cm, "v(vcm)": vcm, **enables(time, **lose)})


def test_gains_before_and_after_the_step(tmp_path):
    record(tmp_path)
    found = figures("tranfd", tmp_path)
    assert found["gain_db"] == pytest.approx(GAIN_01_DB, abs=0.05)
    assert found["reject_db"] == pytest.approx(GAIN_01_DB - REJECT_GAIN_DB, abs=0.2)
    assert found["gain_11_db"] == pytest.approx(GAIN_11_DB, abs=0.05)
    assert found["step_01_11_db"] == pytest.approx(GAIN_11_DB - GAIN_01_DB, abs=0.1)
    assert found["cm_step_mv"] == pytest.approx(1e3 * CM_BUMP_V, rel=0.05)


def test_code_11_lost(tmp_path):
    record(tmp_path, lose_en2_s=0.4)
    result = run("tranfd", tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "code 11 did not load or did not hold" in result.stderr


def test_missing_vector(tmp_path):
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    time = uneven_time(0.45, 1 / 1000 / 40, seed=31)
    write(tmp_path / "tran.raw", "time", time, {"v(out)": sine(SIGNAL_HZ, time)})
    result = run("tranfd", tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
