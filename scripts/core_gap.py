#!/usr/bin/env python3
"""ac gain of the schematic core with the folded core's parts added one at a time, against the folded core."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "netlist" / "naikor_core.spice"
FOLDED = ROOT / "build" / "folded" / "naikor_core.spice"
JUNCTIONS = ("ad", "pd", "as", "ps")

# extracted capacitors by the first listed net that they touch
NETS = ["d2", "d1", "g1", "s1", "other"]


def net_group(nets):
    for group in NETS[:-1]:
        if any(net == group or net.startswith(group + "_") for net in nets):
            return group
    return "other"


def drawn_devices(folded):
    """Junctions of each folded RF device, keyed by its gate and its d1 net, then by terminal net."""
    devices = {}
    for line in folded:
        words = line.split()
        if len(words) > 6 and words[0][0] in "Xx" and words[5] == "sg13_lv_nmos":
            params = dict(word.split("=", 1) for word in words[6:])
            drain, gate, source = words[1:4]
            pair = drain if drain.startswith("d1_") else source
            devices[(gate, pair)] = {drain: [params["ad"], params["pd"]], source: [params["as"], params["ps"]]}
    return devices


def set_param(line, name, value):
    if re.search(rf"\s{name}=\S+", line):
        return re.sub(rf"(\s){name}=\S+", rf"\g<1>{name}={value}", line)
    return f"{line} {name}={value}"


def variant(schematic, folded, pre_layout=False, junctions=False, groups=()):
    devices = drawn_devices(folded)
    lines = []
    for line in schematic:
        words = line.split()
        if len(words) > 5 and words[0].startswith("XM") and words[5] == "sg13_lv_nmos":
            drain, gate, source = words[1:4]
            pair = drain if drain.startswith("d1_") else source
            if junctions:
                drawn = devices[(gate, pair)]
                values = drawn[drain] + drawn[source]
                for name, value in zip(JUNCTIONS, values):
                    line = set_param(line, name, value)
            if pre_layout:
                line = set_param(line, "pre_layout", 0)
        # The extraction ties its floating nets to ground through 1e15 ohm. Those ties come with
        # every part, so that no part leaves a net held by capacitors alone.
        if line.startswith(".ends"):
            for wire in folded:
                words = wire.split()
                if words and words[0][0] in "Rr":
                    lines.append(wire)
                elif words and words[0][0] in "Cc" and net_group(words[1:3]) in groups:
                    lines.append(wire)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder, text, corner, bench):
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "naikor_core.spice"
    core.write_text(text)
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(ROOT / "benches" / f"{bench}.sp"),
                          corner, "-c", str(core), "-o", str(folder / bench)], capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"core_gap: the {bench} run in {folder} failed\n{out.stderr}")
    if bench == "sparam":
        out = subprocess.run([sys.executable, "-m", "naikor_rf.sparam", str(folder / bench / "naikor.s2p")],
                             cwd=ROOT, capture_output=True, text=True)
    name = "gain_db" if bench == "ac" else "s11_max_db"
    found = re.search(rf"^{name}\s*=\s*(\S+)", out.stdout, re.M)
    if not found:
        sys.exit(f"core_gap: no {name} from the {bench} run in {folder}")
    return float(found.group(1))


def gain(folder, text, corner):
    return run(folder, text, corner, "ac")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "core_gap")
    args = parser.parse_args()
    schematic = args.schematic.read_text().splitlines()
    folded = FOLDED.read_text().splitlines()

    # each part alone, then added in turn
    steps = [("pre_layout=0", dict(pre_layout=True)), ("junctions as drawn", dict(junctions=True))]
    steps += [(f"{group} wiring", dict(groups=(group,))) for group in NETS]
    base = gain(args.out / args.corner / "schematic", variant(schematic, folded), args.corner)
    drawn = gain(args.out / args.corner / "folded", "\n".join(folded) + "\n", args.corner)
    gap = drawn - base
    base_s11 = run(args.out / args.corner / "schematic", variant(schematic, folded), args.corner, "sparam")
    drawn_s11 = run(args.out / args.corner / "folded", "\n".join(folded) + "\n", args.corner, "sparam")
    print(f"ac gain at {args.corner}: schematic {base:.3f} dB, folded {drawn:.3f} dB, gap {gap:.3f} dB")
    print(f"S11 at worst in the band: schematic {base_s11:.2f} dB, folded {drawn_s11:.2f} dB\n")
    print("| part | alone (dB) | added in turn (dB) | share of the gap (%) | S11 added in turn (dB) |")
    print("|---|---|---|---|---|")
    kept = {"groups": ()}
    last = base
    for index, (name, change) in enumerate(steps):
        alone = gain(args.out / args.corner / f"alone{index}", variant(schematic, folded, **change), args.corner)
        for key, value in change.items():
            kept[key] = kept["groups"] + value if key == "groups" else value
        added = gain(args.out / args.corner / f"added{index}", variant(schematic, folded, **kept), args.corner)
        s11 = run(args.out / args.corner / f"added{index}", variant(schematic, folded, **kept), args.corner, "sparam")
        share = f"{100 * (added - last) / gap:.0f}" if abs(gap) >= 0.2 else "-"
        print(f"| {name} | {alone:.3f} | {added:.3f} | {share} | {s11:.2f} |")
        last = added
    if abs(last - drawn) > 0.01:
        sys.exit(f"core_gap: every part added gives {last:.3f} dB against the folded core's {drawn:.3f} dB")


if __name__ == "__main__":
    main()
