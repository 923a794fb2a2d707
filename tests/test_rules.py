"""Known-answer tests for scripts/rules.py on layouts drawn here."""

import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "rules.py"

ACTIV, PSD, IND, NWELL = (1, 0), (14, 0), (27, 0), (31, 0)
M1, M2, M3, M4, M5, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)
SPACING = ["m1_wide_space", "m2_wide_space", "m3_wide_space", "m4_wide_space", "m5_wide_space",
           "m1_huge_space", "m2_huge_space", "m3_huge_space", "m4_huge_space", "m5_huge_space",
           "topmetal2_wide_space"]
NAMES = ["lu_b_worst_um", "lu_b_violations"] + [f"{rule}_{figure}" for rule in SPACING
                                                 for figure in ("worst_um", "violations")]


def draw(path, shapes, sub=(), tops=("TOP",)):
    """Write boxes (layer, (x1, y1, x2, y2) in um) into the first top cell, `sub` into a placed child."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, box in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if sub:
        child = layout.create_cell("SUB")
        for layer, box in sub:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cells[0].insert(db.DCellInstArray(child.cell_index(), db.DTrans(30.0, 5.0)))
    layout.write(str(path))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *args],
                          cwd=REPO, capture_output=True, text=True)


def figures(path, *args):
    proc = run(path, *args)
    assert proc.returncode == 0, proc.stderr
    lines = [line.split(" = ") for line in proc.stdout.splitlines()]
    assert [name for name, _ in lines] == NAMES
    return {name: float(value) for name, value in lines}


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def lines(layer, width, length, gap, neighbour_width=0.16, neighbour_length=None):
    """A wide line along x and a neighbour above it, both starting at x = 0."""
    top = width + gap
    return [(layer, (0, 0, length, width)),
            (layer, (0, top, neighbour_length or length, top + neighbour_width))]


# LU.b: the N+ strip spans x = 0 to 0.5, so its far edge sets the distance

LATCHUP = {
    "tie_19.9": (nplus(0, 0, 0.5, 2) + tie(19.9, 0, 20.9, 2), 19.9, 0),
    "tie_20.1": (nplus(0, 0, 0.5, 2) + tie(20.1, 0, 21.1, 2), 20.1, 1),
    "diagonal_19.92": (nplus(0, 0, 0.5, 0.5) + tie(12, 15.9, 13, 16.9), math.hypot(12, 15.9), 0),
    "diagonal_20.2": (nplus(0, 0, 0.5, 0.5) + tie(12.2, 16.1, 13.2, 17.1), math.hypot(12.2, 16.1), 1),
    "ntap_in_nwell_ignored": (nplus(0, 0, 0.5, 2) + tie(19.9, 0, 20.9, 2) + nplus(100, 0, 101, 2)
                              + [(NWELL, (99, -1, 102, 3))], 19.9, 0),
    "pplus_in_nwell_no_tie": (nplus(0, 0, 0.5, 2) + tie(5, 0, 6, 2) + tie(20.1, 0, 21.1, 2)
                              + [(NWELL, (4, -1, 7, 3))], 20.1, 1),
    "no_nplus": (tie(0, 0, 1, 1), 0.0, 0),
    "no_tie": (nplus(0, 0, 0.5, 2) + nplus(10, 0, 10.5, 2), math.inf, 2),
    "two_far": (nplus(-25.5, 0, -25, 2) + tie(0, 0, 1, 2) + nplus(30.5, 0, 31, 2), 30.0, 2),
    "two_far_reversed": (nplus(30.5, 0, 31, 2) + tie(0, 0, 1, 2) + nplus(-25.5, 0, -25, 2), 30.0, 2),
}


@pytest.mark.parametrize("case", LATCHUP)
def test_latchup(tmp_path, case):
    shapes, worst, count = LATCHUP[case]
    result = figures(draw(tmp_path / "lu.gds", shapes))
    assert result["lu_b_worst_um"] == pytest.approx(worst, abs=0.01)
    assert result["lu_b_violations"] == count


def test_latchup_tie_in_child_cell(tmp_path):
    # SUB is placed at (30, 5), so the tie's near edge lands at x = 50.1
    result = figures(draw(tmp_path / "lu.gds", nplus(30, 5, 30.5, 7), sub=tie(20.1, 0, 21.1, 2)))
    assert result["lu_b_worst_um"] == pytest.approx(20.1, abs=0.01)
    assert result["lu_b_violations"] == 1


# wide-metal spacing: every rule not named must see no pair at all

SPACES = {
    "m1_inside": (lines(M1, 0.35, 2, 0.215), {"m1_wide_space": (0.215, 1)}),
    "m1_outside": (lines(M1, 0.35, 2, 0.225), {"m1_wide_space": (0.225, 0)}),
    "m1_at_mx_space": (lines(M1, 0.35, 2, 0.235), {"m1_wide_space": (0.235, 0)}),
    "m1_width_0.30": (lines(M1, 0.30, 2, 0.215), {}),
    "m1_run_1.0": (lines(M1, 0.35, 2, 0.215, neighbour_length=1.0), {}),
    "m1_partial_run_1.1": (lines(M1, 0.35, 2, 0.215)[:1] + [(M1, (0.9, 0.565, 5, 0.725))],
                           {"m1_wide_space": (0.215, 1)}),
    "m1_both_wide": (lines(M1, 0.35, 2, 0.2, neighbour_width=0.35), {"m1_wide_space": (0.2, 1)}),
    "m2_inside": (lines(M2, 0.40, 2, 0.235), {"m2_wide_space": (0.235, 1)}),
    "m3_inside": (lines(M3, 0.40, 2, 0.235), {"m3_wide_space": (0.235, 1)}),
    "m4_inside": (lines(M4, 0.40, 2, 0.235), {"m4_wide_space": (0.235, 1)}),
    "m5_inside": (lines(M5, 0.40, 2, 0.235), {"m5_wide_space": (0.235, 1)}),
    "m3_outside": (lines(M3, 0.40, 2, 0.245), {"m3_wide_space": (0.245, 0)}),
    "m2_width_0.39": (lines(M2, 0.39, 2, 0.235), {}),
    "m2_at_m1_width": (lines(M2, 0.35, 2, 0.215), {}),
    "m1_huge_inside": (lines(M1, 12, 12, 0.595), {"m1_huge_space": (0.595, 1)}),
    "m1_huge_outside": (lines(M1, 12, 12, 0.605), {"m1_huge_space": (0.605, 0)}),
    "m4_huge_inside": (lines(M4, 12, 12, 0.595), {"m4_huge_space": (0.595, 1)}),
    "m5_huge_inside": (lines(M5, 12, 12, 0.595), {"m5_huge_space": (0.595, 1)}),
    "m2_huge_width_10": (lines(M2, 10, 12, 0.595), {}),
    "m2_huge_run_10": (lines(M2, 12, 12, 0.595, neighbour_length=10), {}),
    "tm2_inside": (lines(TM2, 6, 60, 4.9, neighbour_width=2), {"topmetal2_wide_space": (4.9, 1)}),
    "tm2_outside": (lines(TM2, 6, 60, 5.1, neighbour_width=2), {"topmetal2_wide_space": (5.1, 0)}),
    "tm2_width_5": (lines(TM2, 5, 60, 4.9, neighbour_width=2), {}),
    "tm2_run_50": (lines(TM2, 6, 60, 4.9, neighbour_width=2, neighbour_length=50), {}),
    "tm2_inductor": (lines(TM2, 6, 60, 4.9, neighbour_width=2) + [(IND, (-1, -1, 61, 7))], {}),
    "two_unequal": (lines(M1, 0.35, 2, 0.21) + [(M1, (0, -0.36, 2, -0.2))], {"m1_wide_space": (0.2, 2)}),
    "two_unequal_reversed": ([(M1, (0, -0.36, 2, -0.2))] + lines(M1, 0.35, 2, 0.21)[::-1],
                             {"m1_wide_space": (0.2, 2)}),
}


@pytest.mark.parametrize("case", SPACES)
def test_wide_space(tmp_path, case):
    shapes, expected = SPACES[case]
    result = figures(draw(tmp_path / "metal.gds", shapes))
    assert (result["lu_b_worst_um"], result["lu_b_violations"]) == (0, 0)
    for rule in SPACING:
        worst, count = expected.get(rule, (math.inf, 0))
        assert result[f"{rule}_worst_um"] == pytest.approx(worst, abs=0.001), rule
        assert result[f"{rule}_violations"] == count, rule


# a check that cannot run must fail

def test_top_cell_choice(tmp_path):
    path = draw(tmp_path / "two.gds", lines(M1, 0.35, 2, 0.215), tops=("TOP", "OTHER"))
    assert figures(path, "--top", "TOP")["m1_wide_space_violations"] == 1
    assert figures(path, "--top", "OTHER")["m1_wide_space_violations"] == 0


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def truncated(path):
    data = draw(path, lines(M1, 0.35, 2, 0.215)).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


@pytest.mark.parametrize("make, args", [
    (lambda path: path, ()),
    (garbled, ()),
    (truncated, ()),
    (lambda path: draw(path, [], tops=()), ()),
    (lambda path: draw(path, lines(M1, 0.35, 2, 0.215), tops=("TOP", "OTHER")), ()),
    (lambda path: draw(path, lines(M1, 0.35, 2, 0.215)), ("--top", "NOCELL")),
], ids=["missing", "garbled", "truncated", "no_top", "two_tops", "unknown_top"])
def test_cannot_run(tmp_path, make, args):
    proc = run(make(tmp_path / "bad.gds"), *args)
    assert proc.returncode != 0
    assert proc.stderr.strip()
    assert proc.stdout == ""


def test_strict_fails_only_on_a_violation(tmp_path):
    clean = draw(tmp_path / "clean.gds", nplus(0, 0, 2, 2) + tie(19.9, 0, 21, 2))
    broken = draw(tmp_path / "broken.gds", nplus(0, 0, 2, 2) + tie(22.1, 0, 23, 2))
    assert run(clean, "--strict").returncode == 0
    proc = run(broken, "--strict")
    assert proc.returncode == 1 and "lu_b_violations" in proc.stderr
    assert "lu_b_violations = 1" in proc.stdout
