import subprocess
import sys
from pathlib import Path

import pytest

from measure.wells import floating_well_devices

ROOT = Path(__file__).resolve().parents[1]
LISTING = Path(__file__).parent / "cases" / "listing" / "expanded.txt"


def test_floating_wells_found():
    devices = floating_well_devices(LISTING.read_text().splitlines(), "vdd")
    assert devices == ["m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt",
                       "m.xdut.xrpb.msky130_fd_pr__pfet_01v8_lvt",
                       "m.xdut.xrqa.msky130_fd_pr__pfet_01v8_lvt"]


def test_cascode_on_its_source_is_no_floating_well():
    # xcp's well dp is the drain of the pair unit xp1, whose body is vdd
    devices = floating_well_devices(LISTING.read_text().splitlines(), "vdd")
    assert "m.xdut.xcp.msky130_fd_pr__pfet_01v8_lvt" not in devices


def test_supply_name_decides():
    devices = floating_well_devices(LISTING.read_text().splitlines(), "xdut.mp")
    assert "m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt" not in devices
    assert "m.xdut.xrqa.msky130_fd_pr__pfet_01v8_lvt" in devices


def test_command_line():
    result = subprocess.run([sys.executable, str(ROOT / "measure/wells.py"), str(LISTING), "vdd"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["m.xdut.xrpa.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xdut.xrpb.msky130_fd_pr__pfet_01v8_lvt",
                                     "m.xdut.xrqa.msky130_fd_pr__pfet_01v8_lvt"]


@pytest.mark.parametrize("arguments", [["missing.txt", "vdd"], []])
def test_missing_input_fails(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(ROOT / "measure/wells.py")] + arguments,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
