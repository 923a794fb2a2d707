#!/usr/bin/env python3
"""Run the core's RF benches and the whole circuit's tone benches through signoff sim, and print their figures."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# (configuration, bench, corners)
RUNS = [("naikor", "model", ["tt"]),
        ("naikor", "detector", ["tt"]),
        ("naikor", "function", ["tt"])] + \
       [("naikor", bench, CORNERS) for bench in ("ac", "noise", "sparam")] + \
       [("naikor_core", "core_noise", CORNERS), ("naikor_follower", "follower", CORNERS)]

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")


def own_config(source, destination):
    """Copy a configuration without its extracted key, so that signoff simulates its own extraction."""
    lines = source.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(r"\s*extracted\s*=", line)]
    if len(kept) == len(lines):
        sys.exit(f"bench_set: {source} has no extracted key")
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("".join(kept))


def run(config, bench, corner, out):
    folder = out / f"{bench}_{corner}"
    timing = out / f"{bench}_{corner}.time"
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    result = subprocess.run(["/usr/bin/time", "-f", "%e %U %S", "-o", str(timing), *command],
                            capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures.update(pair.split("=", 1) for pair in match.group(3).split(", ") if "=" in pair)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    wall, user, system = (float(word) for word in timing.read_text().split()[-3:])
    return bench, corner, result.returncode, figures, rows, wall, user + system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, required=True, help="folder of naikor.toml and the drawn blocks' configurations")
    parser.add_argument("--out", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--own", action="store_true", help="copy signoff/*.toml into --config without the extracted key first")
    parser.add_argument("--only", nargs="*", help="benches to run, default all")
    parser.add_argument("--copy-only", action="store_true", help="make the copies of --own and run nothing")
    args = parser.parse_args()

    if args.own:
        for name in ("naikor", "naikor_core", "naikor_follower"):
            own_config(Path("signoff") / f"{name}.toml", args.config / f"{name}.toml")
    if args.copy_only:
        return
    if not args.out:
        parser.error("--out is needed to run")

    jobs = [(args.config / f"{config}.toml", bench, corner, args.out)
            for config, bench, corners in RUNS for corner in corners
            if not args.only or bench in args.only]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    failed = 0
    print("| bench | corner | figures | wall s | CPU s |")
    print("|---|---|---|---|---|")
    for bench, corner, code, figures, rows, wall, cpu in results:
        text = ", ".join(f"{name}={value}" for name, value in figures.items()) or "no figures"
        if code or not figures:
            failed += 1
            text += f" (exit {code}, see {args.out}/{bench}_{corner}/sim.log)"
        print(f"| {bench} | {corner} | {text} | {wall:.0f} | {cpu:.0f} |")

    # every row the runs judged, and a run with a row not met fails
    print()
    for bench, corner, _, _, rows, _, _ in results:
        for row in rows:
            print(f"{bench} {corner}: {row}")
            if not re.match(r"row \S+, met\b", row):
                failed += 1
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
