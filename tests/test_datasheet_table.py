"""Known answers for the datasheet's characteristics table."""

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "scripts"))
import datasheet_table  # noqa: E402

GAIN = {"name": "gain", "figure": "ac.gain_db", "min": 10}
NOISE = {"name": "noise_figure", "figure": "noise.nf_db", "max": 4.5}
ERROR = {"name": "model_gain_error", "figure": "model.gain_error_db", "min": -0.5, "max": 0.5}


def rows(*pairs):
    return [{"row": "x", "where": where, "value": str(value), "unit": "dB"} for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit(order):
    found = rows(("tt", 18.0), ("ss_cold", 19.2), ("ff_cold", 17.3))[::order]
    gain = datasheet_table.summarise(found, GAIN)
    assert gain["worst"] == (17.3, "ff_cold")
    assert gain["typical"] == 18.0
    noise = datasheet_table.summarise(found, NOISE)
    assert noise["worst"] == (19.2, "ss_cold")
    assert noise["least"] == (17.3, "ff_cold")


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_limit_takes_the_largest_error(order):
    found = rows(("tt", 0.1), ("ss_hot", -0.3), ("ff_cold", 0.2))[::order]
    assert datasheet_table.summarise(found, ERROR)["worst"] == (-0.3, "ss_hot")


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("gain;tt;17.9\n")
    with pytest.raises(ValueError):
        datasheet_table.table(bad, REPO / "signoff" / "naikor.limits.toml")


def test_no_values_fail():
    with pytest.raises(ValueError):
        datasheet_table.summarise([], GAIN)
