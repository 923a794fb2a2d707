"""Known-answer tests for naikor_rf.iip3."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from naikor_rf import MeasurementError
from naikor_rf import iip3

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
F1, F2 = 1.895e9, 1.905e9
A1, A2, A3 = 10.0, 3.0, -40.0  # y = a1 x + a2 x^2 + a3 x^3
AMP = 0.025                    # each tone at the (matched 50 ohm) input, V peak


def dbm(v_peak):
    """Power of a sine of amplitude v_peak into 50 ohm, in dBm (the Pin reference)."""
    return 10 * math.log10(v_peak ** 2 / (2 * 50) / 1e-3)


PIN = dbm(AMP)
IIP3_TEXTBOOK = dbm(math.sqrt(4 / 3 * abs(A1 / A3)))         # 5.229 dBm
FUND = A1 * AMP + 9 / 4 * A3 * AMP ** 3                       # exact cubic results
IM3 = 3 / 4 * A3 * AMP ** 3
IIP3_EXACT = PIN + 10 * math.log10(abs(FUND / IM3))


def transient_grid(stop=600e-9, seed=1):
    """Non-uniform time steps (1 to 9 ps) like a transient's, with wrdata's precision."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-12, 9e-12, int(stop / 4e-12)))])
    t = t[t < stop]
    return np.append(t, stop)


def cubic_output(t, extra_low=0.0, extra_high=0.0, a3=A3):
    """Two tones through the cubic, plus optional extra lines at 2f1-f2 / 2f2-f1."""
    x = AMP * np.cos(2 * np.pi * F1 * t) + AMP * np.cos(2 * np.pi * F2 * t)
    y = A1 * x + A2 * x ** 2 + a3 * x ** 3
    y += extra_low * np.cos(2 * np.pi * (2 * F1 - F2) * t)
    return y + extra_high * np.cos(2 * np.pi * (2 * F2 - F1) * t)


