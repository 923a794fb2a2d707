"""Known answers for the measurements of model/params.py and model/bench.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "model"))

import bench  # noqa: E402
import params  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402


@pytest.mark.parametrize("code, expected", [
    (0, (1.2, 1.2, 1.2)), (1, (0, 1.2, 1.2)), (4, (1.2, 1.2, 0)), (6, (1.2, 0, 0)), (7, (0, 0, 0)),
])
def test_code_controls_hold_a_set_bit_low(code, expected):
    controls = params.code_controls(code, 1.2)
    assert (controls["ctl0"], controls["ctl1"], controls["ctl2"]) == expected


def test_inductors_of_the_top_level():
    assert params.inductors() == pytest.approx((7.5e-9, 0.9e-9, 8e-9))
    assert params.inductor_q() == 10.0


def test_inductors_missing_one_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("\n".join(line for line in (REPO / "spice" / "naikor.spice").read_text().splitlines()
                             if not line.startswith("xls")))
    with pytest.raises(params.RunError):
        params.inductors(top)


def test_figures_of_reads_only_named_numbers():
    text = "gain = 3.5\nnote = text\n  x = 1e-3 V\nno equals 2\nbad name! = 4\n"
    assert params.figures_of(text) == {"gain": 3.5, "x": 1e-3}


def test_amplitude_of_the_two_tone_level():
    assert bench.amplitude_of(-30.0) == pytest.approx(0.01)
    assert bench.amplitude_of(-25.0) == pytest.approx(0.01778, rel=1e-3)


def approach(t, start, initial, final, tau):
    return final + (initial - final) * np.exp(-(t - start) / tau)


def synthetic_detector(cleared=0.158, clear_tau=20e-9, settle_tau=70e-9, vdd=1.2):
    _, windows, stop = params.detector_schedule()
    t = np.arange(0.0, stop + 1e-12, 20e-12)
    clear_start, clear_end = params.DETECTOR_CLEAR
    amplitudes = np.zeros_like(t)
    pin = np.full_like(t, vdd)
    clearing = (t >= clear_start) & (t < clear_end)
    pin[clearing] = approach(t[clearing], clear_start, vdd, cleared, clear_tau)
    previous = float(approach(np.array(clear_end), clear_start, vdd, cleared, clear_tau))
    levels = []
    for level, begin, _, end in windows:
        final = 0.39 + 0.5 * level
        levels.append(final)
        inside = (t >= begin) & (t < end + 1e-12)
        amplitudes[inside] = 0.9 * level
        pin[inside] = approach(t[inside], begin, previous, final, settle_tau)
        previous = pin[inside][-1]
    rf_out = 0.6 + amplitudes * np.sin(2 * np.pi * params.F0 * t)
    return t, rf_out, pin, windows, levels


def test_detector_response_of_a_known_detector():
    t, rf_out, pin, windows, levels = synthetic_detector()
    table, cleared, clear_tau, settle_tau = params.detector_response(t, rf_out, pin, windows, 1.2)
    assert [a for a, _ in table] == pytest.approx([0.9 * level for level, _, _, _ in windows], abs=2e-3)
    assert [v for _, v in table] == pytest.approx(levels, abs=2e-3)
    assert cleared == pytest.approx(0.158, abs=1e-3)
    assert clear_tau == pytest.approx(20e-9, abs=0.1e-9)
    assert settle_tau == pytest.approx(70e-9, abs=2e-9)


def test_detector_response_refuses_amplitudes_that_do_not_rise():
    t, rf_out, pin, windows, _ = synthetic_detector()
    swapped = [windows[0], windows[2], windows[1]] + windows[3:]
    with pytest.raises(MeasurementError):
        params.detector_response(t, rf_out, pin, swapped, 1.2)


@pytest.mark.parametrize("initial, final", [(0.1, 0.4), (1.2, 0.158)])
def test_crossing_time_in_both_directions(initial, final):
    t = np.linspace(0, 1e-6, 50001)
    y = np.where(t < 2e-7, initial, approach(t, 2e-7, initial, final, 5e-8))
    assert params.crossing_time(t, y, 2e-7, 1e-6, initial, final) == pytest.approx(5e-8, abs=1e-10)


def test_crossing_time_without_a_crossing_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        params.crossing_time(t, np.full_like(t, 0.1), 0, 1e-6, 0.1, 0.4)


def test_read_parameters_of_the_known_file():
    values = bench.read_parameters(REPO / "tests" / "cases" / "naikor_params_known.txt")
    assert values["gain_4"] == 10.0
    assert values["c3_4"] == -40.0
    assert math.isclose(values["detector_tau"], 5e-8)


def test_whole_deck_swaps_the_source_for_the_tones():
    deck = bench.whole_deck("tran 10p 300n\n", ["vemf emf tone2 dc 0 sin(0 1m 1.895e9)", "vtone2 tone2 0 dc 0"])
    sources = [line for line in deck.splitlines() if line.lower().startswith(("vemf", "vtone2"))]
    assert sources == ["vemf emf tone2 dc 0 sin(0 1m 1.895e9)", "vtone2 tone2 0 dc 0"]
    assert "ac 1" not in deck.split(".control")[0]
    assert deck.rstrip().endswith(".end")


def test_whole_deck_without_its_source_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ac.sp"
    deck.write_text("* no source\n.include spice/naikor.spice\n.control\nac lin 1 1e9 1e9\n.endc\n.end\n")
    monkeypatch.setattr(bench, "AC_BENCH", deck)
    assert "no source" in bench.whole_deck("op\n")
    with pytest.raises(params.RunError):
        bench.whole_deck("op\n", ["vemf emf 0 dc 0"])


def test_set_third_order_meets_the_two_tone_pass():
    rows = {code: {"k": (2.0 + code, 0.1, -1.0 - code)} for code in params.CODES}
    linear, third = 3.0 + 4.0j, -30.0 - 40.0j
    params.set_third_order(rows, [(1.0, 1.0), (linear, third)])
    gain, c2, c3 = rows[params.INTERCEPT_CODE]["k"]
    assert c3 == pytest.approx(-10.0 * gain)
    assert c2 == 0.1
    scale = c3 / (-1.0 - params.INTERCEPT_CODE)
    assert rows[0]["k"][2] == pytest.approx(-1.0 * scale)
    amplitude = math.sqrt(4 / 3 * 1 / 10)
    assert rows[params.INTERCEPT_CODE]["two_tone_iip3_dbm"] == pytest.approx(
        10 * math.log10(amplitude ** 2 / 100 / 1e-3))


def test_set_third_order_keeps_an_expanding_sign():
    rows = {code: {"k": (5.0, 0.0, -2.0)} for code in params.CODES}
    params.set_third_order(rows, [(2.0, 8.0 + 1.0j)])
    assert rows[params.INTERCEPT_CODE]["k"][2] == pytest.approx(5.0 * abs(8.0 + 1.0j) / 2.0)


def test_whole_deck_puts_its_options_after_the_benches():
    deck = bench.whole_deck("op\n", options="klu reltol=1e-5").split(".control")[0]
    options = [line for line in deck.splitlines() if line.lower().startswith(".options")]
    assert options[-1] == ".options klu reltol=1e-5"
    assert len(options) >= 2
