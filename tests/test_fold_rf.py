"""Known answers for scripts/fold_rf.py on two hand-made cells."""

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))

from fold_rf import FoldError, fold, kit_junctions, value  # noqa: E402

CASE = (REPO / "tests" / "cases" / "fold_two_cells.spice").read_text()


def devices(lines):
    folded = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "rfmode=1" in words:
            params = dict(word.split("=", 1) for word in words[6:])
            folded[words[0]] = (words[1:4], {key: params[key] for key in ("w", "l", "ng")},
                                {words[1]: (value(params["ad"]), value(params["pd"])),
                                 words[3]: (value(params["as"]), value(params["ps"]))})
    return folded


def close(pair, want):
    return pair == pytest.approx(want, rel=1e-9)


def test_two_cells():
    lines, count, fingers = fold(CASE)
    assert (count, fingers) == (2, 7)
    folded = devices(lines)
    assert set(folded) == {"X0", "X4"}

    # odd cell: both sides as the kit gives a 3-finger device of 6 um
    nets, sizes, junctions = folded["X0"]
    assert nets[1] == "ga" and set(nets[::2]) == {"da", "s"}
    assert sizes == {"w": "6u", "l": "0.13u", "ng": "3"}
    assert close(junctions["da"], (1.44e-12, 9.44e-6))
    assert close(junctions["s"], (1.44e-12, 9.44e-6))

    # even cell: mid holds both ends, so it gets the kit's outer junction
    nets, sizes, junctions = folded["X4"]
    assert sizes == {"w": "4u", "l": "0.13u", "ng": "4"}
    assert close(junctions["mid"], (1.06e-12, 8.12e-6))
    assert close(junctions["out"], (0.76e-12, 5.52e-6))


def test_kit_formulas():
    outer, inner = kit_junctions(4e-6, 4)
    assert close(outer, (1.06e-12, 8.12e-6)) and close(inner, (0.76e-12, 5.52e-6))
    assert all(close(side, (1.44e-12, 9.44e-6)) for side in kit_junctions(6e-6, 3))


def test_other_lines_kept():
    lines, _, _ = fold(CASE)
    kept = [line for line in lines if not line.startswith("*") and "rfmode=1" not in line]
    assert kept == [".subckt fold_two_cells out mid s ga gb vss", "X3 vb ga vss rppd l=3.6u w=0.5u",
                    "Cw0 da out 1.5e-15", "Cw1 ga vss 2.25e-15", ".ends"]


def test_missing_finger_fails():
    broken = "\n".join(line for line in CASE.splitlines() if not line.startswith("X5 "))
    with pytest.raises(FoldError, match="junctions"):
        fold(broken)


def test_unequal_fingers_fail():
    with pytest.raises(FoldError, match="width"):
        fold(CASE.replace("w=1u l=0.13u pre_layout=0 rfmode=1\nX6", "w=1.2u l=0.13u pre_layout=0 rfmode=1\nX6"))


def test_folded_netlist_fails():
    lines, _, _ = fold(CASE)
    with pytest.raises(FoldError, match="not a single finger"):
        fold("\n".join(lines))


def test_shorted_dummy_dropped():
    dummy = "X8 vss vss vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0.85n ps=3.6m w=10u l=0.13u pre_layout=0"
    lines, count, fingers = fold(CASE.replace(".ends", dummy + "\n.ends"))
    assert (count, fingers) == (2, 7)
    assert not any(line.startswith("X8 ") for line in lines)
    assert "* shorted dummy dropped: X8 on vss" in lines


def test_row_of_equal_cells():
    # two 3-finger cells of 2 um fingers on the same nets, as the follower's MF row extracts
    (area, perimeter), _ = kit_junctions(6e-6, 3)
    finger = (f"ad={area / 3 * 1e12:.6g}p pd={perimeter / 3 * 1e6:.6g}u "
              f"as={area / 3 * 1e12:.6g}p ps={perimeter / 3 * 1e6:.6g}u w=2u l=0.13u pre_layout=0 rfmode=1")
    text = "\n".join([".subckt row d g s b"]
                     + [f"X{k} d g s b sg13_lv_nmos {finger}" for k in range(6)]
                     + [".ends row"])
    lines, count, fingers = fold(text)
    assert (count, fingers) == (2, 6)
    folded = devices(lines)
    assert set(folded) == {"X0", "X3"}
    for nets, sizes, junctions in folded.values():
        assert sizes == {"w": "6u", "l": "0.13u", "ng": "3"}
        assert junctions["d"] == pytest.approx((area, perimeter), rel=1e-5)
        assert junctions["s"] == pytest.approx((area, perimeter), rel=1e-5)
