import numpy as np
import pytest

from measure import longthd, prwalk, reset
from measure.raw import MeasureError, write
from measure.windows import label, tone_window, window_mean
from signals import sine, uneven_time


def test_window_mean_drops_whole_periods():
    time = uneven_time(1.0, 1 / 30 / 80, seed=1)
    signal = 0.45 + 0.2 * sine(30, time) + 0.3 * time
    expected = 0.45 + 0.3 * 0.5
    assert window_mean(time, signal, 0.3, 0.7) == pytest.approx(expected, abs=1e-4)


def test_window_edges_between_steps():
    # a 0.3 V tone on 2 ms steps at 10 Hz, with both window edges 1 ms off the grid
    time = np.arange(0.0, 3.0 + 1e-9, 2e-3)
    signal = 0.45 + 0.3 * np.cos(2 * np.pi * 10 * time)
    assert window_mean(time, signal, 1.001, 2.001) == pytest.approx(0.45, abs=2e-5)


def test_window_outside_the_record_fails():
    time = uneven_time(1.0, 1e-3, seed=2)
    with pytest.raises(MeasureError):
        window_mean(time, np.zeros_like(time), 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(time, np.zeros_like(time), 0.5, 0.5)


def test_tone_window():
    time = uneven_time(0.5, 1 / 30 / 120, seed=3)
    inp = 0.075 * sine(30, time)
    out = 0.4 + 0.15 * sine(30, time, -0.3) + 0.0015 * sine(60, time, 1.0) + 0.0006 * sine(90, time)
    found = tone_window(time, out, inp, 30.0, 0.2, 0.5)
    assert found["mean"] == pytest.approx(0.4, abs=1e-5)
    assert found["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert found["hd2_db"] == pytest.approx(-40.0, abs=0.05)
    assert found["thd_db"] == pytest.approx(20 * np.log10(np.hypot(0.01, 0.004)), abs=0.05)


def test_label():
    assert label(0.3) == "0_3s"
    assert label(30.0) == "30s"


def walk_record(folder, walks_mv, drift_mv=0.0, stop=60.0):
    time = uneven_time(stop, 1 / prwalk.F0 / 50, seed=4)
    amplitudes = (0.1, 0.181, 0.3)
    vectors = {}
    for k, (kind, amplitude) in enumerate(zip(prwalk.KINDS, amplitudes)):
        inp = 0.45 + amplitude * sine(prwalk.F0, time)
        settling = 1e-3 * (walks_mv[k] + drift_mv * (stop - time) / 5)
        vectors[f"v(inp{k + 1})"] = inp
        vectors[f"v(x{kind}.fgp)"] = 0.45 + settling + 0.09 * amplitude * sine(prwalk.F0, time, -0.02)
    write(folder / "prwalk.raw", "time", time, vectors)


@pytest.mark.parametrize("walks", [(-1.5, 0.7, 4.0), (4.0, 0.7, -1.5), (0.2, -6.0, 1.0)])
def test_prwalk_worst_in_any_order(tmp_path, walks):
    walk_record(tmp_path, walks)
    found = dict(prwalk.measure(tmp_path))
    for kind, walk in zip(prwalk.KINDS, walks):
        assert found[f"fg_walk_{kind}_mv"] == pytest.approx(walk, abs=0.02)
    assert found["fg_rectify_mv"] == pytest.approx(max(abs(walk) for walk in walks), abs=0.02)
    assert found["walk_last_5s_mv"] == pytest.approx(0.0, abs=0.02)


def test_prwalk_reports_a_drifting_gate(tmp_path):
    walk_record(tmp_path, (1.0, 1.0, 1.0), drift_mv=3.0)
    found = dict(prwalk.measure(tmp_path))
    assert found["walk_last_5s_mv"] == pytest.approx(3.0, abs=0.02)
    assert found["fg_walk_out_mv"] == pytest.approx(1.3, abs=0.02)


def test_prwalk_short_record_fails(tmp_path):
    walk_record(tmp_path, (1.0, 1.0, 1.0), stop=5.0)
    with pytest.raises(MeasureError, match="too short"):
        prwalk.measure(tmp_path)


def test_prwalk_unsettled_record_fails(tmp_path):
    walk_record(tmp_path, (1.0, 1.0, 1.0), stop=20.0)
    with pytest.raises(MeasureError, match="too short"):
        prwalk.measure(tmp_path)


def test_prwalk_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        prwalk.measure(tmp_path)


def test_prwalk_truncated_record_fails(tmp_path):
    walk_record(tmp_path, (1.0, 1.0, 1.0))
    record = tmp_path / "prwalk.raw"
    record.write_bytes(record.read_bytes()[: record.stat().st_size // 2])
    with pytest.raises(MeasureError):
        prwalk.measure(tmp_path)


def test_prwalk_missing_gate_fails(tmp_path):
    time = uneven_time(60.0, 1 / prwalk.F0 / 50, seed=6)
    vectors = {f"v(inp{k + 1})": 0.45 + 0.1 * sine(prwalk.F0, time) for k in range(3)}
    vectors.update({"v(xin.fgp)": 0.45 + 0 * time, "v(xbp.fgp)": 0.45 + 0 * time})
    write(tmp_path / "prwalk.raw", "time", time, vectors)
    with pytest.raises(MeasureError, match="xout"):
        prwalk.measure(tmp_path)


def reset_record(folder, offset_mv, stop):
    time = uneven_time(stop, 2e-4, seed=5)
    vcm = np.full(time.size, 0.45)
    # OUT dips after the release and returns to its offset with a 20 ms lag
    out = vcm + 1e-3 * offset_mv - 0.08 * np.exp(-np.clip(time - 0.02, 0, None) / 0.02) * (time > 0.02)
    vpr = 0.58 + 0.0 * time
    write(folder / "reset.raw", "time", time, {"v(out)": out, "v(vcm)": vcm, "v(xdut.vpr)": vpr,
                                               "v(xdut.bp1)": vcm, "v(xdut.bp2)": vcm})


@pytest.mark.parametrize("offset_mv", [-12.0, 7.0])
def test_reset_offset(tmp_path, offset_mv):
    reset_record(tmp_path, offset_mv, 0.3)
    found = dict(reset.measure(tmp_path))
    assert found["out_offset_mv"] == pytest.approx(offset_mv, abs=0.1)
    assert found["out_reset_mv"] == pytest.approx(abs(offset_mv), abs=0.1)
    assert found["out_lowest_v"] == pytest.approx(0.45 + 1e-3 * offset_mv - 0.08, abs=2e-3)
    assert "out_30s_mv" not in found


def test_reset_long_record_windows(tmp_path):
    reset_record(tmp_path, 3.0, 30.0)
    found = dict(reset.measure(tmp_path))
    assert found["out_0_2s_mv"] == pytest.approx(3.0 - 80 * np.mean(np.exp(-np.linspace(0.13, 0.18, 2001) / 0.02)), abs=0.05)
    assert found["out_30s_mv"] == pytest.approx(3.0, abs=0.01)


def test_reset_record_too_short(tmp_path):
    reset_record(tmp_path, 3.0, 0.1)
    with pytest.raises(MeasureError):
        reset.measure(tmp_path)


def test_longthd_windows(tmp_path):
    time = uneven_time(30.0, 1 / 30 / 40, seed=6)
    inp = 0.45 + 0.075 * sine(30, time)
    walk = 1e-3 * np.where(time < 15, 2.0, 6.0)
    out = 0.41 + 0.075 * sine(30, time, -0.2) + 0.00075 * sine(60, time)
    gate = 0.45 + walk + 0.007 * sine(30, time)
    lowpass = np.full(time.size, 0.5)
    write(tmp_path / "longthd.raw", "time", time, {"v(out)": out, "v(in)": inp,
                                                    "v(xdut.xbq1.xgm1.fgp)": gate, "v(xdut.xbq1.lp)": lowpass})
    found = dict(longthd.measure(tmp_path))
    assert found["gain_10s_db"] == pytest.approx(0.0, abs=0.01)
    assert found["hd2_30s_db"] == pytest.approx(-40.0, abs=0.1)
    assert found["fg_walk_10s_mv"] == pytest.approx(2.0, abs=0.05)
    assert found["fg_walk_30s_mv"] == pytest.approx(6.0, abs=0.05)
    assert found["out_mean_0_3s_v"] == pytest.approx(0.41, abs=1e-4)
    assert found["lp1_mean_20s_v"] == pytest.approx(0.5, abs=1e-6)
