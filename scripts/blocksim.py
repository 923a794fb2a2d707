#!/usr/bin/env python3
"""Run a deck that signoff does not list, or a bench at a crossing outside the locked corners."""
import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "naikor.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"


# crossings that the locked corners leave out, run once outside CI
CROSSINGS = [
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_hot_low_wcs", "process": "ff", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_low_bcs", "process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]


def corner_table():
    with open(LIMITS, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    corners.update({c["name"]: c for c in CROSSINGS})
    return corners


def own_includes(lines):
    """Project paths that the deck includes itself, resolved from the project root."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            lines[index] = f".include {ROOT / words[1]}\n"
            found.append((ROOT / words[1]).resolve())
    return found


def header(corner, params, skip, cells=(), seed=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = MODELS.replace("$PDK_ROOT", pdk)
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    # a mismatch sample reads the _mismatch section of each kit library, as signoff does
    twin = "" if seed is None else "_mismatch"
    lines = [
        f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{twin}",
        f".lib {models}/cornerMOShv.lib mos_{process}{twin}",
        f".lib {models}/cornerRES.lib res_{res}{twin}",
        f".lib {models}/cornerCAP.lib cap_{cap}{twin}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{twin}",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".param {key}={value}" for key, value in params]
    replaced = {Path(cell).stem: Path(cell).resolve() for cell in cells}
    for netlist in sorted((ROOT / "build" / "netlist").glob("*.spice")):
        lines.append(f".include {replaced.pop(netlist.stem, netlist)}")
    lines += [f".include {netlist}" for netlist in replaced.values()]
    for source in sorted((ROOT / "spice").glob("*.spice")):
        if source.resolve() not in skip:
            lines.append(f".include {source}")
    lines.append(f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("-p", "--param", action="append", default=[],
                        help="extra .param, as NAME=VALUE")
    parser.add_argument("-o", "--out", help="run folder (default build/blocks/DECK-CORNER)")
    parser.add_argument("-c", "--cell", action="append", default=[],
                        help="netlist that stands in for build/netlist/ of the same name (sweeps)")
    parser.add_argument("--seed", type=int,
                        help="mismatch sample: the kit's mismatch models, drawn with this seed (1 or more)")
    args = parser.parse_args()
    if args.seed is not None and args.seed < 1:
        sys.exit("blocksim: --seed must be 1 or more")

    corners = corner_table()
    if args.corner not in corners:
        sys.exit(f"blocksim: no corner {args.corner} in {LIMITS.name}")
    params = [tuple(p.split("=", 1)) for p in args.param]
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"blocksim: no deck {args.deck}")

    tag = "-".join([deck.stem, args.corner] + [f"{k}{v}" for k, v in params]
                   + ([] if args.seed is None else [f"seed{args.seed}"]))
    run = Path(args.out) if args.out else ROOT / "build" / "blocks" / tag
    run.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    # the deck's own title line stays first
    body = deck.read_text().splitlines(keepends=True)
    skip = own_includes(body)
    text = body[0] + header(corners[args.corner], params, skip, args.cell, args.seed) + "".join(body[1:])
    (run / "run.sp").write_text(text)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                            capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout)
    failed = result.returncode != 0 or "Error" in result.stdout + result.stderr
    if failed:
        print(result.stderr, file=sys.stderr)
        sys.exit(f"blocksim: ngspice failed, see {run / 'run.log'}")


if __name__ == "__main__":
    main()
