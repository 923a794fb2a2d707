#!/usr/bin/env python3
"""Split the asleep supply current by block, from a powerdown deck that signoff has written."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

BLOCKS = ["xcore", "xdac", "xrep", "xfollow", "xdetect", "xenable", "xld"]
WINDOW = ("0.5u", "1u")


def meters():
    """(block name, meter, the block's own supply node) for every block supply and the iref pin."""
    found = []
    for block in BLOCKS:
        name = block[1:]
        found.append((name, f"vsup_{name}", "vdd"))
        if block != "xld":
            found.append((name, f"vgnd_{name}", "vss"))
    return found


def split_deck(text):
    out = []
    inside = False
    placed = set()
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "naikor"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            for name, meter, supply in meters():
                own = f"{supply}_{name}"
                out.append(f"{meter} vdd {own} 0" if supply == "vdd" else f"{meter} {own} vss 0")
            out.append("vpin_iref iref iref_pin 0")
            inside = False
        elif inside and words and words[0] in BLOCKS:
            name = words[0][1:]
            nodes = [f"vdd_{name}" if n == "vdd" else f"vss_{name}" if n == "vss" else
                     "iref_pin" if n == "iref" else n for n in words[1:]]
            line = " ".join([words[0]] + nodes)
            placed.add(words[0])
        out.append(line)
    missing = sorted(set(BLOCKS) - placed)
    if missing:
        raise ValueError(f"the deck's naikor subcircuit has no {', '.join(missing)}")
    if "save i(vmeter)" not in text or "let awake = $awake_value" not in text:
        raise ValueError("not a powerdown deck: no supply meter or awake figure")
    text = "\n".join(out) + "\n"

    # per-block meters in the bench's own asleep window
    probes = [f"i(v.xdut.{meter})" for _, meter, _ in meters()] + ["i(v.xdut.vpin_iref)"]
    measures = []
    for index, probe in enumerate(probes):
        label = re.sub(r"[^a-z_]", "", probe.replace("i(v.xdut.", "").replace(")", ""))
        measures.append(f"meas tran m{index} avg {probe} from={WINDOW[0]} to={WINDOW[1]}\n"
                        f"let m{index}_na = m{index}*1e9\n"
                        f"echo \"{label}_na = $&m{index}_na\"")
    text = re.sub(r"save i\(vmeter\)", "save i(vmeter) " + " ".join(probes), text)
    text = text.replace("let awake = $awake_value", "\n".join(measures) + "\nlet awake = $awake_value")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path, help="run.sp of a signoff powerdown run")
    parser.add_argument("--out", type=Path, required=True, help="folder for the split deck and its log")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    deck = args.out / "split.sp"
    try:
        deck.write_text(split_deck(args.deck.read_text()))
    except ValueError as error:
        sys.exit(f"asleep_split: {error}")
    (args.out / "cells.spice").write_text((args.deck.parent / "cells.spice").read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=args.out, capture_output=True, text=True)
    (args.out / "split.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if re.match(r"^\w+ ?= ?", line)]
    if result.returncode or not any(line.startswith("asleep_ua") for line in figures):
        sys.exit(f"split deck failed, see {args.out / 'split.log'}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