def write_wrdata(path, t, y):
    np.savetxt(path, np.column_stack([t, y]), fmt=" %.8e")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "naikor_rf.iip3", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def parse(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {k: float(v) for k, v in pairs}


def test_reference_values():
    """The expected numbers themselves (a slip here would hide everything below)."""
    assert IIP3_TEXTBOOK == pytest.approx(10 * math.log10(1 / 3 / 100 / 1e-3), abs=1e-12)
    assert IIP3_EXACT == pytest.approx(IIP3_TEXTBOOK + 10 * math.log10(1 - 0.005625), abs=1e-9)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_cubic_gives_known_iip3(f1, f2):
    t = transient_grid()
    res = iip3.iip3(t, cubic_output(t), f1, f2, PIN, 200e-9)
    assert res["iip3_dbm"] == pytest.approx(IIP3_TEXTBOOK, abs=0.2)
    assert res["iip3_dbm"] == pytest.approx(IIP3_EXACT, abs=0.01)
    dbc = 20 * math.log10(abs(IM3 / FUND))
    assert res["im3_low_dbc"] == pytest.approx(dbc, abs=0.02)
    assert res["im3_high_dbc"] == pytest.approx(dbc, abs=0.02)


@pytest.mark.parametrize("start, stop", [(0.0, 200e-9), (200e-9, 400e-9), (100e-9, 500e-9), (0, None)])
def test_any_whole_window(start, stop):
    t = transient_grid()
    res = iip3.iip3(t, cubic_output(t), F1, F2, PIN, start, stop)
    assert res["iip3_dbm"] == pytest.approx(IIP3_EXACT, abs=0.01)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("scale, worse", [(3.0, True), (0.5, False)])
def test_unequal_sidebands_report_worse_side(f1, f2, side, scale, worse):
    """An extra line in phase with one IM3 product scales that side by `scale`."""
    extra = (scale - 1) * IM3
    t = transient_grid()
    y = cubic_output(t, **{f"extra_{side}": extra})
    res = iip3.iip3(t, y, f1, f2, PIN, 200e-9)
    other = "high" if side == "low" else "low"
    dbc = 20 * math.log10(abs(IM3 / FUND))
    assert res[f"im3_{side}_dbc"] == pytest.approx(dbc + 20 * math.log10(scale), abs=0.02)
    assert res[f"im3_{other}_dbc"] == pytest.approx(dbc, abs=0.02)
    expected = IIP3_EXACT - 10 * math.log10(scale) if worse else IIP3_EXACT
    assert res["iip3_dbm"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_each_im3_is_relative_to_its_neighbour(f1, f2):
    """Unequal lines: low side -60 dBc of the 1.895 GHz line, high side -48 dBc of 1.905 GHz."""
    t = transient_grid()
    lines = {F1: 1.0, F2: 0.5, 2 * F1 - F2: 1e-3, 2 * F2 - F1: 2e-3}
    y = sum(a * np.cos(2 * np.pi * f * t + 0.3) for f, a in lines.items())
    res = iip3.iip3(t, y, f1, f2, -30.0, 200e-9, 600e-9)
    assert res["im3_low_dbc"] == pytest.approx(-60.0, abs=0.02)
    assert res["im3_high_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.5), abs=0.02)
    assert res["iip3_dbm"] == pytest.approx(-30.0 - 10 * math.log10(2e-3 / 0.5), abs=0.01)


def test_cli_on_file_both_orders(tmp_path):
    t = transient_grid()
    path = write_wrdata(tmp_path / "tran.dat", t, cubic_output(t, extra_high=2 * IM3))
    for f1, f2 in ((F1, F2), (F2, F1)):
        proc = run_cli(path, "--f1", f1, "--f2", f2, "--pin-dbm", PIN, "--start", "200e-9",
                       "--stop", "600e-9")
        assert proc.returncode == 0, proc.stderr
        res = parse(proc.stdout)
        assert list(res) == ["iip3_dbm", "im3_low_dbc", "im3_high_dbc"]
        assert res["iip3_dbm"] == pytest.approx(IIP3_EXACT - 10 * math.log10(3), abs=0.01)
        assert res["im3_high_dbc"] - res["im3_low_dbc"] == pytest.approx(20 * math.log10(3), abs=0.02)


def test_wr_vecnames_header_is_accepted(tmp_path):
    t = transient_grid()
    path = write_wrdata(tmp_path / "tran.dat", t, cubic_output(t))
    path.write_text(" time v(out)\n" + path.read_text())
    proc = run_cli(path, "--f1", F1, "--f2", F2, "--pin-dbm", PIN, "--start", "0")
    assert proc.returncode == 0, proc.stderr
    assert parse(proc.stdout)["iip3_dbm"] == pytest.approx(IIP3_EXACT, abs=0.01)


def test_ngspice_two_tone_cubic(tmp_path):
    """The same cubic as a B source in ngspice, driven from a 50 ohm source."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "deck.cir").write_text((CASES / "iip3_cubic.cir").read_text())
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0 and (tmp_path / "tran.dat").is_file(), proc.stdout + proc.stderr
    pin = 10 * math.log10(0.05 ** 2 / (8 * 50) / 1e-3)  # available power of a 50 mV EMF tone
    assert pin == pytest.approx(PIN, abs=1e-9)
    proc = run_cli(tmp_path / "tran.dat", "--f1", F1, "--f2", F2, "--pin-dbm", pin, "--start", "200e-9")
    assert proc.returncode == 0, proc.stderr
    assert parse(proc.stdout)["iip3_dbm"] == pytest.approx(IIP3_EXACT, abs=0.05)


# inputs and windows that must not give a figure

def test_linear_signal_has_no_im3_above_floor():
    t = transient_grid()
    with pytest.raises(MeasurementError, match="im3_low .* not found"):
        iip3.iip3(t, np.round(cubic_output(t, a3=0.0), 9), F1, F2, PIN, 200e-9)


@pytest.mark.parametrize("start, stop, message", [
    (200e-9, 300e-9, "not a whole multiple"),      # 100 ns: 189.5 periods of 1.895 GHz
    (500e-9, None, "window too short"),
    (300e-9, 700e-9, "after the data"),
    (-100e-9, 100e-9, "before the data"),
    (700e-9, None, "window too short"),
])
def test_bad_window_fails(start, stop, message):
    t = transient_grid()
    with pytest.raises(MeasurementError, match=message):
        iip3.iip3(t, cubic_output(t), F1, F2, PIN, start, stop)


def test_coarse_time_steps_fail():
    t = np.arange(0, 600e-9 + 1e-12, 40e-12)  # 13 steps per period of 2*f2 - f1
    with pytest.raises(MeasurementError, match="too coarse"):
        iip3.iip3(t, cubic_output(t), F1, F2, PIN, 200e-9)


def test_tone_not_in_data_fails():
    t = transient_grid()
    with pytest.raises(MeasurementError, match="not found"):
        iip3.iip3(t, cubic_output(t), 1.875e9, 1.905e9, PIN, 200e-9)


BAD_FILES = {
    "garbled.dat": "time v(out)\nnot numbers here\n",
    "empty.dat": "",
    "onecol.dat": "0\n1e-12\n",
    "nan.dat": " 0 0\n 1e-12 nan\n",
    "backwards.dat": " 0 0\n 2e-12 1\n 1e-12 2\n",
    "short.dat": " 0 0\n 1e-12 1\n",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails_clearly(tmp_path, name):
    path = tmp_path / name
    path.write_text(BAD_FILES[name])
    proc = run_cli(path, "--f1", F1, "--f2", F2, "--pin-dbm", "-30", "--start", "0")
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and "error" in proc.stderr


def test_silent_output_fails_clearly(tmp_path):
    t = transient_grid()
    path = write_wrdata(tmp_path / "zeros.dat", t, np.zeros_like(t))
    proc = run_cli(path, "--f1", F1, "--f2", F2, "--pin-dbm", "-30", "--start", "200e-9")
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and "not found" in proc.stderr, proc.stderr


def test_missing_file_and_arguments_fail(tmp_path):
    proc = run_cli(tmp_path / "nope.dat", "--f1", F1, "--f2", F2, "--pin-dbm", "-30", "--start", "0")
    assert proc.returncode != 0 and proc.stdout == "" and "No such file" in proc.stderr
    t = transient_grid()
    path = write_wrdata(tmp_path / "tran.dat", t, cubic_output(t))
    for args in (["--f1", F1, "--pin-dbm", "-30", "--start", "0"],
                 ["--f1", F1, "--f2", F1, "--pin-dbm", "-30", "--start", "0"],
                 ["--f1", F1, "--f2", F2, "--pin-dbm", "nan", "--start", "0"]):
        proc = run_cli(path, *args)
        assert proc.returncode != 0 and proc.stdout == "", args
        assert proc.stderr.count("\n") == 1, proc.stderr
