#!/usr/bin/env python3
"""Run each block's shortest bench once at every crossing, or the two-tone run at given corners."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from blocksim import CROSSINGS  # noqa: E402

CORE = ROOT / "build" / "folded" / "naikor_core.spice"
OUT = ROOT / "build" / "crossings"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

NOISE_SHARE = ["--group", "core_rgate_share_pct=[.]xdut[.]xcore[.].*_rgate$",
               "--group", "follower_rgate_share_pct=[.]xdut[.]xfollow[.].*_rgate$"]

# bench: post-processing commands, run in the run folder, and the figures that they print
POSTS = {
    "noise": ([["-m", "naikor_rf.nf", "noise.txt", "--freq", "1.9e9"],
               ["-m", "naikor_rf.noiseshare", "noise_parts.raw", "--freq", "1.9e9", *NOISE_SHARE]],
              ["nf_db", "core_rgate_share_pct", "follower_rgate_share_pct"]),
    "sparam": ([["-m", "naikor_rf.sparam", "naikor.s2p"]], ["s11_max_db", "k_min", "delta_max"]),
}

# a figure that a row of the specification bounds takes that row's limit from the project's
# copy of the limits (stretch rows aside); the others carry the budget that the design set itself
SPEC, BUDGET = "spec", "budget"


def spec_limits():
    """{figure: (SPEC, lowest, highest)} from signoff/naikor.limits.toml."""
    with open(ROOT / "signoff" / "naikor.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    limits = {}
    for row in rows:
        if row.get("stretch"):
            continue
        figure = row["figure"].split(".")[-1]
        limit = (SPEC, row.get("min"), row.get("max"))
        if limits.setdefault(figure, limit) != limit:
            sys.exit(f"crossings: rows of the specification bound {figure} differently")
    return limits


# figure: (unit, format, budget); a check is (kind, lowest, highest), either bound may be None
KNOWN = {
    "gain_db": ("dB", ".2f", None),
    "gain_low_db": ("dB", ".2f", None),
    "gain_high_db": ("dB", ".2f", None),
    "nf_db": ("dB", ".2f", None),
    "core_rgate_share_pct": ("%", ".1f", None),
    "follower_rgate_share_pct": ("%", ".1f", None),
    "s11_max_db": ("dB", ".1f", None),
    "k_min": ("", ".1f", None),
    "delta_max": ("", ".2f", None),
    "dac_code0_ua": ("uA", ".2f", None),
    "dac_code7_ua": ("uA", ".2f", None),
    "dac_max_error_lsb": ("LSB", ".3f", None),
    "dac_min_step_lsb": ("LSB", ".3f", None),
    "irep_max_error_lsb": ("LSB", ".3f", None),
    "m1_code0_ma": ("mA", ".3f", None),
    "m1_code4_ma": ("mA", ".3f", None),
    "m1_code7_ma": ("mA", ".3f", None),
    "code0_vs_rule": ("", ".3f", (BUDGET, 0.95, 1.05)),
    "code7_vs_rule": ("", ".3f", (BUDGET, 0.95, 1.05)),
    "m1_margin_code0_mv": ("mV", ".1f", (BUDGET, 70, 130)),
    "m1_margin_code4_mv": ("mV", ".1f", (BUDGET, 70, 130)),
    "m1_margin_code7_mv": ("mV", ".1f", (BUDGET, 70, 130)),
    "vb2_below_vdd_code0_mv": ("mV", ".0f", (BUDGET, 100, None)),
    "vb2_below_vdd_code4_mv": ("mV", ".0f", (BUDGET, 100, None)),
    "vb2_below_vdd_code7_mv": ("mV", ".0f", (BUDGET, 100, None)),
    "irep_source_vds_code7_mv": ("mV", ".0f", (BUDGET, 200, None)),
    "step_mv": ("mV", ".1f", None),
    "pin_at_entry_mv": ("mV", ".0f", None),
    "code0_level_mv": ("mV", ".1f", None),
    "code7_level_mv": ("mV", ".1f", None),
    "rf_out_rest_mv": ("mV", ".0f", None),
    "tail_least_vds_mv": ("mV", ".0f", (BUDGET, 100, None)),
    "tran_gain_db": ("dB", ".2f", None),
    "im3_low_dbc": ("dBc", ".1f", None),
    "im3_high_dbc": ("dBc", ".1f", None),
    "iip3_dbm": ("dBm", ".2f", None),
}
LIMITS = spec_limits()


def check_of(name):
    """The specification's limit on a figure, else the design's budget, else None."""
    return LIMITS.get(name) or KNOWN.get(name, ("", "", None))[2]


TWOTONE = ["im3_low_dbc", "im3_high_dbc", "iip3_dbm"]

# longest first, so that the pool ends together
BENCHES = ["detector", "function", "bias", "sparam", "noise", "ac"]
SHOWN = ["ac", "noise", "sparam", "bias", "detector", "function"]


def deck_figures(bench, deck):
    """Names that a deck prints: its echo lines, or its meas lines where it echoes nothing."""
    text = deck.read_text()
    echoed = re.findall(r'^\s*echo\s+"(\w+)\s*=', text, re.MULTILINE)
    measured = re.findall(r"^\s*meas\s+\w+\s+(\w+)", text, re.MULTILINE)
    return (echoed or measured) + POSTS.get(bench, ([], []))[1]


def figures_in(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found[match.group(1)] = math.nan
    return found


def blocksim(bench, corner, folder, options):
    """Run one bench through scripts/blocksim.py; return (figures, failure, expected)."""
    deck = ROOT / "benches" / f"{bench}.sp"
    command = [sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), corner,
               "-o", str(folder), *options]
    (folder / "run.sp").unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    # the deck as it ran names the figures, since the bench may be edited while the pool runs
    ran = folder / "run.sp"
    expected = deck_figures(bench, ran if ran.is_file() else deck)
    if result.returncode != 0:
        return {}, f"ngspice failed, see {folder.relative_to(ROOT)}/run.log", expected
    return figures_in(result.stdout), None, expected


def run_bench(bench, crossing):
    """Return (figures, failure, expected): the failure is a short reason, or None."""
    folder = OUT / f"{bench}-{crossing}"
    found, failure, expected = blocksim(bench, crossing, folder, ["-c", str(CORE)])
    if failure:
        return found, failure, expected

    for post in POSTS.get(bench, ([], []))[0]:
        result = subprocess.run([sys.executable, *post], capture_output=True, text=True, cwd=folder,
                                env=dict(os.environ, PYTHONPATH=str(ROOT)))
        if result.returncode != 0:
            reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
            return found, f"{post[1]} failed: {reason}", expected
        found.update(figures_in(result.stdout))
    return found, None, expected


def run_twotone(corner):
    """Run `make twotone` at one corner with the extract already done by the caller."""
    log = ROOT / "build" / "twotone" / f"{corner}.log"
    # The outer make's jobserver is not passed down, so its flags are dropped.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-s", "--no-print-directory",
               "-o", "netlist", "-o", "layout", "-o", "extract", "twotone", f"CORNER={corner}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)
    log.write_text(result.stdout + result.stderr)
    failure = f"make twotone failed, see {log.relative_to(ROOT)}" if result.returncode != 0 else None
    return figures_in(result.stdout), failure, TWOTONE


def bounds(check):
    kind, lowest, highest = check
    if lowest is not None and highest is not None:
        return f"{kind}: {lowest:g} to {highest:g}"
    if lowest is not None:
        return f"{kind}: at least {lowest:g}"
    return f"{kind}: at most {highest:g}"


def cell(value, spec, check, misses, where):
    text = format(value, spec)
    if check:
        _, lowest, highest = check
        if (lowest is not None and value < lowest) or (highest is not None and value > highest):
            misses.append((check[0], where, text))
            return f"**{text}** miss"
    return text


def table(title, columns, results, out):
    """Print one table: a row per figure, a column per corner or crossing."""
    misses, failures = [], []
    rows = list(dict.fromkeys(name for column in columns for name in results[column][2]))
    print(f"### {title}\n", file=out)
    print("| figure | unit | " + " | ".join(columns) + " | limit |", file=out)
    print("|---|---|" + "---|" * len(columns) + "---|", file=out)
    for name in rows:
        unit, spec, _ = KNOWN.get(name, ("", ".4g", None))
        check = check_of(name)
        cells = []
        for column in columns:
            found, failure, _ = results[column]
            value = found.get(name)
            if value is None or not math.isfinite(value):
                cells.append("FAILED")
                failures.append(f"{title}, {column}: {failure or f'{name} not printed or not a number'}")
            else:
                cells.append(cell(value, spec, check, misses, f"{title}, {column}, {name}"))
        limit = bounds(check) if check else ""
        print(f"| {name} | {unit} | " + " | ".join(cells) + f" | {limit} |", file=out)
    print(file=out)
    return misses, sorted(set(failures))


def report(tables, out):
    misses, failures = [], []
    for title, columns, results in tables:
        found_misses, found_failures = table(title, columns, results, out)
        misses += found_misses
        failures += found_failures

    if misses:
        print("Rows and budgets missed:\n", file=out)
        for kind, where, value in misses:
            print(f"- {kind}, {where} = {value}", file=out)
        print(file=out)
    closing(failures, out)
    return failures


def closing(failures, out):
    """Print the runs that failed and the CPU time of all the runs."""
    if failures:
        print("Runs that failed:\n", file=out)
        for failure in failures:
            print(f"- {failure}", file=out)
        print(file=out)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the runs: {(used.ru_utime + used.ru_stime) / 60:.1f} min.", file=out)


def crossings(jobs, out):
    if not CORE.is_file():
        sys.exit(f"crossings: no extracted core at {CORE.relative_to(ROOT)}, run make fold")
    OUT.mkdir(parents=True, exist_ok=True)
    names = [crossing["name"] for crossing in CROSSINGS]
    work = [(bench, name) for bench in BENCHES for name in names]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(work, pool.map(lambda item: run_bench(*item), work)))

    print("# Crossings\n", file=out)
    print("Every block's shortest bench was run once at each crossing outside the locked corners, with "
          "the extracted naikor_core and the other blocks as schematics. A spec limit is a row of the "
          "specification, and a budget is the headroom that the design set itself. M1's VDS less VDSAT is "
          "held to 100 mV within 30 mV, and codes 0 and 7 to I(code) within 5 %. Where a deck echoes its "
          "figures, its meas lines are steps toward them and are left out.\n", file=out)
    print("| crossing | process | vdd (V) | temp (C) | res, cap, hbt |", file=out)
    print("|---|---|---|---|---|", file=out)
    for crossing in CROSSINGS:
        passives = ", ".join(dict.fromkeys(crossing[part] for part in ("res", "cap", "hbt")))
        print(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} | {crossing['temp']} | "
              f"{passives} |", file=out)
    print(file=out)
    tables = [(bench, names, {name: done[(bench, name)] for name in names}) for bench in SHOWN]
    return report(tables, out)


def twotone(corners, jobs, out):
    if not CORE.is_file():
        sys.exit(f"crossings: no extracted core at {CORE.relative_to(ROOT)}, run make fold")
    (ROOT / "build" / "twotone").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(corners, pool.map(run_twotone, corners)))

    print("# Two-tone intercept at the corners\n", file=out)
    print("Two -30 dBm tones at 1.895 and 1.905 GHz drive the whole amplifier from a supply ramp, with the "
          "extracted naikor_core, and the products at rf_out are read from 1.1 to 1.3 us. The IIP3 is "
          "taken from the larger of the two IM3 products.\n", file=out)
    return report([("twotone", corners, done)], out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs side by side (default 4)")
    parser.add_argument("--twotone", nargs="+", metavar="CORNER",
                        help="run make twotone at these corners in place of the crossings")
    args = parser.parse_args()

    if args.twotone:
        failures = twotone(args.twotone, args.jobs, sys.stdout)
    else:
        failures = crossings(args.jobs, sys.stdout)
    sys.stdout.flush()
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
