"""Known-answer tests for naikor_rf.sparam."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from naikor_rf import MeasurementError
from naikor_rf import sparam

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
KNOWN = CASES / "sparam_known.s2p"
# hand-computed, see the comments in the file
KNOWN_FIGURES = {"s11_max_db": 20 * math.log10(0.25), "k_min": 0.95, "delta_max": 0.55}
KNOWN_K = [-0.5759 / 1.2, 1.9, 2.011, 1.688, 3.158, 1.9, 1.6, 1.05025, 0.95, 1.3375, 1.0072]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "naikor_rf.sparam", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def parse(stdout):
    return {k: float(v) for k, v in (line.split(" = ") for line in stdout.splitlines())}


def test_known_two_port_figures():
    freq, s = sparam.read_s2p(KNOWN)
    assert sparam.figures(freq, s) == pytest.approx(KNOWN_FIGURES, abs=1e-9)
    assert sparam.rollett_k(s) == pytest.approx(KNOWN_K, abs=1e-9)


def test_known_two_port_cli():
    proc = run_cli(KNOWN)
    assert proc.returncode == 0, proc.stderr
    assert list(parse(proc.stdout)) == ["s11_max_db", "k_min", "delta_max"]
    assert parse(proc.stdout) == pytest.approx(KNOWN_FIGURES, abs=1e-8)


def test_reader_maps_touchstone_columns():
    """Columns are S11 S21 S12 S22: K and |D| cannot tell S12 from S21, so check here."""
    _, s = sparam.read_s2p(KNOWN)
    assert s[3] == pytest.approx(np.array([[0.8, 0.02], [5j, 0.3]]))
    assert s[5] == pytest.approx(np.array([[-0.2, 0.04j], [5, 0.5]]))


def test_k_agrees_with_scikit_rf():
    import skrf

    _, s = sparam.read_s2p(KNOWN)
    assert sparam.rollett_k(s) == pytest.approx(skrf.Network(str(KNOWN)).stability, rel=1e-12)


@pytest.mark.parametrize("band, expected", [
    ((1.85e9, 1.95e9), 20 * math.log10(0.25)),
    ((1.84e9, 1.95e9), 20 * math.log10(0.8)),    # widening to the bad point picks it up
    ((1.85e9, 1.96e9), 20 * math.log10(0.7)),
    ((1.86e9, 1.94e9), 20 * math.log10(0.2)),    # only 1.9 GHz left
])
def test_s11_band_edges(band, expected):
    freq, s = sparam.read_s2p(KNOWN)
    assert sparam.figures(freq, s, s11_band=band)["s11_max_db"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("band, k_min, delta_max", [
    ((0.1e9, 10e9), 0.95, 0.55),
    ((0.05e9, 10e9), -0.5759 / 1.2, 0.55),
    ((0.1e9, 11e9), 0.95, 1.06),
    ((0.1e9, 4e9), 1.05025, 0.26),
])
def test_stability_band_edges(band, k_min, delta_max):
    freq, s = sparam.read_s2p(KNOWN)
    fig = sparam.figures(freq, s, stab_band=band)
    assert fig["k_min"] == pytest.approx(k_min, abs=1e-9)
    assert fig["delta_max"] == pytest.approx(delta_max, abs=1e-9)


def test_cli_band_options():
    proc = run_cli(KNOWN, "--s11-band", "1.84e9", "1.95e9", "--stab-band", "0.1e9", "11e9")
    assert proc.returncode == 0, proc.stderr
    assert parse(proc.stdout) == pytest.approx(
        {"s11_max_db": 20 * math.log10(0.8), "k_min": 0.95, "delta_max": 1.06}, abs=1e-8)


def rc_model(f, z0=50.0):
    """S of the sp_rc.cir network by nodal analysis (nodes in, mid, out)."""
    y = np.zeros((3, 3), complex)
    for a, b, adm in ((0, 1, 1 / 30), (1, None, 2j * np.pi * f * 2e-12), (1, 2, 1 / 60), (2, None, 1 / 200)):
        y[a, a] += adm
        if b is not None:
            y[b, b] += adm
            y[a, b] -= adm
            y[b, a] -= adm
    y[2, 1] -= 0.02  # g1 drives 0.02 v(mid) into node out
    z = np.linalg.inv(y)[np.ix_([0, 2], [0, 2])]
    return (z - z0 * np.eye(2)) @ np.linalg.inv(z + z0 * np.eye(2))


def test_ngspice_wrs2p_reads_as_written(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "deck.cir").write_text((CASES / "sp_rc.cir").read_text())
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0 and (tmp_path / "sp.s2p").is_file(), proc.stdout + proc.stderr
    freq, s = sparam.read_s2p(tmp_path / "sp.s2p")
    assert freq == pytest.approx(np.linspace(1e9, 2e9, 11))
    model = np.array([rc_model(f) for f in freq])
    assert np.abs(s - model).max() < 1e-6
    proc = run_cli(tmp_path / "sp.s2p", "--stab-band", "1e9", "2e9")
    assert proc.returncode == 0, proc.stderr
    fig = parse(proc.stdout)
    assert fig["k_min"] == pytest.approx(np.min(sparam.rollett_k(model)), rel=1e-5)
    assert fig["s11_max_db"] == pytest.approx(20 * np.log10(abs(rc_model(1.9e9)[0, 0])), abs=1e-4)


HEADER = "# Hz S RI R 50\n"
ROW = " 1e8 0.1 0 2 0 0.1 0 0.1 0\n 1e10 0.1 0 2 0 0.1 0 0.1 0\n"
BAD_FILES = {
    "garbled.s2p": "this is not a touchstone file\n1 2 3\n",
    "empty.s2p": "",
    "binary.s2p": "\x00\x01\x02 garbage\n",
    "short_row.s2p": HEADER + " 1e8 0.1 0 2 0 0.1 0 0.1\n 1e10 0.1 0 2 0 0.1 0 0.1 0\n",
    "word.s2p": HEADER + " 1e8 0.1 0 2 0 abc 0 0.1 0\n 1e10 0.1 0 2 0 0.1 0 0.1 0\n",
    "nan.s2p": HEADER + " 1e8 0.1 0 2 0 nan 0 0.1 0\n 1e10 0.1 0 2 0 0.1 0 0.1 0\n",
    "backwards.s2p": HEADER + " 1e10 0.1 0 2 0 0.1 0 0.1 0\n 5e9 0.1 0 2 0 0.1 0 0.1 0\n 1e8 0.1 0 2 0 0.1 0 0.1 0\n",
    "repeated.s2p": HEADER + ROW + " 1e10 0.1 0 2 0 0.1 0 0.1 0\n",
    "z75.s2p": "# Hz S RI R 75\n" + ROW,
    "narrow.s2p": HEADER + " 1.8e9 0.1 0 2 0 0.1 0 0.1 0\n 2e9 0.1 0 2 0 0.1 0 0.1 0\n",
    "unilateral.s2p": HEADER + " 1e8 0.1 0 2 0 0 0 0.1 0\n 1e10 0.1 0 2 0 0 0 0.1 0\n",
    "gap.s2p": HEADER + ROW,   # no point inside the S11 band
    "is_a.s1p": "# Hz S RI R 50\n 1e8 0.1 0\n 1e10 0.1 0\n",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails_clearly(tmp_path, name):
    path = tmp_path / name
    path.write_text(BAD_FILES[name])
    proc = run_cli(path)
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and "error" in proc.stderr, proc.stderr


def test_missing_file_fails_clearly(tmp_path):
    proc = run_cli(tmp_path / "nope.s2p")
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.strip() == f"naikor_rf.sparam: error: cannot read {tmp_path / 'nope.s2p'}: No such file or directory"
    with pytest.raises(MeasurementError):
        sparam.read_s2p(tmp_path / "nope.s2p")


@pytest.mark.parametrize("args", [["--s11-band", "1.95e9", "1.85e9"], ["--stab-band", "1e8"],
                                  ["--s11-band", "nan", "2e9"], ["--bogus"]])
def test_bad_arguments_fail(args):
    proc = run_cli(KNOWN, *args)
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1, proc.stderr
