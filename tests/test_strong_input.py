"""Known answers for the strong-input rating of benches/strong.sp."""
import json
import math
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
XM2 out bias mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 rfmode=1
XM3 out bias mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 rfmode=1
XR1 vdd out vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends
.subckt naikor vdd vss rf_in rf_out
xa vdd vss rf_in d amp
XMP rf_out d vdd
+ vdd sg13_lv_pmos w=2u l=0.13u
.ends naikor
"""
BENCH = "vdd vdd 0 {vdd}\nxdut vdd 0 rf_in rf_out naikor\n"
CASCODE = {"devices": ["xdut.xcore.xm2"], "kind": "nmos", "drain": "xdut.d2", "gate": "xdut.g2",
           "source": "xdut.d1", "bulk": "0"}
DETECTOR = {"devices": ["xdut.xdetect.xmd"], "kind": "nmos", "drain": "vdd", "gate": "xdut.gate",
            "source": "xdut.hold", "bulk": "0"}
SWITCH = {"devices": ["xdut.xdetect.xmtp"], "kind": "pmos", "drain": "test_pin", "gate": "xdut.en_b",
          "source": "xdut.hold", "bulk": "vdd"}


def netlists(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    bench = tmp_path / "bench.spice"
    bench.write_text(BENCH)
    return [cells], bench


def test_devices_take_the_nodes_and_kind_of_the_top_level(tmp_path):
    paths, bench = netlists(tmp_path)
    devices = strong_input.chip_devices(paths, bench)
    assert devices == [("xdut.xa.xm1", "nmos", "xdut.xa.mid", "rf_in", "0", "0"),
                       ("xdut.xa.xm2", "nmos", "xdut.d", "xdut.xa.bias", "xdut.xa.mid", "0"),
                       ("xdut.xa.xm3", "nmos", "xdut.d", "xdut.xa.bias", "xdut.xa.mid", "0"),
                       ("xdut.xmp", "pmos", "rf_out", "xdut.d", "vdd", "vdd")]
    entries = strong_input.groups(devices)
    assert len(entries) == 3
    assert entries[1]["devices"] == ["xdut.xa.xm2", "xdut.xa.xm3"]


def test_extracted_core_may_swap_drain_and_source_but_not_add_nodes(tmp_path):
    paths, bench = netlists(tmp_path)
    core = tmp_path / "core.spice"
    core.write_text(".subckt amp vdd vss in out\nX0 vss in mid vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    strong_input.chip_devices(paths, bench, core)
    core.write_text(".subckt amp vdd vss in out\nX0 out in mid vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(MeasurementError):
        strong_input.chip_devices(paths, bench, core)


def test_schedule_is_whole_periods_from_the_weak_level_in_either_order():
    plan = strong_input.schedule("normal", [0, -10])
    assert [level for level, _, _ in plan["levels"]] == [-30.0, -10.0, 0.0]
    assert plan == strong_input.schedule("normal", [-10, 0, -30])
    assert plan["hold_periods"] == round(5 * 130e-9 * strong_input.F0)
    for _, start, end in plan["levels"]:
        assert (end - start) * strong_input.F0 == pytest.approx(plan["hold_periods"])
    assert plan["drop"] == plan["levels"][-1][2]
    assert plan["recovery"][0][0] - plan["drop"] == pytest.approx(38 / strong_input.F0)
    assert plan["stop"] == pytest.approx(plan["recovery"][-1][1] + 1 / strong_input.F0)
    asleep = strong_input.schedule("powerdown", [0])
    assert asleep["asleep"] == 1 and asleep["code"] == 4
    with pytest.raises(MeasurementError):
        strong_input.schedule("normal", [-35])
    with pytest.raises(MeasurementError):
        strong_input.schedule("sleep", [0])


def test_include_steps_the_tone_and_the_mode():
    plan = strong_input.schedule("powerdown", [-10], hold=30e-9)
    text = strong_input.include_text([CASCODE, SWITCH], plan)
    amplitude = text.splitlines()[1]
    assert f"{strong_input.emf_amplitude(-10):.6e}" in amplitude
    assert "vctlpower ctlpower 0 pwl(0 {vdd}" in text
    assert "vctl2 ctl2 0 0" in text and "vctl0 ctl0 0 {vdd}" in text
    assert "let u0_drive = v(xdut.g2) - u0_lo" in text
    assert "let u0_forward = (0 * time) - u0_lo" in text
    assert "let u1_drive = u1_hi - v(xdut.en_b)" in text
    assert "let u1_forward = u1_hi - v(vdd)" in text
    assert text.count("meas tran u0_") == 2 * len(strong_input.STRESSES)
    assert "v(0)" not in text


def measured(plan, figures):
    """Log values: figures[level][device] is {stress: peak}, the rest far from any limit."""
    values = {"points": 1000, "last": plan["stop"], "measured": 1}
    for number, devices in enumerate(figures):
        for index, peaks in enumerate(devices):
            for stress in strong_input.STRESSES:
                values[f"u{index}_{stress}_{number}"] = peaks.get(stress, 0.1)
        for stress in strong_input.STRESSES:
            values[f"late_{stress}_{number}"] = 0.5
            values[f"early_{stress}_{number}"] = 0.5
    return values


def test_rating_takes_each_stress_against_its_own_limit():
    plan = strong_input.schedule("normal", [-20, -10, 0], hold=30e-9)
    figures = [
        [{"on": 1.10}, {"gd": 0.60}, {"off": 1.30}],
        [{"on": 1.31}, {"gd": 0.70}, {"off": 1.30}],
        [{"on": 1.60}, {"gd": 0.90}, {"off": 2.10}],
        [{"on": 1.95, "forward": 0.5}, {"gd": 1.70}, {"off": 2.19}],
    ]
    values = measured(plan, figures)
    found = strong_input.level_peaks(values, [CASCODE, DETECTOR, SWITCH], plan)
    assert strong_input.rated(found, "operating") == -20.0
    assert strong_input.rated(found, "breakdown") == -10.0
    # A PMOS off at 2.1 V is within its 2.2 V breakdown, so M2 conducting at 1.6 V sets -10 dBm.
    assert found[2]["operating"]["on"][3] == "xdut.xcore.xm2"
    assert found[2]["breakdown"]["off"][0] == pytest.approx(0.1)
    assert not strong_input.passes(found[3], "breakdown")
    assert found[3]["operating"]["forward"][1] == pytest.approx(0.5)


def test_rating_is_the_same_with_the_devices_in_either_order():
    plan = strong_input.schedule("test", [-10], hold=30e-9)
    figures = [[{"gs": 0.5}, {"gd": 1.2}], [{"gs": 1.7}, {"gd": 1.66}]]
    forward = strong_input.level_peaks(measured(plan, figures), [CASCODE, DETECTOR], plan)
    backward = strong_input.level_peaks(measured(plan, [row[::-1] for row in figures]), [DETECTOR, CASCODE], plan)
    assert forward[1]["operating"]["gs"][3] == backward[1]["operating"]["gs"][3] == "xdut.xcore.xm2"
    assert forward[1]["operating"]["gd"][3] == backward[1]["operating"]["gd"][3] == "xdut.xdetect.xmd"
    assert strong_input.rated(forward, "operating") == strong_input.rated(backward, "operating") == -30.0


def test_a_missing_measurement_or_an_unfinished_run_fails():
    plan = strong_input.schedule("normal", [-10], hold=30e-9)
    values = measured(plan, [[{}], [{}]])
    del values["u0_off_1"]
    with pytest.raises(MeasurementError):
        strong_input.level_peaks(values, [CASCODE], plan)
    values = measured(plan, [[{}], [{}]])
    assert strong_input.finished(values, plan)
    assert not strong_input.finished(dict(values, last=plan["stop"] / 2), plan)
    del values["measured"]
    assert not strong_input.finished(values, plan)


def write_run(folder, plan, gain, recovered):
    folder.mkdir()
    (folder / "plan.json").write_text(json.dumps(plan))
    (folder / "devices.json").write_text(json.dumps([CASCODE]))
    values = measured(plan, [[{"on": 1.0}]] * len(plan["levels"]))
    (folder / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    t = np.linspace(0, plan["stop"], 400001)
    weak = strong_input.emf_amplitude(strong_input.WEAK_DBM) / 2
    level = np.where(t < plan["drop"], gain, recovered)
    rf_out = 0.8 + 10 ** (level / 20) * weak * np.sin(2 * np.pi * strong_input.F0 * t + 0.3)
    # repeated times, as the file's digits print the shortest steps
    t[1000:1003] = t[1000]
    np.savetxt(folder / "strong.txt", np.column_stack([t, rf_out]), header="time v(rf_out)", comments="")
    (folder / "cpu.txt").write_text("120.0\n")


def test_gain_and_recovery_from_the_run_folder(tmp_path):
    plan = strong_input.schedule("normal", [-30], hold=100e-9)
    write_run(tmp_path / "run", plan, 17.0, 16.5)
    result = strong_input.read_run(tmp_path / "run")
    assert result["settled"] == pytest.approx(17.0, abs=1e-3)
    assert result["recovery"] == pytest.approx([16.5] * 5, abs=1e-3)
    text = strong_input.table(result, "tt")
    assert "settled gain 17.000 dB" in text and "20 ns after the drop -0.500" in text
    assert "every device within its operating limits: -30 dBm" in text
    assert "120 CPU s" in text


def test_garbled_waveform_fails(tmp_path):
    plan = strong_input.schedule("normal", [-30], hold=100e-9)
    write_run(tmp_path / "run", plan, 17.0, 17.0)
    (tmp_path / "run" / "strong.txt").write_text("time v(rf_out)\n0 0.8\n1e-9 0.8 0.1\n")
    with pytest.raises(MeasurementError):
        strong_input.read_run(tmp_path / "run")


def test_level_of_the_emf():
    assert strong_input.level_dbm(strong_input.emf_amplitude(-30)) == pytest.approx(-30)
    assert strong_input.emf_amplitude(0) == pytest.approx(2 * math.sqrt(0.1))


def test_a_run_that_stopped_rates_only_the_levels_it_completed(tmp_path):
    plan = strong_input.schedule("powerdown", [-10, 0], hold=30e-9)
    write_run(tmp_path / "run", plan, 17.0, 17.0)
    values = measured(plan, [[{"off": 1.0}]] * 3)
    values["last"] = plan["levels"][1][2] + 1e-9
    (tmp_path / "run" / "run.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    result = strong_input.read_run(tmp_path / "run")
    assert not result["finished"]
    assert [item["level"] for item in result["levels"]] == [-30.0, -10.0]
    text = strong_input.table(result, "ff_cold")
    assert "within its operating limits: -10 dBm or more" in text
    assert "before +0 dBm was complete" in text and "no recovery figure" in text
