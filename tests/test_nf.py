"""Known-answer tests for naikor_rf.nf."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from naikor_rf import MeasurementError
from naikor_rf import nf

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
FOUR_K_T0 = 4 * 1.380649e-23 * 290.0  # 4 k T0, written out independently of the module


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "naikor_rf.nf", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def run_ngspice(deck_text, workdir, output):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = workdir / "deck.cir"
    deck.write_text(deck_text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (workdir / output).is_file(), proc.stdout + proc.stderr
    return workdir / output


def write_noise(path, freq, onoise, inoise):
    with open(path, "w") as fh:
        for f, o, i in zip(freq, onoise, inoise):
            fh.write(f" {f:.8e}  {o:.8e}  {f:.8e}  {i:.8e} \n")
    return path


def inoise_for(factor, rs=50.0):
    """Input-referred noise density that gives noise factor `factor`."""
    return np.sqrt((np.asarray(factor) - 1) * FOUR_K_T0 * rs)


# (a) matched pads through ngspice: NF equals the loss

@pytest.mark.parametrize("deck, loss_db", [("nf_tpad_6db.cir", 6.0), ("nf_pipad_10db.cir", 10.0)])
def test_matched_pad_nf_equals_loss(tmp_path, deck, loss_db):
    out = run_ngspice((CASES / deck).read_text(), tmp_path, "noise.dat")
    for f in (1e9, 1.9e9, 2.45e9, 3e9):
        assert nf.nf_db_from_file(out, f) == pytest.approx(loss_db, abs=0.05)
    proc = run_cli(out)
    assert proc.returncode == 0, proc.stderr
    name, value = proc.stdout.strip().split(" = ")
    assert name == "nf_db" and float(value) == pytest.approx(loss_db, abs=0.05)


def test_noisy0_removes_source_noise(tmp_path):
    """Without noisy=0 on Rs its noise is in inoise: F reads one too high."""
    deck = (CASES / "nf_tpad_6db.cir").read_text().replace("rs src in 50 noisy=0", "rs src in 50")
    out = run_ngspice(deck, tmp_path, "noise.dat")
    assert nf.nf_db_from_file(out) == pytest.approx(10 * math.log10(10 ** 0.6 + 1), abs=0.05)


# (b) the relation on synthetic numbers

@pytest.mark.parametrize("rs", [50.0, 100.0, 25.0])
def test_synthetic_relation(tmp_path, rs):
    freq = np.linspace(1e9, 3e9, 5)
    factor = np.array([1.5, 2.0, 4.0, 10.0, 1.01])
    path = write_noise(tmp_path / "n.dat", freq, 10 * inoise_for(factor, rs), inoise_for(factor, rs))
    for f, fac in zip(freq, factor):
        assert nf.nf_db_from_file(path, f, rs) == pytest.approx(10 * math.log10(fac), abs=1e-5)
    # linear interpolation of F (i.e. of inoise^2) half-way between points
    assert nf.nf_db_from_file(path, 1.75e9, rs) == pytest.approx(10 * math.log10(3.0), abs=1e-5)


def test_synthetic_cli_and_name(tmp_path):
    path = write_noise(tmp_path / "n.dat", [1e9, 3e9], [1e-9, 1e-9], inoise_for([3.0, 3.0], 75.0))
    proc = run_cli(path, "--freq", "1.9e9", "--rs", "75", "--name", "nf_min_db")
    assert proc.returncode == 0, proc.stderr
    name, value = proc.stdout.rstrip("\n").split(" = ")
    assert name == "nf_min_db" and float(value) == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert proc.stdout.count("\n") == 1


def test_wr_vecnames_and_singlescale_layouts(tmp_path):
    inoise = inoise_for(2.0)
    four = tmp_path / "four.dat"
    four.write_text(" frequency onoise_spectrum frequency inoise_spectrum\n"
                    f" 1e9 1e-12 1e9 {inoise}\n 2e9 1e-12 2e9 {inoise}\n")
    three = tmp_path / "three.dat"
    three.write_text(" frequency onoise_spectrum inoise_spectrum\n"
                     f" 1e9 1e-12 {inoise}\n 2e9 1e-12 {inoise}\n")
    for path in (four, three):
        assert nf.nf_db_from_file(path, 1.5e9) == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_swapped_columns_by_header_fail(tmp_path):
    path = tmp_path / "swap.dat"
    path.write_text(" frequency inoise_spectrum frequency onoise_spectrum\n 1e9 1e-9 1e9 1e-9\n")
    with pytest.raises(MeasurementError, match="expected onoise_spectrum then inoise_spectrum"):
        nf.read_noise(path)


# (c) inputs that must not give a figure

BAD_FILES = {
    "garbled.dat": "this is not\nngspice output at all 1 2\n",
    "empty.dat": "",
    "blank.dat": "\n  \n",
    "nan.dat": " 1e9 1e-9 1e9 nan\n 2e9 1e-9 2e9 1e-9\n",
    "ragged.dat": " 1e9 1e-9 1e9 1e-9\n 2e9 1e-9 2e9\n",
    "twocols.dat": " 1e9 1e-9\n 2e9 1e-9\n",
    "freqmismatch.dat": " 1e9 1e-9 1.1e9 1e-9\n 2e9 1e-9 2e9 1e-9\n",
    "decreasing.dat": " 2e9 1e-9 2e9 1e-9\n 1e9 1e-9 1e9 1e-9\n",
    "negative.dat": " 1e9 1e-9 1e9 -1e-9\n 2e9 1e-9 2e9 1e-9\n",
    "word.dat": " 1e9 1e-9 1e9 1e-9\n 2e9 abc 2e9 1e-9\n",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails_clearly(tmp_path, name):
    path = tmp_path / name
    path.write_text(BAD_FILES[name])
    with pytest.raises(MeasurementError):
        nf.nf_db_from_file(path)
    proc = run_cli(path)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and "error" in proc.stderr


def test_missing_file_fails_clearly(tmp_path):
    proc = run_cli(tmp_path / "nope.dat")
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.strip() == f"naikor_rf.nf: error: cannot read {tmp_path / 'nope.dat'}: No such file or directory"


@pytest.mark.parametrize("freq", ["0.99e9", "3.01e9"])
def test_frequency_outside_data_fails(tmp_path, freq):
    path = write_noise(tmp_path / "n.dat", [1e9, 3e9], [1e-9, 1e-9], inoise_for([2.0, 2.0]))
    proc = run_cli(path, "--freq", freq)
    assert proc.returncode != 0 and proc.stdout == ""
    assert "outside the data" in proc.stderr


@pytest.mark.parametrize("args", [["--freq", "nan"], ["--rs", "0"], ["--name", "nf db"], ["--bogus"]])
def test_bad_arguments_fail(tmp_path, args):
    path = write_noise(tmp_path / "n.dat", [1e9, 3e9], [1e-9, 1e-9], inoise_for([2.0, 2.0]))
    proc = run_cli(path, *args)
    assert proc.returncode != 0 and proc.stdout == ""
    assert proc.stderr.count("\n") == 1
