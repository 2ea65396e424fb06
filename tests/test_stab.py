import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.raw import MeasureError, write
from measure.stab import LOOPS, loop_gain, measure, open_deck, phase_margin

ROOT = Path(__file__).resolve().parents[1]


def two_pole(frequency, unity_hz, pole_hz):
    s = 2j * np.pi * frequency
    return (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def runs(loop, frequency, forward_impedance):
    # a loop of gain L from b to a, with the forward side b loaded by an impedance
    # and the return side a driven through 10 kohm
    source = 1e4
    load = forward_impedance
    # voltage injection: v(a) - v(b) = 1
    b1 = -load / (source + load * (1 + loop))
    a1 = b1 + 1
    i1 = b1 / load
    # current injection of 1 A into b: currents split between load and source path
    # with the return voltage -L v(b) behind the source resistance
    b2 = 1 / (1 / load + (1 + loop) / source)
    i2 = -(b2 * (1 + loop)) / source
    a2 = b2
    return (frequency, (a1, b1, i1)), (frequency, (a2, b2, i2))


def test_single_pole_margin():
    frequency = np.logspace(-1, 4, 501)
    loop = two_pole(frequency, 40.0, 100.0)
    crossing, margin = phase_margin(frequency, loop)
    expected = 90 - np.degrees(np.arctan(crossing / 100.0))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 60 < margin < 75


def test_double_injection_recovers_loop():
    frequency = np.logspace(-1, 4, 301)
    loop = two_pole(frequency, 40.0, 100.0)
    load = 3e4 / (1 + 2j * np.pi * frequency * 3e4 * 1e-9)
    voltage_run, current_run = runs(loop, frequency, load)
    expected = loop * load / (load + 1e4)
    assert np.allclose(loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_low_margin_is_low():
    frequency = np.logspace(-1, 4, 501)
    loop = two_pole(frequency, 100.0, 20.0)
    _, margin = phase_margin(frequency, loop)
    assert margin < 30


def test_no_crossing_fails():
    frequency = np.logspace(-1, 4, 101)
    with pytest.raises(MeasureError):
        phase_margin(frequency, 0.5 * np.ones_like(frequency, dtype=complex))


def write_loop(folder, name, loop, frequency):
    load = 3e4 / (1 + 2j * np.pi * frequency * 3e4 * 1e-9)
    for suffix, (axis, (a, b, i)) in zip("vi", runs(loop, frequency, load)):
        write(folder / f"stab_{name}_{suffix}.raw", "frequency", axis, {"v(va)": a, "v(vb)": b, "i(ivi)": i})


@pytest.mark.parametrize("worst", ["gm2", "vpr2"])
def test_worst_of_seven(tmp_path, worst):
    frequency = np.logspace(-2, 5, 141)
    for name in LOOPS["stab"]:
        pole_hz = 30.0 if name == worst else 1e4
        write_loop(tmp_path, name, two_pole(frequency, 40.0, pole_hz), frequency)
    figures = dict(measure(tmp_path))
    assert len(figures) == 1 + 2 * 7
    assert figures["pm_deg"] == pytest.approx(figures[f"pm_{worst}_deg"])
    expected = 90 - np.degrees(np.arctan(figures[f"fu_{worst}_hz"] / 30.0))
    assert figures["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["pm_deg"] < 60
    others = [figures[f"pm_{name}_deg"] for name in LOOPS["stab"] if name != worst]
    assert min(others) > 85


def test_missing_bias_loop_fails(tmp_path):
    frequency = np.logspace(-2, 5, 141)
    for name in LOOPS["stab"][:-1]:
        write_loop(tmp_path, name, two_pole(frequency, 40.0, 1e4), frequency)
    with pytest.raises(MeasureError, match="stab_vpr2_v.raw"):
        measure(tmp_path)


BIAS = """.subckt issel_bias VDD VSS IREF VCM T0 VPR VPR2
XPR RD RG VRS VRS sky130_fd_pr__pfet_01v8_lvt L=4 W=360
XPF VSS RD RG RG sky130_fd_pr__pfet_01v8 L=1 W=20
XNO RD NM VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1
XPR2 RD2 RG2 VRS2 VRS2 sky130_fd_pr__pfet_01v8_lvt L=4 W=360
XPF2 VSS RD2 RG2 RG2 sky130_fd_pr__pfet_01v8 L=1 W=20
XNO2 RD2 NM VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1
.ends
"""
OTA = """.subckt issel_ota VDD VSS OUT
XPF VSS RD OUT OUT sky130_fd_pr__pfet_01v8 L=1 W=20
.ends
"""
DECK = """* run at tt
.include {models}
.include cells.spice
XBIAS vdd 0 iref vcm t0 vpr vpr2 issel_bias
VI6 xbias.rd xbias.rdf dc 0 ac 0
.control
listing e > expanded.txt
.endc
.control
shell PYTHONPATH=/project python3 -m measure.stab open run.sp stab_open.sp
source stab_open.sp
echo "ERROR: the copy did not run"
quit 1
.endc
.control
op
quit
.endc
.end
"""


def deck_folder(tmp_path, cells=OTA + BIAS, deck=DECK):
    (tmp_path / "models.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck.format(models=tmp_path / "models.spice"))
    return tmp_path / "run.sp", tmp_path / "stab_open.sp"


def test_open_deck_moves_follower_gates(tmp_path):
    deck, opened = deck_folder(tmp_path)
    open_deck(deck, opened)
    text = opened.read_text()
    assert "measure.stab open" not in text
    assert "listing e > expanded.txt" in text and "\nop\n" in text
    assert "XBIAS vdd 0 iref vcm t0 vpr vpr2 issel_bias" in text

    include = [line for line in text.splitlines() if "cells" in line]
    assert len(include) == 1
    cells = open(include[0].split()[1]).read()
    assert "XPF VSS RDF RG RG sky130_fd_pr__pfet_01v8 L=1 W=20" in cells
    assert "XPF2 VSS RDF2 RG2 RG2 sky130_fd_pr__pfet_01v8 L=1 W=20" in cells
    # another cell's device of the same name keeps its gate
    assert "XPF VSS RD OUT OUT" in cells
    assert cells.count("RDF") == 2
    assert (tmp_path / "cells.spice").read_text() == OTA + BIAS


def test_open_deck_cell_in_deck(tmp_path):
    deck, opened = deck_folder(tmp_path, cells=OTA, deck=DECK.replace(".include cells.spice\n", BIAS))
    open_deck(deck, opened)
    text = opened.read_text()
    assert "XPF VSS RDF RG RG" in text and "XPF2 VSS RDF2 RG2 RG2" in text


@pytest.mark.parametrize("cells, deck, message", [
    (OTA, DECK, "0 definitions"),
    (OTA + BIAS + BIAS.replace("issel_bias", "ISSEL_BIAS"), DECK, "2 definitions"),
    (OTA + BIAS.replace("XPF VSS RD RG", "XPF VSS RG RG"), DECK, "gate off RD"),
    (OTA + BIAS.replace("XPF2 VSS RD2", "XPF2 VSS RDF2"), DECK, "already has"),
    (OTA + BIAS.replace("XPF2 ", "XPG2 "), DECK, "moved"),
    (OTA + BIAS.replace(".ends\n", ""), DECK, "no .ends"),
    (OTA + BIAS.replace("VPR VPR2\n", "VPR VPR2 RD2\n"), DECK, "is a port"),
    (OTA + BIAS, DECK.replace("measure.stab open", "measure.stab"), "not one"),
    (OTA + BIAS, DECK.replace(".include cells.spice", ".include gone.spice"), "not found"),
])
def test_open_deck_fails(tmp_path, cells, deck, message):
    deck, opened = deck_folder(tmp_path, cells=cells, deck=deck)
    opened.write_text("* a copy from an earlier run\n")
    with pytest.raises(MeasureError, match=message):
        open_deck(deck, opened)
    assert not opened.exists()


def test_open_command(tmp_path):
    deck, opened = deck_folder(tmp_path)
    command = [sys.executable, "-m", "measure.stab", "open", str(deck), str(opened)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "XPF VSS RDF RG RG" in (tmp_path / "stab_open.cells.spice").read_text()

    (tmp_path / "cells.spice").write_text(OTA)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "0 definitions" in result.stderr
    assert not opened.exists()
