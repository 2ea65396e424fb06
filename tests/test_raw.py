import re
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from measure.raw import MeasureError, read, write

# rc_*.raw are ngspice output of rc.sp, and make_cases.sh rebuilds them
# together with empty.raw, truncated.raw and garbage.raw
CASES = Path(__file__).parent / "cases" / "raw"
RESISTANCE = 1e3
CAPACITANCE = 1e-6
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@pytest.mark.parametrize("suffix", ["", "_ascii"])
def test_ngspice_ac(suffix):
    frequency, (out, inp) = read(CASES / f"rc_ac{suffix}.raw", ["v(out)", "V(IN)"])

    assert frequency.dtype == np.float64
    assert out.dtype == np.complex128 and inp.dtype == np.complex128
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e3)
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    np.testing.assert_allclose(out / inp, expected, rtol=1e-6)


@pytest.mark.parametrize("suffix", ["", "_ascii"])
def test_ngspice_tran(suffix):
    time, (out, inp) = read(CASES / f"rc_tran{suffix}.raw", ["v(out)", "v(in)"])

    assert time.dtype == np.float64 and out.dtype == np.float64
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(0.1)
    assert np.ptp(np.diff(time)) > 0
    np.testing.assert_allclose(inp, 0.1 * np.sin(2 * np.pi * 30 * time), atol=1e-9)


@pytest.mark.parametrize("suffix", ["", "_ascii"])
def test_ngspice_noise(suffix):
    frequency, (density,) = read(CASES / f"rc_noise{suffix}.raw", ["inoise_spectrum"])

    assert frequency.dtype == np.float64 and density.dtype == np.float64
    thermal = np.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE)
    np.testing.assert_allclose(density, thermal, rtol=1e-4)


@pytest.mark.parametrize("case, axis_name, names", [
    ("rc_ac", "frequency", ["v(out)", "v(in)"]),
    ("rc_tran", "time", ["v(out)", "v(in)"]),
    ("rc_noise", "frequency", ["inoise_spectrum"]),
])
def test_written_file_reads_like_ngspice(tmp_path, case, axis_name, names):
    source = CASES / f"{case}.raw"
    axis, vectors = read(source, names)

    copy = tmp_path / f"{case}.raw"
    write(copy, axis_name, axis, dict(zip(names, vectors)))
    copy_axis, copy_vectors = read(copy, names)

    original = RawRead(source, verbose=False)
    written = RawRead(copy, verbose=False)
    assert written.get_trace_names() == original.get_trace_names()
    assert written.get_plot_name() == original.get_plot_name()
    assert copy_axis.dtype == axis.dtype
    np.testing.assert_array_equal(copy_axis, axis)
    for vector, copy_vector in zip(vectors, copy_vectors):
        assert copy_vector.dtype == vector.dtype
        np.testing.assert_array_equal(copy_vector, vector)


@pytest.mark.parametrize("case", ["missing.raw", "empty.raw", "truncated.raw", "garbage.raw"])
def test_bad_case_file_is_named(case):
    assert (CASES / case).exists() == (case != "missing.raw")
    with pytest.raises(MeasureError, match=re.escape(case)):
        read(CASES / case, ["v(out)"])


@pytest.mark.parametrize("source, keep", [
    ("rc_tran.raw", 200),
    ("rc_tran_ascii.raw", 8000),
    ("rc_ac.raw", 1000),
])
def test_cut_file_is_named(tmp_path, source, keep):
    cut = tmp_path / f"cut_{source}"
    cut.write_bytes((CASES / source).read_bytes()[:keep])
    with pytest.raises(MeasureError, match=re.escape(cut.name)):
        read(cut, ["v(out)", "v(in)"])


def test_missing_vector_is_named():
    with pytest.raises(MeasureError, match=r"rc_ac\.raw.*v\(mid\)"):
        read(CASES / "rc_ac.raw", ["v(out)", "v(mid)"])


def test_nan_vector(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    out = np.sin(time)
    out[4] = np.nan
    write(tmp_path / "nan.raw", "time", time, {"v(out)": out})
    with pytest.raises(MeasureError, match=r"nan\.raw.*v\(out\).*NaN"):
        read(tmp_path / "nan.raw", ["v(out)"])


def test_vector_without_points(tmp_path):
    write(tmp_path / "none.raw", "time", [], {"v(out)": np.array([], dtype=float)})
    with pytest.raises(MeasureError, match=r"none\.raw"):
        read(tmp_path / "none.raw", ["v(out)"])
