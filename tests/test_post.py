import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.raw import write
from signals import sine, uneven_time

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "raw"
LOGS = Path(__file__).parent / "cases" / "logs"

CENTRE_HZ = 26.5
Q = 1.2
FLAT_DB = 12.0
CODES = {"00": (0.0, CENTRE_HZ), "01": (1.5, CENTRE_HZ), "10": (-2.0, 24.0), "11": (3.0, CENTRE_HZ)}
SIGNAL_HZ = 26.5
TRAN_GAIN_DB = 20.0
TRAN_REJECT_GAIN_DB = -35.0
TAU = 0.1

FIGURES = {
    "ac": {"fc_hz", "flow_hz", "fhigh_hz", "peak_00_db", "gain_00_db", "step_01_db", "step_10_db", "step_11_db",
           "op_fallbacks"},
    "thd": {"thd_db", "hd2_db", "fund_mv"},
    "tran": {"gain_db", "reject_db"},
    "tranfd": {"gain_db", "reject_db", "gain_11_db", "step_01_11_db", "cm_step_mv"},
    "startup": {"settle_ms", "final_gain_db"},
    "noise": {"noise_uv"},
    "headroom": {f"{kind}_{code}_{unit}" for code in ("01", "10", "11")
                 for kind, unit in (("thd", "db"), ("fund", "mv"), ("out_min", "v"), ("out_max", "v"))},
}
FILES = {
    "ac": [f"ac_{code}.raw" for code in CODES],
    "thd": ["thd.raw"],
    "tran": ["tran.raw"],
    "tranfd": ["tran.raw"],
    "startup": ["startup.raw"],
    "noise": ["noise.raw"],
    "headroom": [f"headroom_{code}.raw" for code in ("01", "10", "11")],
}
# fundamental and second harmonic of each code's output, unequal so that a
# swapped file shows
HEADROOM = {"01": (0.2, 0.002), "10": (0.3, 0.009), "11": (0.15, 0.0003)}


def band_pass(frequency, step_db, centre_hz):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * centre_hz
    return 10 ** ((FLAT_DB + step_db) / 20) * ((s * w0 / Q) / (s ** 2 + s * w0 / Q + w0 ** 2)) ** 2


def tran_enables(time, en0_falls_s=None, en1=0.0):
    # code 01 loads at 0.19 ms, the fourth clock edge
    en0 = np.where(time >= 0.19e-3, 1.5, 0.0)
    if en0_falls_s is not None:
        en0[time >= en0_falls_s] = 0.0
    vdd = np.full(time.size, 1.5)
    return {"v(xdut.en0)": en0, "v(xdut.en1)": np.full(time.size, en1), "v(xdut.en2)": np.zeros(time.size),
            "v(vdd)": vdd}


def startup_enables(time, loads_s=0.0502, en0_falls_s=None, en1=0.0):
    # the burst after the 50 ms reset loads code 01 on its fourth edge
    en0 = np.zeros(time.size) if loads_s is None else np.where(time >= loads_s, 1.5, 0.0)
    if en0_falls_s is not None:
        en0[time >= en0_falls_s] = 0.0
    return {"v(xdut.en0)": en0, "v(xdut.en1)": np.full(time.size, en1), "v(xdut.en2)": np.zeros(time.size),
            "v(vdd)": np.full(time.size, 1.5)}


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    shutil.copy(LOGS / "converged.log", folder / "run.log")

    frequency = np.logspace(0, 3, 151)
    inp = np.full(frequency.size, 0.25 + 0j)
    for code, (step_db, centre_hz) in CODES.items():
        out = band_pass(frequency, step_db, centre_hz) * inp
        write(folder / f"ac_{code}.raw", "frequency", frequency, {"v(out)": out, "v(in)": inp})

    time = uneven_time(0.2, 1 / 30 / 150, seed=21)
    out = 0.5 * sine(30, time) + 0.005 * sine(60, time, 1.0) + 0.0025 * sine(90, time, 2.0)
    write(folder / "thd.raw", "time", time, {"v(out)": out})

    time = uneven_time(0.3, 1 / 1000 / 40, seed=22)
    inp = 0.1 * sine(SIGNAL_HZ, time) + 0.05 * sine(1000, time)
    out = (10 ** (TRAN_GAIN_DB / 20) * 0.1 * sine(SIGNAL_HZ, time, -0.4)
           + 10 ** (TRAN_REJECT_GAIN_DB / 20) * 0.05 * sine(1000, time, 2.0))
    write(folder / "tran.raw", "time", time, {"v(out)": out, "v(in)": inp, **tran_enables(time)})

    time = uneven_time(1.5, 1 / SIGNAL_HZ / 100, seed=23)
    inp = 0.2 * sine(SIGNAL_HZ, time)
    out = 10 * (1 - np.exp(-time / TAU)) * 0.2 * sine(SIGNAL_HZ, time, -0.6)
    write(folder / "startup.raw", "time", time, {"v(out)": out, "v(in)": inp, **startup_enables(time)})

    time = uneven_time(0.35, 1 / 30 / 150, seed=24)
    for code, (fundamental, second) in HEADROOM.items():
        out = 0.45 + fundamental * sine(30, time) + second * sine(60, time, 0.5)
        write(folder / f"headroom_{code}.raw", "time", time, {"v(out)": out})

    frequency = np.logspace(0, 3, 31)
    write(folder / "noise.raw", "frequency", frequency, {"inoise_spectrum": np.full(frequency.size, 10e-9)})
    return folder


