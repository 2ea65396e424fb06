import math

import pytest

from measure.noise_split import split
from measure.raw import MeasureError

DEVICE = "inoise_total.m.xdut.{block}.xgm2.{device}.msky130_fd_pr__pfet_01v8_lvt"


def contributions(parts):
    values = {}
    for (block, device, kind), volts in parts.items():
        base = DEVICE.format(block=block, device=device)
        values[f"{base}.{kind}"] = volts
        total = math.sqrt(values.get(base, 0.0) ** 2 + volts ** 2)
        values[base] = total
    values["inoise_total"] = math.sqrt(sum(v ** 2 for v in parts.values()))
    return values


def test_split_by_block_and_kind():
    parts = {
        ("xbq1", "xp1", "id"): 100e-6,
        ("xbq1", "xm1", "1overf"): 50e-6,
        ("xbq2", "xrpa", "id"): 20e-6,
        ("xgain", "xn1", "id"): 30e-6,
    }
    found = dict(split(contributions(parts)))
    assert found["noise_bq1_uv"] == pytest.approx(math.hypot(100, 50))
    assert found["noise_bq2_uv"] == pytest.approx(20)
    assert found["noise_gain_uv"] == pytest.approx(30)
    assert found["noise_bias_uv"] == 0
    assert found["noise_white_uv"] == pytest.approx(math.hypot(100, 30))
    assert found["noise_flicker_uv"] == pytest.approx(50)
    assert found["noise_pr_uv"] == pytest.approx(20)


def test_missing_total_fails():
    values = contributions({("xbq1", "xp1", "id"): 1e-6})
    del values["inoise_total"]
    with pytest.raises(MeasureError):
        split(values)


def test_parts_that_do_not_add_up_fail():
    values = contributions({("xbq1", "xp1", "id"): 100e-6})
    values["inoise_total"] = 200e-6
    with pytest.raises(MeasureError):
        split(values)
