"""Known answers for the strong-input measurement of benches/strong.sp."""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import strong_input  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402

CELLS = """\
.subckt amp vdd vss in out
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 out bias mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 out bias mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 vdd out vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends
.subckt naikor vdd vss rf_in rf_out
xa vdd vss rf_in d amp
XMP rf_out d vdd
+ vdd sg13_lv_pmos w=2u l=0.13u
.ends naikor
"""
BENCH = "vdd vdd 0 {vdd}\nxdut vdd 0 rf_in rf_out naikor\n"


def netlists(tmp_path, core=None):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    bench = tmp_path / "bench.spice"
    bench.write_text(BENCH)
    paths = [cells]
    if core is not None:
        extracted = tmp_path / "core.spice"
        extracted.write_text(core)
        return paths, bench, extracted
    return paths, bench, None


def test_devices_take_the_nodes_of_the_top_level(tmp_path):
    paths, bench, _ = netlists(tmp_path)
    devices = strong_input.chip_devices(paths, bench)
    assert devices == [("xdut.xa.xm1", "xdut.xa.mid", "rf_in", "0"),
                       ("xdut.xa.xm2", "xdut.d", "xdut.xa.bias", "xdut.xa.mid"),
                       ("xdut.xa.xm3", "xdut.d", "xdut.xa.bias", "xdut.xa.mid"),
                       ("xdut.xmp", "rf_out", "xdut.d", "vdd")]
    entries = strong_input.groups(devices)
    assert len(entries) == 3
    assert entries[1]["devices"] == ["xdut.xa.xm2", "xdut.xa.xm3"]


def test_extracted_core_may_swap_drain_and_source_but_not_add_nodes(tmp_path):
    swapped = ".subckt amp vdd vss in out\nX0 vss in mid vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    paths, bench, core = netlists(tmp_path, swapped)
    strong_input.chip_devices(paths, bench, core)
    stray = ".subckt amp vdd vss in out\nX0 out in mid vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    core.write_text(stray)
    with pytest.raises(MeasurementError):
        strong_input.chip_devices(paths, bench, core)


def test_differences_leave_out_ground_and_a_shorted_pair():
    assert strong_input.difference("a", "b") == "v(a) - v(b)"
    assert strong_input.difference("a", "0") == "v(a)"
    assert strong_input.difference("0", "b") == "-v(b)"
    assert strong_input.difference("a", "a") is None


def test_include_measures_each_pair_in_three_windows():
    entries = [{"devices": ["xdut.xmf"], "drain": "vdd", "gate": "xdut.gate", "source": "rf_out"},
               {"devices": ["xdut.xmdiode"], "drain": "xdut.bias", "gate": "xdut.bias", "source": "0"}]
    text = strong_input.include_text(entries)
    assert "let u0_gs = v(xdut.gate) - v(rf_out)" in text
    assert "u1_dg" not in text
    assert len(re.findall(r"^meas tran u0_", text, re.MULTILINE)) == 18
    assert len(re.findall(r"^meas tran u1_", text, re.MULTILINE)) == 12
    saved = text.splitlines()[1].split()[1:]
    assert saved == ["v(rf_out)", "v(vdd)", "v(xdut.bias)", "v(xdut.gate)"]


def test_deck_keeps_the_timing_of_the_script():
    deck = (ROOT / "benches" / "strong.sp").read_text()
    values = dict(re.findall(r"(\w+)=([0-9.]+n?)\b", deck.split(".param hold=")[0]))
    assert int(values["hold_periods"]) == strong_input.HOLD_PERIODS
    assert int(values["gain_periods"]) == strong_input.GAIN_PERIODS
    assert float(values["recovery"].rstrip("n")) * 1e-9 == pytest.approx(strong_input.RECOVERY)


def test_log_values_read_meas_and_echo_lines():
    log = ("u0_ds_max_all       =  1.234500e+00 at=  3.200000e-08\n"
           "u0_ds_min_all       =  -2.000000e-01 at=  1.1e-08\n"
           "xdut.xdac.mirror_mid                  0.235464\n"
           "points = 29905\nlast = 2.44211E-07\n")
    values = strong_input.log_values(log)
    assert values == {"u0_ds_max_all": 1.2345, "u0_ds_min_all": -0.2, "points": 29905, "last": 2.44211e-07}
    assert strong_input.finished(values)
    assert not strong_input.finished(dict(values, last=1.0e-7))
    assert not strong_input.finished({"u0_ds_max_all": 1.2345})


def measured(entries, peaks):
    """Log values giving each pair the (all, early, late) magnitudes asked for, the minimum negative."""
    values = {"points": 1000, "last": strong_input.STOP}
    for index, pairs in enumerate(peaks):
        for pair, (whole, early, late) in pairs.items():
            for window, value in zip(strong_input.WINDOWS, (whole, early, late)):
                values[f"u{index}_{pair}_max_{window}"] = value / 2
                values[f"u{index}_{pair}_min_{window}"] = -value
    return values


