"""Known answers for the asleep current's split by block."""
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import asleep_split  # noqa: E402

BENCH = (REPO / "benches" / "powerdown.sp").read_text()
TOP = (REPO / "spice" / "naikor.spice").read_text()


def test_every_block_gets_its_own_meters():
    deck = asleep_split.split_deck(TOP + BENCH)
    assert "xfollow vdd_follow vss_follow d2" in deck
    assert "xenable vdd_enable vss_enable en test_en iref_pin" in deck
    assert "vsup_core vdd vdd_core 0" in deck
    assert "vgnd_core vss_core vss 0" in deck
    assert "vgnd_ld" not in deck
    assert "vpin_iref iref iref_pin 0" in deck
    assert deck.count("meas tran m") == len(asleep_split.meters()) + 1
    assert 'echo "vsup_follow_na = $&m' in deck


def test_a_deck_without_the_blocks_fails():
    with pytest.raises(ValueError):
        asleep_split.split_deck(BENCH)


def test_a_deck_that_is_not_a_powerdown_deck_fails():
    with pytest.raises(ValueError):
        asleep_split.split_deck(TOP + "* no meter here\n.end\n")
