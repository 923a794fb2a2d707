#!/usr/bin/env python3
"""CPU minutes of every sign-off run, by bench and corner, from a watch of /proc while CI runs."""
import argparse
import csv
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")

# a run's folder under build/signoff/NAME: spec/BENCH/CORNER or faults/FAULT/...
RUN_FOLDER = re.compile(r"/build/signoff/(?P<config>[^/]+)/(?P<check>spec|faults)/(?P<rest>[^/]+(?:/[^/]+)?)")


def processes(root):
    """(pid, start, folder, cpu seconds) of every process whose folder lies under root."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        if not folder.startswith(root):
            continue
        # the command name may hold spaces, so split after its closing parenthesis
        fields = stat[stat.rindex(")") + 2:].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        yield int(entry.name), int(fields[19]), folder, cpu


def watch(root, out, period, stop_file):
    seen = {}
    while not stop_file.exists():
        for pid, start, folder, cpu in processes(root):
            seen[(pid, start)] = (folder, cpu)
        time.sleep(period)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "start", "folder", "cpu_s"])
        for (pid, start), (folder, cpu) in sorted(seen.items()):
            writer.writerow([pid, start, folder, f"{cpu:.2f}"])


def summary(samples):
    runs = defaultdict(float)
    other = 0.0
    with open(samples) as handle:
        for row in csv.DictReader(handle):
            match = RUN_FOLDER.search(row["folder"])
            if match:
                runs[(match["config"], match["check"], match["rest"])] += float(row["cpu_s"])
            else:
                other += float(row["cpu_s"])
    print("| configuration | check | run | CPU min |")
    print("|---|---|---|---|")
    for (config, check, rest), cpu in sorted(runs.items()):
        print(f"| {config} | {check} | {rest} | {cpu / 60:.1f} |")
    print(f"| (elsewhere under the clone) | | | {other / 60:.1f} |")
    print(f"| all | | | {(sum(runs.values()) + other) / 60:.1f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="verb", required=True)
    start = sub.add_parser("watch", help="sample until the stop file appears")
    start.add_argument("root", help="the clone whose processes count")
    start.add_argument("out", type=Path)
    start.add_argument("--stop", type=Path, required=True)
    start.add_argument("--period", type=float, default=2.0)
    table = sub.add_parser("table", help="CPU minutes by run from a watch's samples")
    table.add_argument("samples", type=Path)
    args = parser.parse_args()
    if args.verb == "watch":
        watch(os.path.realpath(args.root), args.out, args.period, args.stop)
    else:
        summary(args.samples)


if __name__ == "__main__":
    sys.exit(main())