def test_worst_peak_names_its_device_and_the_late_rise():
    entries = [{"devices": ["xdut.xcore.xm2_1"], "drain": "xdut.d2", "gate": "xdut.xcore.g2", "source": "xdut.xcore.d1_1"},
               {"devices": ["xdut.xdetect.xmd"], "drain": "vdd", "gate": "xdut.xdetect.detector_gate",
                "source": "xdut.xdetect.hold"}]
    values = measured(entries, [{"ds": (1.8, 1.79, 1.795), "gs": (0.6, 0.6, 0.6), "dg": (1.4, 1.4, 1.4)},
                                {"ds": (1.2, 1.1, 1.1), "gs": (0.5, 0.48, 0.5), "dg": (1.7, 1.6, 1.62)}])
    worst, rise = strong_input.worst(strong_input.peaks(values, entries))
    assert worst["ds"] == (pytest.approx(1.8), "xdut.xcore.xm2_1")
    assert worst["dg"] == (pytest.approx(1.7), "xdut.xdetect.xmd")
    assert rise == (pytest.approx(0.02), "xdut.xdetect.xmd")
    del values["u1_dg_min_late"]
    with pytest.raises(MeasurementError):
        strong_input.peaks(values, entries)


def test_rating_stops_at_the_first_level_over_or_without_a_figure():
    rows = [(-20.0, 1.3205), (-15.0, 1.465), (-30.0, 1.3201), (0.0, 2.004), (-5.0, 1.845)]
    assert strong_input.rated(rows, strong_input.SUPPLY_RATING) == -20.0
    assert strong_input.rated(rows, strong_input.BREAKDOWN) == -5.0
    assert strong_input.rated(rows + [(-2.5, None)], strong_input.BREAKDOWN) == -5.0
    assert strong_input.rated([(-30.0, 1.35)], strong_input.SUPPLY_RATING) is None
    assert strong_input.rated([(-5.0, 2.0)], strong_input.BREAKDOWN) is None


def test_level_of_the_emf():
    assert strong_input.level_dbm(strong_input.emf_amplitude(-30)) == pytest.approx(-30)
    assert strong_input.emf_amplitude(0) == pytest.approx(2 * math.sqrt(0.1))


def write_run(folder, level, gain, finished=True, drain_peak=1.5):
    folder.mkdir()
    (folder / "run.sp").write_text(f"* title\n.param vdd=1.32\n.param level={level}\n")
    entries = [{"devices": ["xdut.xcore.xm2_1"], "drain": "xdut.d2", "gate": "xdut.xcore.g2",
                "source": "xdut.xcore.d1_1"}]
    values = measured(entries, [{"ds": (drain_peak, drain_peak, drain_peak), "gs": (0.5, 0.5, 0.5),
                                 "dg": (1.0, 1.0, 1.0)}])
    if not finished:
        values["last"] = strong_input.STOP / 2
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    t = np.linspace(0, strong_input.STOP, 200001)
    amplitude = 10 ** (gain / 20) * strong_input.emf_amplitude(min(level, -30)) / 2
    rf_out = 0.8 + amplitude * np.sin(2 * np.pi * strong_input.F0 * t + 0.3)
    # repeated times near the start, as the wrdata digits print the shortest steps
    t[1000:1003] = t[1000]
    np.savetxt(folder / "strong.txt", np.column_stack([t, rf_out]), header="time v(rf_out)", comments="")
    (folder / "time.txt").write_text("114.0 6.0\n")
    return entries


def test_table_gives_gain_change_ratings_and_unfinished_runs(tmp_path):
    entries = write_run(tmp_path / "ref", -30, 17.0, drain_peak=1.1)
    write_run(tmp_path / "a", -10, 16.5, drain_peak=1.3)
    write_run(tmp_path / "b", 0, 16.0, drain_peak=1.9)
    write_run(tmp_path / "c", 5, 15.0, finished=False)
    write_run(tmp_path / "d", -35, 17.0, drain_peak=1.0)
    (tmp_path / "devices.json").write_text(json.dumps(entries))
    reference = strong_input.read_run(tmp_path / "ref", entries)
    assert reference["gain"] == pytest.approx(17.0, abs=1e-3)
    assert reference["cpu"] == pytest.approx(2.0)
    results = [strong_input.read_run(tmp_path / name, entries) for name in ("c", "a", "b", "d")]
    text = strong_input.table(results, reference)
    assert "| -10 | 1.300 (xcore.xm2_1) | 0.500 (xcore.xm2_1) | 1.000 (xcore.xm2_1) | 0.0 | -0.500 |" in text
    assert "| +5 | not finished |" in text
    assert "| -35 | 1.000 (xcore.xm2_1) | 0.500 (xcore.xm2_1) | 1.000 (xcore.xm2_1) | 0.0 | +0.000 |" in text
    assert "exceeds 1.32 V: -10 dBm" in text
    assert "reaches 2.00 V: +0 dBm" in text
    assert text.index("| -30 |") < text.index("| -10 |") < text.index("| +5 |")
