"""Known answers for the strong-input measurement of benches/strong.sp."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import strong_input  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402

STEP = 1 / (1.9e9 * 200)


def emf(dbm):
    return 2 * math.sqrt(0.1 * 10 ** (dbm / 10))


def run(levels_dbm, hold=200e-9, gain_db=(20.0, 20.0), vds_m2=1.5):
    """Synthetic columns: a tone at rf_out with the given gain before and after, fixed device nodes."""
    t = np.arange(0, hold * len(levels_dbm), STEP)
    index = np.minimum((t // hold).astype(int), len(levels_dbm) - 1)
    amp = np.array([emf(levels_dbm[i]) for i in index])
    gain = np.where(index == len(levels_dbm) - 1, gain_db[1], gain_db[0])
    rf_out = 10 ** (gain / 20) * amp / 2 * np.sin(2 * np.pi * 1.9e9 * t) + 0.4
    flat = np.ones_like(t)
    columns = {"v(amp)": amp, "v(rf_out)": rf_out, "v(vdd)": 1.2 * flat, "v(xdut.g1)": 0.5 * flat,
               "v(xdut.s1)": 0.0 * flat, "v(xdut.d2)": (0.3 + vds_m2) * flat, "v(xdut.xcore.g2)": 1.0 * flat,
               "v(xdut.xfollow.gate)": 1.2 * flat, "v(xdut.xdetect.detector_gate)": 0.3 * flat,
               "v(xdut.xdetect.hold)": 0.0 * flat}
    for k in range(1, 11):
        columns[f"v(xdut.xcore.d1_{k})"] = 0.3 * flat
    return t, columns


def test_level_of_the_emf():
    assert strong_input.level_dbm(emf(-30)) == pytest.approx(-30)
    assert strong_input.level_dbm(emf(5)) == pytest.approx(5)


def test_gain_before_and_after():
    t, columns = run([-30, -20, 0, -30], hold=400e-9, gain_db=(18.0, 12.0))
    rows, before, after = strong_input.analyse(t, columns)
    assert before == pytest.approx(18.0, abs=0.01)
    assert after == pytest.approx(12.0, abs=0.01)
    assert [round(level) for level, _ in rows] == [-20, 0]


def test_peaks_keep_drain_gate_and_source_apart():
    t, columns = run([-30, -10, -30], hold=400e-9)
    rows, _, _ = strong_input.analyse(t, columns)
    worst = rows[0][1]
    assert worst["M1"] == pytest.approx((0.3, 0.5, 0.2))
    assert worst["M2"] == pytest.approx((1.5, 0.7, 0.8))
    assert worst["MF"] == pytest.approx((1.2 - 0.4 + 10 * emf(-10) / 2, 1.2 - 0.4 + 10 * emf(-10) / 2, 0.0), abs=1e-3)


def test_rating_takes_the_last_level_under_the_limit_in_either_order():
    low = (-10.0, {"M1": (1.0, 0.5, 0.5)})
    high = (0.0, {"M1": (1.4, 0.5, 0.5)})
    for rows in ([low, high], [high, low]):
        assert strong_input.rated(rows, 1.32) == -10.0
        assert strong_input.rated(rows, 2.0) == 0.0
    assert strong_input.rated([high], 1.32) is None


def test_run_that_does_not_return_to_the_weak_tone_fails():
    t, columns = run([-30, -10, -20], hold=400e-9)
    with pytest.raises(MeasurementError):
        strong_input.analyse(t, columns)


def test_missing_node_fails():
    t, columns = run([-30, -10, -30], hold=400e-9)
    del columns["v(xdut.xcore.d1_7)"]
    with pytest.raises(MeasurementError):
        strong_input.analyse(t, columns)


def test_short_weak_tone_fails():
    t, columns = run([-30, -10, -30], hold=150e-9)
    with pytest.raises(MeasurementError):
        strong_input.analyse(t, columns)
