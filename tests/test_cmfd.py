import shutil

import numpy as np
import pytest

from measure.raw import write
from test_post import CODES, LOGS, band_pass, run

LEAK = {26.5: 1e-3, 50.0: 3e-3}


def record(folder, tones=(26.5, 50.0), drive=1.0):
    shutil.copy(LOGS / "converged.log", folder / "run.log")
    frequency = np.logspace(0, 3, 151)
    inp = np.full(frequency.size, 0.5 + 0j)
    for code, (step_db, centre_hz) in CODES.items():
        write(folder / f"ac_{code}.raw", "frequency", frequency,
              {"v(out)": band_pass(frequency, step_db, centre_hz) * inp, "v(in)": inp})
    tone_axis = np.array(tones)
    out = np.array([LEAK.get(tone, 0.0) * drive * 1j for tone in tones])
    write(folder / "cm.raw", "frequency", tone_axis, {"v(out)": out, "cm_in": np.full(len(tones), drive + 0j)})


def results(folder):
    result = run("cmfd", folder)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_rejection_at_each_tone(tmp_path):
    record(tmp_path, drive=0.5)
    found = results(tmp_path)
    for tone, name in ((26.5, "cmr_26p5hz_db"), (50.0, "cmr_50hz_db")):
        wanted = 20 * np.log10(abs(band_pass(tone, *CODES["00"])))
        assert found[name] == pytest.approx(wanted - 20 * np.log10(LEAK[tone]), abs=0.05)
    assert found["cmr_26p5hz_db"] - found["cmr_50hz_db"] > 5
    assert "gain_00_db" in found and "step_11_db" in found


def test_missing_tone_fails(tmp_path):
    record(tmp_path, tones=(26.5, 60.0))
    result = run("cmfd", tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_cm_record_fails(tmp_path):
    record(tmp_path)
    (tmp_path / "cm.raw").unlink()
    result = run("cmfd", tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