def run(script, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"measure.{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(script, folder):
    result = run(script, folder)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found[match[1]] = float(match[2])
    assert set(found) == FIGURES[script]
    return found


def test_ac(signoff):
    found = figures("ac", signoff)

    def gain(code, at_hz):
        return 20 * np.log10(abs(band_pass(at_hz, *CODES[code])))

    assert found["fc_hz"] == pytest.approx(CENTRE_HZ, rel=0.01)
    assert found["flow_hz"] < found["fc_hz"] < found["fhigh_hz"]
    assert found["gain_00_db"] == pytest.approx(FLAT_DB, abs=0.1)
    assert found["peak_00_db"] == pytest.approx(FLAT_DB, abs=0.1)
    assert found["step_01_db"] == pytest.approx(1.5, abs=0.02)
    assert found["step_10_db"] == pytest.approx(gain("10", CENTRE_HZ) - gain("00", CENTRE_HZ), abs=0.05)
    assert found["step_11_db"] == pytest.approx(3.0, abs=0.02)


def test_thd(signoff):
    found = figures("thd", signoff)
    assert found["thd_db"] == pytest.approx(20 * np.log10(np.hypot(0.005, 0.0025) / 0.5), abs=0.5)
    assert found["hd2_db"] == pytest.approx(20 * np.log10(0.005 / 0.5), abs=0.1)
    assert found["fund_mv"] == pytest.approx(500.0, rel=0.005)


def test_headroom(signoff):
    found = figures("headroom", signoff)
    for code, (fundamental, second) in HEADROOM.items():
        assert found[f"thd_{code}_db"] == pytest.approx(20 * np.log10(second / fundamental), abs=0.3)
        assert found[f"fund_{code}_mv"] == pytest.approx(1e3 * fundamental, rel=0.01)
        # the second harmonic's phase moves the extremes off 0.45 +- the fundamental
        assert 0.45 - fundamental - second <= found[f"out_min_{code}_v"] < 0.45 - fundamental + second
        assert 0.45 + fundamental - second < found[f"out_max_{code}_v"] <= 0.45 + fundamental + second


def test_tran(signoff):
    found = figures("tran", signoff)
    assert found["gain_db"] == pytest.approx(TRAN_GAIN_DB, abs=0.05)
    assert found["reject_db"] == pytest.approx(TRAN_GAIN_DB - TRAN_REJECT_GAIN_DB, abs=0.1)


@pytest.mark.parametrize("enables", [
    {"en0_falls_s": 0.0},
    {"en0_falls_s": 0.2},
    {"en0_falls_s": 0.2999},
    {"en1": 1.5},
    {"en1": 0.5},
])
def test_tran_code_lost(tmp_path, enables):
    # the record of test_tran, with code 01 never loaded, lost part way or
    # another enable high
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    time = uneven_time(0.3, 1 / 1000 / 40, seed=22)
    inp = 0.1 * sine(SIGNAL_HZ, time) + 0.05 * sine(1000, time)
    out = 10 ** (TRAN_GAIN_DB / 20) * 0.1 * sine(SIGNAL_HZ, time, -0.4)
    write(tmp_path / "tran.raw", "time", time, {"v(out)": out, "v(in)": inp, **tran_enables(time, **enables)})
    result = run("tran", tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "code 01 did not load or did not hold" in result.stderr


def test_tran_code_at_low_supply(tmp_path):
    # levels are read against VDD, so EN0 at 1.35 V is high at 1.35 V
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    time = uneven_time(0.3, 1 / 1000 / 40, seed=22)
    inp = 0.1 * sine(SIGNAL_HZ, time) + 0.05 * sine(1000, time)
    out = 10 ** (TRAN_GAIN_DB / 20) * 0.1 * sine(SIGNAL_HZ, time, -0.4)
    enables = tran_enables(time)
    enables["v(xdut.en0)"] *= 1.35 / 1.5
    enables["v(vdd)"] *= 1.35 / 1.5
    write(tmp_path / "tran.raw", "time", time, {"v(out)": out, "v(in)": inp, **enables})
    assert figures("tran", tmp_path)["gain_db"] == pytest.approx(TRAN_GAIN_DB, abs=0.05)


def test_tran_enable_missing(tmp_path, signoff):
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    time = uneven_time(0.3, 1 / 1000 / 40, seed=22)
    inp = 0.1 * sine(SIGNAL_HZ, time)
    write(tmp_path / "tran.raw", "time", time, {"v(out)": inp, "v(in)": inp})
    result = run("tran", tmp_path)
    assert result.returncode != 0
    assert "v(xdut.en0)" in result.stderr


def test_startup(signoff):
    found = figures("startup", signoff)
    expected = TAU * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert found["settle_ms"] == pytest.approx(expected * 1e3, abs=1e3 / SIGNAL_HZ)
    assert found["final_gain_db"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("enables", [
    {"loads_s": None},
    {"en0_falls_s": 0.9},
    {"en1": 1.5},
    {"stop_s": 0.05},
], ids=["never_loads", "en0_drops", "en1_high", "ends_before_load"])
def test_startup_without_code(tmp_path, enables):
    # the signoff fixture's record, with code 01 never loaded, lost or cut short
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    time = uneven_time(enables.pop("stop_s", 1.5), 1 / SIGNAL_HZ / 100, seed=23)
    inp = 0.2 * sine(SIGNAL_HZ, time)
    out = 10 * (1 - np.exp(-time / TAU)) * 0.2 * sine(SIGNAL_HZ, time, -0.6)
    write(tmp_path / "startup.raw", "time", time,
          {"v(out)": out, "v(in)": inp, **startup_enables(time, **enables)})
    result = run("startup", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "code has loaded" in result.stderr or "code 01 did not load" in result.stderr


def test_noise(signoff):
    found = figures("noise", signoff)
    assert found["noise_uv"] == pytest.approx(10e-3 * np.sqrt(60), rel=0.005)


@pytest.mark.parametrize("script", FIGURES)
def test_missing_file(tmp_path, script):
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert FILES[script][0] in result.stderr


@pytest.mark.parametrize("script", FIGURES)
def test_one_file_garbled(tmp_path, signoff, script):
    shutil.copy(LOGS / "converged.log", tmp_path / "run.log")
    for name in FILES[script]:
        shutil.copy(signoff / name, tmp_path / name)
    broken = FILES[script][-1]
    shutil.copy(CASES / "truncated.raw", tmp_path / broken)

    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert broken in result.stderr


@pytest.mark.parametrize("script", FIGURES)
def test_signoff_dir_unset(script):
    result = run(script, None)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "SIGNOFF_DIR" in result.stderr


# the ac bench counts its fallbacks instead (test_ac_fallbacks_counted)
@pytest.mark.parametrize("script, log, expected", [
    (script, log, expected)
    for script in FIGURES
    for log, expected in (("fallback.log", "operating point"), ("aborted.log", "aborted"), (None, "run.log"))
    if not (script == "ac" and log == "fallback.log")
])
def test_log_fallback_or_missing(tmp_path, signoff, script, log, expected):
    for name in FILES[script]:
        shutil.copy(signoff / name, tmp_path / name)
    if log:
        shutil.copy(LOGS / log, tmp_path / "run.log")

    result = run(script, tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert expected in result.stderr


@pytest.mark.parametrize("repeat", [1, 3])
def test_ac_fallbacks_counted(tmp_path, signoff, repeat):
    for name in FILES["ac"]:
        shutil.copy(signoff / name, tmp_path / name)
    text = (LOGS / "fallback.log").read_text()
    (tmp_path / "run.log").write_text(text * repeat)

    found = figures("ac", tmp_path)
    assert found["op_fallbacks"] == repeat
    assert found["fc_hz"] == pytest.approx(figures("ac", signoff)["fc_hz"])


def test_ac_no_fallback(signoff):
    assert figures("ac", signoff)["op_fallbacks"] == 0
