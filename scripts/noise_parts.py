#!/usr/bin/env python3
"""Shares of the amplifier's excess output noise at 1.9 GHz by part, for the extracted and the schematic core.

Each argument pair is a noise_parts.raw written by the noise bench and the core netlist that the run used.
The bench's source resistor is noiseless, so the shares are of the excess noise (F - 1), not of F.
M1 and M2 cells are told apart by their gate net in the core netlist (g1, or g2 behind RB2).
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from naikor_rf.common import MeasurementError  # noqa: E402
from naikor_rf.noiseshare import read_ascii_raw, sources  # noqa: E402

FREQ = 1.9e9


def roles(core):
    """{instance name in lower case: 'M1' or 'M2'} from the core's MOS lines."""
    found = {}
    for line in Path(core).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "nmos" in fields[5]:
            gate = fields[2]
            found[fields[0].lower()] = {"g1": "M1", "g2": "M2"}.get(gate, f"gate {gate}")
    if not any(role == "M1" for role in found.values()):
        sys.exit(f"noise_parts: no M1 cell on g1 in {core}")
    return found


def part_of(name, role):
    mos = re.match(r"onoise_n\.xdut\.xcore\.(x[^.]+)\.nsg13_lv_nmos_(\w+)", name)
    if mos:
        device = role.get(mos.group(1))
        if device is None:
            sys.exit(f"noise_parts: {mos.group(1)} is not a MOS of the core netlist")
        kind = mos.group(2)
        if kind in ("idid", "ididedge") or kind.startswith("flicker"):
            return f"{device} channel"
        if kind == "rgate":
            return f"{device} gate resistance"
        if kind.startswith("ig"):
            return f"{device} induced gate"
        return f"{device} junctions, bulk and terminal resistances"
    for key, label in ((".xfollow.xrsh.", "gain shunt RSH"), (".xfollow.", "follower (MF, tail, RG, RS)"),
                       (".xlg.", "Lg loss"), (".xls.", "Ls loss"), (".xld.", "Ld loss"),
                       (".xcore.", "RB1 and RB2"), (".xload.", "mixer load")):
        if key in name:
            return label
    return "bias, detector and tester"


def shares(raw, core):
    try:
        total, powers = sources(read_ascii_raw(raw), FREQ, raw)
    except MeasurementError as exc:
        sys.exit(f"noise_parts: {exc}")
    role = roles(core)
    found = {}
    for name, power in powers.items():
        part = part_of(name, role)
        found[part] = found.get(part, 0.0) + power / total
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="LABEL=RAW:CORE, one per column")
    args = parser.parse_args()
    labels, columns = [], []
    for run in args.runs:
        label, _, paths = run.partition("=")
        raw, _, core = paths.partition(":")
        if not (label and raw and core):
            sys.exit(f"noise_parts: expected LABEL=RAW:CORE, got {run}")
        labels.append(label)
        columns.append(shares(raw, core))
    parts = sorted({part for column in columns for part in column}, key=lambda part: -columns[0].get(part, 0))
    print("| part | " + " | ".join(f"{label} (%)" for label in labels) + " |")
    print("|---|" + "---|" * len(labels))
    for part in parts:
        print(f"| {part} | " + " | ".join(f"{100 * column.get(part, 0):.1f}" for column in columns) + " |")
    print("| sum of the listed parts | " + " | ".join(f"{100 * sum(column.values()):.1f}" for column in columns) + " |")


if __name__ == "__main__":
    main()
