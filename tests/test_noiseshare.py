"""Known-answer tests for naikor_rf.noiseshare."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from naikor_rf import MeasurementError
from naikor_rf import noiseshare

REPO = Path(__file__).resolve().parents[1]
DECK = REPO / "tests" / "cases" / "noise_divider.cir"


def divider_raw(tmp_path, top, bottom):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = DECK.read_text().replace(".param rtop=1k rbottom=3k", f".param rtop={top} rbottom={bottom}")
    (tmp_path / "deck.cir").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return tmp_path / "parts.raw"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "naikor_rf.noiseshare", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


# a resistor's thermal noise reaches the divider's output in proportion to R_own R_other^2

@pytest.mark.parametrize("top, bottom, share_top", [("1k", "3k", 75.0), ("3k", "1k", 25.0)])
def test_divider_shares(tmp_path, top, bottom, share_top):
    raw = divider_raw(tmp_path, top, bottom)
    figures = noiseshare.shares(noiseshare.read_ascii_raw(raw), 2e6,
                                {"top": r"_r1_", "bottom": r"_r2_", "thermal": r"_thermal$"})
    assert figures["top"] == pytest.approx(share_top, abs=0.01)
    assert figures["bottom"] == pytest.approx(100.0 - share_top, abs=0.01)
    assert figures["thermal"] == pytest.approx(100.0, abs=0.01)


def test_device_total_is_not_added_to_its_parts(tmp_path):
    raw = divider_raw(tmp_path, "1k", "3k")
    figures = noiseshare.shares(noiseshare.read_ascii_raw(raw), 2e6, {"top": r"r1"})
    assert figures["top"] == pytest.approx(75.0, abs=0.01)


def test_cli_prints_each_group(tmp_path):
    raw = divider_raw(tmp_path, "1k", "3k")
    proc = run_cli(raw, "--freq", "1.5e6", "--group", "top=_r1_", "--group", "bottom=_r2_")
    assert proc.returncode == 0, proc.stderr
    lines = dict(line.split(" = ") for line in proc.stdout.strip().splitlines())
    assert float(lines["top"]) == pytest.approx(75.0, abs=0.01)
    assert float(lines["bottom"]) == pytest.approx(25.0, abs=0.01)


def test_group_that_matches_nothing_fails(tmp_path):
    raw = divider_raw(tmp_path, "1k", "3k")
    with pytest.raises(MeasurementError, match="no noise source"):
        noiseshare.shares(noiseshare.read_ascii_raw(raw), 2e6, {"gate": r"_rgate$"})
    assert run_cli(raw, "--group", "gate=_rgate$").returncode != 0


def test_frequency_outside_the_run_fails(tmp_path):
    raw = divider_raw(tmp_path, "1k", "3k")
    with pytest.raises(MeasurementError, match="outside"):
        noiseshare.shares(noiseshare.read_ascii_raw(raw), 1.9e9, {"top": r"_r1_"})


def test_missing_and_garbled_files_fail(tmp_path):
    assert run_cli(tmp_path / "absent.raw", "--group", "a=x").returncode != 0
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(range(256)) * 4)
    assert run_cli(garbled, "--group", "a=x").returncode != 0
    raw = divider_raw(tmp_path, "1k", "3k")
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(raw.read_text().splitlines()[:-4]))
    with pytest.raises(MeasurementError):
        noiseshare.read_ascii_raw(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(raw.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(MeasurementError):
        noiseshare.read_ascii_raw(bad)
