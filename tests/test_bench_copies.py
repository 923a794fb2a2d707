"""The core_noise bench copies the amplifier's lumped inductors and the bias blocks' feed
devices; these tests hold the copies equal to the sources, so that a retrim reaches both."""

import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "core_noise.sp"


def spice_params(path):
    """{instance name in lower case: {parameter: value}} from a SPICE file's instance lines."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found[fields[0].lower()] = dict(field.split("=", 1) for field in fields if "=" in field)
    return found


def schematic_params(path, name):
    """{parameter: value} of one device of an xschem schematic."""
    match = re.search(r"\{name=" + re.escape(name) + r"\n(.*?)\}", path.read_text(), re.DOTALL)
    assert match, f"{name} is not in {path.name}"
    return dict(line.split("=", 1) for line in match.group(1).splitlines() if "=" in line)


@pytest.mark.parametrize("name", ["xlg", "xls", "xld"])
def test_lumped_inductors_are_the_amplifiers(name):
    top = spice_params(REPO / "spice" / "naikor.spice")
    assert spice_params(BENCH)[name]["l"] == top[name]["l"]


@pytest.mark.parametrize("name", ["xwg", "xws"])
def test_estimated_wires_are_the_amplifiers(name):
    top = spice_params(REPO / "spice" / "naikor.spice")[name]
    bench = spice_params(BENCH)[name]
    assert (bench["r"], bench["c"]) == (top["r"], top["c"])


@pytest.mark.parametrize("copy, block, name", [
    ("xmfol", "naikor_bias_dac", "MFOL"),
    ("xmfolon", "naikor_bias_dac", "MFOLON"),
    ("xmrep2", "naikor_cascode_bias", "MREP2"),
    ("xmrep1", "naikor_cascode_bias", "MREP1"),
    ("xrdiode", "naikor_cascode_bias", "RDIODE"),
])
def test_bias_feed_devices_are_the_blocks(copy, block, name):
    bench = spice_params(BENCH)[copy]
    source = schematic_params(REPO / "xschem" / f"{block}.sch", name)
    for key in ("w", "l", "ng", "b"):
        if key in source:
            assert bench[key] == source[key], f"{copy} {key}"
