"""Known answers for the wake-up fit of model/wake.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "model"))

import wake  # noqa: E402
from naikor_rf import MeasurementError  # noqa: E402

ENABLE = 100e-9


def envelope(delay, tau, stop=3e-6, step=1e-9):
    t = np.arange(0.0, stop, step)
    elapsed = t - ENABLE - delay
    return t, np.where(elapsed > 0, 1 - np.exp(-np.clip(elapsed, 0, None) / tau), 0.0)


@pytest.mark.parametrize("delay, tau", [(50e-9, 100e-9), (200e-9, 60e-9), (0.0, 150e-9)])
def test_fit_returns_the_known_delay_and_constant(delay, tau):
    found_delay, found_tau = wake.fit(*envelope(delay, tau), ENABLE)
    assert found_delay == pytest.approx(delay, abs=1.5e-9)
    assert found_tau == pytest.approx(tau, rel=0.01)


def test_twice_the_constant_doubles_the_fit():
    _, short = wake.fit(*envelope(50e-9, 80e-9), ENABLE)
    _, long = wake.fit(*envelope(50e-9, 160e-9), ENABLE)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_band_point_is_kept_for_a_slow_tail():
    # a second, slower part near the end: the model must reach the band no earlier than the block
    t, ratio = envelope(50e-9, 80e-9)
    ratio = ratio - 0.08 * np.exp(-np.clip(t - ENABLE, 0, None) / 400e-9) * (t > ENABLE)
    delay, tau = wake.fit(t, ratio, ENABLE)
    last_low = t[np.flatnonzero(ratio < wake.BAND)[-1]]
    assert ENABLE + delay + tau * math.log(1 / (1 - wake.BAND)) == pytest.approx(last_low, abs=2e-9)


def test_band_point_follows_an_overshoot():
    # the start pulse lifts the gain 20 % above its level, then it falls back with 60 ns
    t, ratio = envelope(20e-9, 30e-9)
    ratio = ratio + 0.2 * np.exp(-np.clip(t - ENABLE - 100e-9, 0, None) / 60e-9) * (t > ENABLE + 100e-9)
    delay, tau = wake.fit(t, ratio, ENABLE)
    last_high = t[np.flatnonzero(ratio > 1 / wake.BAND)[-1]]
    assert ENABLE + delay + tau * math.log(1 / (1 - wake.BAND)) == pytest.approx(last_high, abs=2e-9)


def test_a_run_that_never_settles_fails():
    t, ratio = envelope(50e-9, 2e-6)
    with pytest.raises(MeasurementError):
        wake.fit(t, ratio, ENABLE)


def test_a_flat_run_fails():
    t = np.arange(0.0, 3e-6, 1e-9)
    with pytest.raises(MeasurementError):
        wake.fit(t, np.ones_like(t), ENABLE)
