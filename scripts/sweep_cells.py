#!/usr/bin/env python3
"""Noise figure of the whole amplifier at tt against the number of RF cells in M1, M2 and MF."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from naikor_rf.nf import nf_db_from_file  # noqa: E402

CORNER = "tt"
NETLIST = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "sweeps" / "cells"

# device: instance prefix, netlist, terminals, total fingers, splits to try
DEVICES = {
    "M1": ("naikor_core", "d1 g1 s1 vss", 70, [1, 2, 5, 7, 10, 14, 35]),
    "M2": ("naikor_core", "d2 g2 d1 vss", 60, [1, 2, 5, 10, 20]),
    "MF": ("naikor_follower", "vdd gate rf_out vss", 40, [1, 2, 4, 5, 8]),
}
CHOSEN = {"M1": 10, "M2": 10, "MF": 5}

RG_DECK = """\
* gate resistance of one RF cell against its finger count
vd d 0 0.3
vg g 0 0.5
{cells}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def row_of(prefix, nodes, fingers, cells, rfmode=1):
    per_cell = fingers // cells
    return [f"X{prefix}_{index + 1} {nodes} sg13_lv_nmos w={per_cell * 10}u l=0.13u ng={per_cell} m=1 "
            f"rfmode={rfmode}" for index in range(cells)]


def variant(splits, rfmode=1):
    """Core and follower netlists with the given splits. The d1 straps are joined into one
    net here, which changes nothing while every pair is equal, and lets M1 and M2 differ."""
    texts = {}
    for cell in ("naikor_core", "naikor_follower"):
        lines = []
        for line in (NETLIST / f"{cell}.spice").read_text().splitlines():
            if re.match(r"XCW\d+ d1_\d+ ", line):
                continue
            if re.match(r"X(M1|M2|MF)(_\d+|\[\d+\]) ", line):
                continue
            lines.append(re.sub(r"\bd1_\d+\b", "d1", line))
        at = next(index for index, line in enumerate(lines) if line.startswith(".subckt")) + 2
        for prefix, (owner, nodes, fingers, _) in DEVICES.items():
            if owner == cell:
                lines[at:at] = row_of(prefix, nodes, fingers, splits[prefix], rfmode)
        if cell == "naikor_core":
            lines.insert(at, "XCWD1 d1 vss cparasitic C=5f")
        texts[cell] = "\n".join(lines) + "\n"
    return texts


def noise_figure(name, texts):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    args = [sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(ROOT / "benches" / "noise.sp"), CORNER,
            "-o", str(folder / "run")]
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
        args += ["-c", str(folder / f"{cell}.spice")]
    out = subprocess.run(args, capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"sweep_cells: {name} failed\n{out.stderr}")
    return nf_db_from_file(folder / "run" / "noise.txt", 1.9e9, 50.0)


def gate_resistance(finger_counts):
    """The model's gate resistance of one cell of each finger count, from its operating point."""
    cells = "\n".join(f"x{n} d g 0 0 sg13_lv_nmos w={n * 10}u l=0.13u ng={n} m=1 rfmode=1" for n in finger_counts)
    prints = "\n".join(f'echo "rg{n} = $&@n.x{n}.nsg13_lv_nmos[rg]"' for n in finger_counts)
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / "rg.sp"
    deck.write_text(RG_DECK.format(cells=cells, prints=prints))
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), CORNER,
                          "-o", str(OUT / "rg")], capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"sweep_cells: gate resistance run failed\n{out.stderr}")
    found = dict(re.findall(r"^rg(\d+) = (\S+)", out.stdout, re.M))
    if len(found) != len(finger_counts):
        sys.exit(f"sweep_cells: gate resistance missing in\n{out.stdout}")
    return {int(n): float(value) for n, value in found.items()}


def main():
    fingers = {total // cells for _, _, total, splits in DEVICES.values() for cells in splits}
    rg = gate_resistance(sorted(fingers))

    print("| device | cells | fingers a cell | model Rg a cell (ohm) | row Rg (ohm) | NF at tt (dB) |")
    print("|---|---|---|---|---|---|")
    for prefix, (_, _, total, splits) in DEVICES.items():
        for cells in splits:
            splits_now = dict(CHOSEN, **{prefix: cells})
            name = "_".join(f"{key.lower()}x{value}" for key, value in splits_now.items())
            nf = noise_figure(name, variant(splits_now))
            per_cell = total // cells
            print(f"| {prefix} | {cells} | {per_cell} | {rg[per_cell]:.1f} | {rg[per_cell] / cells:.2f} | {nf:.2f} |")

    plain = noise_figure("plain_model", variant(CHOSEN, rfmode=0))
    print(f"plain_model_nf_db = {plain:.3f}")


if __name__ == "__main__":
    main()
