import math

import numpy as np
import pytest

from measure.model import (DUTS, Transconductor, centre_error_pct, check_log, figures, model_card, tanh_fit,
                           transconductor)
from measure.raw import MeasureError
from model.records import card_for, input_range

GOOD = {"gm": 3.3e-9, "alpha": 0.094, "cin": 0.54e-12, "rpr": 21e12, "gout": 7e-12, "cout": 20e-15}


def sweep(isat, nut, offset=0.0, stop=0.15):
    volts = np.arange(0, stop + 1e-9, 0.01)
    return volts, isat * np.tanh((volts - offset) / (2 * nut))


def test_figures_reads_echo_lines_only():
    text = "Doing analysis at TEMP = 27\ngm = 3.27832E-09\n  alpha = 0.0937\nNo. of Data Rows : 1\n"
    assert figures(text) == {"gm": pytest.approx(3.27832e-9), "alpha": pytest.approx(0.0937)}


def test_figures_garbled_value_fails():
    with pytest.raises(MeasureError):
        figures("gm = 3.2e-09x\n")


def test_tanh_fit_known_answer():
    isat, nut = tanh_fit(*sweep(4.2e-9, 0.054))
    assert isat == pytest.approx(4.2e-9, rel=0.01)
    assert nut == pytest.approx(0.054, rel=0.01)


@pytest.mark.parametrize("nut", [0.03, 0.06])
def test_tanh_fit_tells_a_factor_of_two(nut):
    assert tanh_fit(*sweep(4e-9, nut))[1] == pytest.approx(nut, rel=0.02)


def test_tanh_fit_short_or_missing_sweep_fails():
    with pytest.raises(MeasureError):
        tanh_fit(*sweep(4e-9, 0.05, stop=0.05))
    with pytest.raises(MeasureError):
        tanh_fit(np.array([]), np.array([]))


def test_tanh_fit_inverted_current_fails():
    volts, amps = sweep(4e-9, 0.05)
    with pytest.raises(MeasureError):
        tanh_fit(volts, -amps)


def test_transconductor_from_figures():
    part = transconductor(GOOD, sweep(4.2e-9, 0.054))
    assert part.ca == pytest.approx(0.54e-12 / (1 - 0.094))
    assert part.nut == pytest.approx(0.054, rel=0.01)
    assert part.rpr == pytest.approx(21e12)


def test_transconductor_in_parallel_halves_the_pseudo_resistor():
    single = transconductor(GOOD, sweep(4.2e-9, 0.054))
    double = transconductor(GOOD, sweep(4.2e-9, 0.054), parallel=2)
    assert double.rpr == pytest.approx(single.rpr / 2)
    assert double.ca == pytest.approx(single.ca)


@pytest.mark.parametrize("name", sorted(GOOD))
def test_transconductor_missing_figure_fails(name):
    found = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(MeasureError):
        transconductor(found, sweep(4.2e-9, 0.054))


@pytest.mark.parametrize("name, value", [("alpha", 1.2), ("gm", -1e-9), ("cin", 0.0), ("rpr", math.nan)])
def test_transconductor_out_of_range_fails(name, value):
    with pytest.raises(MeasureError):
        transconductor({**GOOD, name: value}, sweep(4.2e-9, 0.054))


def test_model_card_names_every_kind():
    part = Transconductor(gm=3e-9, alpha=0.09, ca=0.6e-12, rpr=2e13, gout=7e-12, cout=2e-14, nut=0.05)
    card = model_card({kind: part for kind in DUTS}, {"c1": 3.1e-12, "c2": 80e-12})
    assert card.startswith(".model filter issel code=0 c1=3.1e-12 c2=8e-11")
    for suffix in ("", "_load", "_sw"):
        assert f" gm{suffix}=3e-09" in card
        assert f" nut{suffix}=0.05" in card


def test_model_card_without_capacitor_fails():
    part = Transconductor(gm=3e-9, alpha=0.09, ca=0.6e-12, rpr=2e13, gout=7e-12, cout=2e-14, nut=0.05)
    with pytest.raises(MeasureError):
        model_card({kind: part for kind in DUTS}, {"c1": 3.1e-12})


def test_centre_error_both_orders():
    assert centre_error_pct(26.2, 26.4) == pytest.approx(100 * 0.2 / 26.4)
    assert centre_error_pct(26.6, 26.4) == pytest.approx(100 * 0.2 / 26.4)
    assert centre_error_pct(52.8, 26.4) == pytest.approx(100.0)


def test_centre_error_of_no_frequency_fails():
    with pytest.raises(MeasureError):
        centre_error_pct(26.2, 0.0)


def test_input_range_interpolates_the_crossing():
    # -40 dB at 50 mV, -36 dB at 100 mV: -38 dB halfway in log amplitude
    assert input_range([20, 50, 100], [-50.0, -40.0, -36.0]) == pytest.approx(math.sqrt(50 * 100))


def test_input_range_beyond_or_below_the_sweep():
    assert input_range([20, 50, 100], [-60.0, -50.0, -45.0]) is None
    assert input_range([20, 50, 100], [-30.0, -20.0, -10.0]) == 0.0


def test_card_for_sets_the_code(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model filter issel code=0 c1=3e-12\n")
    assert "code=3 " in card_for(card, 3)
    card.write_text(".model filter issel c1=3e-12\n")
    with pytest.raises(MeasureError):
        card_for(card, 3)


def test_check_log_passes_a_clean_log():
    check_log("cells.sp", "Doing analysis at TEMP = 27.000000\ngm = 3.2E-09\nNote: Simulation executed\n")


@pytest.mark.parametrize("line", [
    'Error: RHS "max(abs(v(out)), 1, 2)" invalid',
    "ERROR: operating point off VCM",
    "  error: no such vector vout#branch",
    "Note: Transient op started",
])
def test_check_log_fails_on_errors_and_fallback(line):
    with pytest.raises(MeasureError):
        check_log("filter.sp", f"Doing analysis\n{line}\nNo. of Data Rows : 1\n")
