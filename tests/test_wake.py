"""Known-answer tests for naikor_rf.wake."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from naikor_rf import MeasurementError
from naikor_rf import wake

REPO = Path(__file__).resolve().parents[1]
F0 = 1.9e9
ENABLE = 100e-9
STOP = 1.2e-6
SETTLE = (STOP - 190 / F0, STOP - 1 / F0)


def rising(tau, final=0.2, step=10e-12, stop=STOP, asleep=0.0):
    """A tone whose amplitude rises from `asleep` as final (1 - exp(-(t - ENABLE) / tau))."""
    t = np.arange(0.0, stop, step)
    envelope = np.where(t < ENABLE, asleep,
                        final - (final - asleep) * np.exp(-np.clip(t - ENABLE, 0, None) / tau))
    return t, envelope * np.sin(2 * np.pi * F0 * t + 0.3)


def exact_wake(tau, final=0.2, asleep=0.0):
    # the amplitude reaches 10^(-0.5/20) of its final value
    return -tau * math.log((1 - 10 ** (-0.5 / 20)) * final / (final - asleep))


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_exponential_rise_gives_its_known_time(tau):
    t, y = rising(tau)
    found, settled = wake.wake_time(t, y, F0, ENABLE, *SETTLE)
    # four-period windows end at most one window (2.1 ns) after the crossing
    assert found == pytest.approx(exact_wake(tau), abs=3e-9)
    # linear interpolation of 10 ps samples reads the tone 0.1 % low
    assert settled == pytest.approx(0.2, rel=3e-3)


def test_twice_the_constant_gives_twice_the_time():
    short, _ = wake.wake_time(*rising(60e-9), F0, ENABLE, *SETTLE)
    long, _ = wake.wake_time(*rising(120e-9), F0, ENABLE, *SETTLE)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_overshoot_counts_as_outside_the_band():
    t = np.arange(0.0, STOP, 10e-12)
    envelope = np.where(t < ENABLE, 0.0, np.where(t < 400e-9, 0.3, 0.2))
    found, _ = wake.wake_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, ENABLE, *SETTLE)
    assert found == pytest.approx(300e-9, abs=3e-9)


def test_leak_while_asleep_shortens_the_time():
    tau = 100e-9
    found, _ = wake.wake_time(*rising(tau, asleep=0.02), F0, ENABLE, *SETTLE)
    assert found == pytest.approx(exact_wake(tau, asleep=0.02), abs=3e-9)


def test_unsettled_run_fails():
    t, y = rising(1e-6)
    with pytest.raises(MeasurementError):
        wake.wake_time(t, y, F0, ENABLE, *SETTLE)


def test_sliding_amplitude_of_a_steady_tone():
    t = np.arange(0.0, 200e-9, 7e-12)
    ends, amplitude = wake.sliding_amplitude(t, 0.1 * np.cos(2 * np.pi * F0 * t), F0, 10e-9, 150e-9)
    assert np.allclose(amplitude, 0.1, rtol=1e-3)
    assert np.allclose(np.diff(ends), 1 / F0)


def test_window_outside_the_data_fails():
    t, y = rising(50e-9)
    with pytest.raises(MeasurementError):
        wake.wake_time(t, y, F0, ENABLE, SETTLE[0], STOP + 1e-9)


def write_run(path, t, y, enable=ENABLE):
    en = np.where(t < enable, 0.0, np.minimum((t - enable) / 100e-12, 1.0) * 1.2)
    path.write_text("".join(f" {a:.12e}  {b:.12e}  {a:.12e}  {c:.12e}\n" for a, b, c in zip(t, y, en)))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "naikor_rf.wake", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cli_prints_wake_gain_and_isolation(tmp_path):
    tau = 80e-9
    t, y = rising(tau, final=0.0632, step=20e-12, asleep=0.0002)
    figures = figures_of(run_cli(write_run(tmp_path / "wakeup.txt", t, y), "--emf", 0.02))
    # en's edge is read at half its swing, 50 ps after ENABLE
    assert figures["wake_ns"] == pytest.approx(exact_wake(tau, 0.0632, 0.0002) * 1e9 - 0.05, abs=3)
    assert figures["settled_gain_db"] == pytest.approx(20 * math.log10(0.0632 / 0.01), abs=0.06)
    assert figures["asleep_gain_db"] == pytest.approx(20 * math.log10(0.0002 / 0.01), abs=0.06)
    assert figures["isolation_db"] == pytest.approx(20 * math.log10(0.0632 / 0.0002), abs=0.06)


def test_cli_reads_the_edge_from_en(tmp_path):
    tau = 80e-9
    t, y = rising(tau, final=0.0632, step=20e-12, asleep=0.0002)
    early = figures_of(run_cli(write_run(tmp_path / "early.txt", t, y, enable=ENABLE - 40e-9), "--emf", 0.02))
    late = figures_of(run_cli(write_run(tmp_path / "late.txt", t, y), "--emf", 0.02))
    assert early["wake_ns"] - late["wake_ns"] == pytest.approx(40, abs=0.5)


def test_cli_fails_without_an_edge(tmp_path):
    t, y = rising(50e-9, final=0.0632, step=20e-12)
    result = run_cli(write_run(tmp_path / "none.txt", t, y, enable=2 * STOP), "--emf", 0.02)
    assert result.returncode != 0 and "wake_ns" not in result.stdout


def test_cli_fails_on_a_missing_or_garbled_file(tmp_path):
    assert run_cli(tmp_path / "none.txt", "--emf", 0.02).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 0.0 0.0\n 1e-12 x 1e-12 0.0\n")
    result = run_cli(garbled, "--emf", 0.02)
    assert result.returncode != 0 and "wake_ns" not in result.stdout


def write_awake(path, final=0.0632, stop=200e-9, step=20e-12):
    t = np.arange(0.0, stop, step)
    y = final * np.sin(2 * np.pi * F0 * t + 0.3)
    path.write_text("".join(f" {a:.12e}  {b:.12e}\n" for a, b in zip(t, y)))
    return path


def test_reference_run_gives_the_same_time(tmp_path):
    tau = 80e-9
    t, y = rising(tau, final=0.0632, step=20e-12, asleep=0.0002)
    own = figures_of(run_cli(write_run(tmp_path / "wakeup.txt", t, y), "--emf", 0.02))
    short = t < ENABLE + 0.6e-6
    against = figures_of(run_cli(write_run(tmp_path / "short.txt", t[short], y[short]), "--emf", 0.02,
                                 "--reference", write_awake(tmp_path / "awake.txt")))
    assert against["wake_ns"] == pytest.approx(own["wake_ns"], abs=1)
    assert against["settled_gain_db"] == pytest.approx(own["settled_gain_db"], abs=0.01)
    assert against["isolation_db"] == pytest.approx(own["isolation_db"], abs=0.01)


def test_reference_run_needs_a_hold_after_the_wake_point(tmp_path):
    tau = 80e-9
    t, y = rising(tau, final=0.0632, step=20e-12, asleep=0.0002)
    short = t < ENABLE + exact_wake(tau, 0.0632, 0.0002) + 50e-9
    result = run_cli(write_run(tmp_path / "short.txt", t[short], y[short]), "--emf", 0.02,
                     "--reference", write_awake(tmp_path / "awake.txt"))
    assert result.returncode != 0 and "wake_ns" not in result.stdout


def test_unsettled_reference_run_fails(tmp_path):
    t, y = rising(80e-9, final=0.0632, step=20e-12, asleep=0.0002)
    awake_t, awake_y = rising(1e-6, final=0.0632, step=20e-12, stop=300e-9)
    awake = tmp_path / "awake.txt"
    awake.write_text("".join(f" {a:.12e}  {b:.12e}\n" for a, b in zip(awake_t, awake_y)))
    result = run_cli(write_run(tmp_path / "wakeup.txt", t, y), "--emf", 0.02, "--reference", awake)
    assert result.returncode != 0 and "wake_ns" not in result.stdout
