#!/usr/bin/env python3
"""Mismatch of the bias chain, the bias DAC or the detector at tt over fixed seeds, with the extracted or the
schematic core and the extracted netlists of the other drawn blocks."""
import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from crossings import KNOWN, SPEC, blocksim, check_of, closing  # noqa: E402

CORE = ROOT / "build" / "folded" / "naikor_core.spice"
OUT = ROOT / "build" / "mismatch"
CORNER = "tt"

# figure: worse when "low", "high", "nominal" or farther from a value; bias figures not listed are "low"
WORSE = {
    "code0_vs_rule": 1.0,
    "code7_vs_rule": 1.0,
    "pin_at_entry_mv": "nominal",
    "code0_level_mv": "nominal",
    "code7_level_mv": "nominal",
    "dac_max_error_lsb": "high",
    "irep_max_error_lsb": "high",
    "dac_code0_ua": "nominal",
    "dac_code7_ua": "nominal",
}

BIAS_SAMPLE = ["m1_code0_ma", "m1_code4_ma", "m1_code7_ma", "code0_vs_rule", "code7_vs_rule",
               "m1_margin_code0_mv", "m1_margin_code4_mv", "m1_margin_code7_mv",
               "vb2_below_vdd_code0_mv", "vb2_below_vdd_code4_mv", "vb2_below_vdd_code7_mv"]


def run(bench, seed, schematic, blocks):
    """Return (figures, failure, expected) of one sample; seed None is the nominal run."""
    folder = OUT / (bench + ("-schematic" if schematic else "")) / ("nominal" if seed is None else f"seed{seed}")
    options = ([] if schematic else ["-c", str(CORE)]) + [word for block in blocks for word in ("-c", str(block))]
    options += [] if seed is None else ["--seed", str(seed)]
    found, failure, expected = blocksim(bench, CORNER, folder, options)
    if failure:
        return found, failure, expected
    missing = [name for name in expected if not math.isfinite(found.get(name, math.nan))]
    if missing:
        return found, f"{', '.join(missing)} not printed or not a number", expected
    return found, None, expected


def unit_and_format(name):
    unit, spec, _ = KNOWN.get(name, ("", ".4g", None))
    return unit, spec


def minimum(name):
    check = check_of(name)
    return check[1] if check and check[0] == SPEC else None


def worst_and_best(values, worse):
    if worse == "low":
        return min(values), max(values)
    if worse == "high":
        return max(values), min(values)
    ordered = sorted(values, key=lambda value: abs(value - worse))
    return ordered[-1], ordered[0]


def summary(names, nominal, samples, out):
    print("| figure | unit | nominal | worst | best | mean | sigma | worse when | limit |", file=out)
    print("|---|---|---|---|---|---|---|---|---|", file=out)
    misses = []
    for name in names:
        unit, spec = unit_and_format(name)
        values = [found[name] for found in samples]
        worse = WORSE.get(name, "low")
        sense = {"low": "lower", "high": "higher", "nominal": "farther from nominal"}.get(worse)
        if worse == "nominal" and name not in nominal:
            worst = best = math.nan
        else:
            worse = nominal[name] if worse == "nominal" else worse
            sense = sense or f"farther from {worse:g}"
            worst, best = worst_and_best(values, worse)
        sigma = f"{statistics.stdev(values):.3g}" if len(values) > 1 else "one sample"
        floor = minimum(name)
        if floor is not None and worst < floor:
            misses.append(f"{name} = {worst:{spec}} in the worst sample, against at least {floor:g}")
        nominal_text = format(nominal[name], spec) if name in nominal else "FAILED"
        limit = f"at least {floor:g}" if floor is not None else ""
        print(f"| {name} | {unit} | {nominal_text} | {worst:{spec}} | {best:{spec}} | "
              f"{statistics.fmean(values):{spec}} | {sigma} | {sense} | {limit} |", file=out)
    print(file=out)
    return misses


def monotonic(found):
    if "dac_min_step_lsb" in found:
        return found["dac_min_step_lsb"] > 0
    return found["m1_code0_ma"] < found["m1_code4_ma"] < found["m1_code7_ma"]


def per_sample(names, results, seeds, out, with_order):
    order = " | monotonic" if "dac_min_step_lsb" in names else " | i0 < i4 < i7"
    print("| seed | " + " | ".join(names) + (order if with_order else "") + " |", file=out)
    print("|---|" + "---|" * (len(names) + with_order), file=out)
    for seed in seeds:
        found, failure, _ = results[seed]
        if failure:
            print(f"| {seed} | FAILED: {failure} |" + " |" * (len(names) - 1 + with_order), file=out)
            continue
        cells = [format(found[name], unit_and_format(name)[1]) for name in names]
        if with_order:
            cells.append("yes" if monotonic(found) else "**no**")
        print(f"| {seed} | " + " | ".join(cells) + " |", file=out)
    print(file=out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bias", "dac_codes", "detector"])
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N (default 30)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs side by side (default 4)")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic netlist, not its extraction")
    parser.add_argument("--block", action="append", default=[], type=Path,
                        help="extracted netlist of another drawn block, in place of its schematic")
    args = parser.parse_args()
    if not args.schematic and not CORE.is_file():
        sys.exit(f"mismatch: no extracted core at {CORE.relative_to(ROOT)}, run make fold")
    blocks = [block.resolve() for block in args.block]
    missing = [str(block) for block in blocks if not block.is_file()]
    if missing:
        sys.exit(f"mismatch: no netlist at {', '.join(missing)}")

    seeds = list(range(1, args.samples + 1))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = dict(zip([None] + seeds, pool.map(lambda seed: run(args.bench, seed, args.schematic, blocks), [None] + seeds)))
    nominal, nominal_failure, _ = done.pop(None)
    names = list(dict.fromkeys(name for _, _, expected in done.values() for name in expected))
    good = [found for found, failure, _ in done.values() if not failure]
    failures = [f"seed {seed}: {failure}" for seed, (_, failure, _) in done.items() if failure]
    if nominal_failure:
        failures.insert(0, f"nominal: {nominal_failure}")
        nominal = {}

    out = sys.stdout
    what = {"bias": "bias chain", "dac_codes": "bias DAC", "detector": "detector"}[args.bench]
    print(f"# The {what} over mismatch at tt\n", file=out)
    core = "the schematic of naikor_core" if args.schematic else "the extracted naikor_core"
    extracted = "".join(f", the extracted {block.stem}" for block in blocks)
    print(f"The {args.bench} bench was run at tt with {core}{extracted}, once on the nominal models "
          f"and once for each seed from 1 to {args.samples} on the kit's mismatch models.", file=out)
    if args.bench == "bias":
        print("M1's current is read from Ls's branch at codes 4, 0 and 7, and the rule is "
              "I(code) = I4 (1 + code) / 5.\n", file=out)
        print("Note that M1's VDSAT is read from xsense, a bench-side copy of one M1 cell at M1's bias. The "
              "copy gets its own mismatch draw, so the VDS less VDSAT figures carry the copy's spread, not "
              "that of the ten cells that make up M1.\n", file=out)
    elif args.bench == "dac_codes":
        print("The DAC's vb1 current is read at each code with vb1 held at 0.5 V, in units of the current "
              "that MREF draws from iref. The error is the largest distance from 1 + code units over the "
              "eight codes, and the step the smallest rise from one code to the next.\n", file=out)
    else:
        print("The step is the test pin's DC at code 7 less that at code 0, with a -25 dBm tone.\n", file=out)

    print("## Summary\n", file=out)
    if not good:
        print("No sample ran.\n", file=out)
    else:
        print(f"The statistics are over the {len(good)} samples that ran, and sigma is the sample standard "
              f"deviation.\n", file=out)
        for miss in summary(names, nominal, good, out):
            print(f"Limit missed: {miss}.\n", file=out)
        if args.bench in ("bias", "dac_codes"):
            broken = sum(not monotonic(found) for found in good)
            rule = "i0 < i4 < i7" if args.bench == "bias" else "a rise at every code"
            print(f"Samples that break {rule}: {broken} of {len(good)}.\n", file=out)

    print("## Samples\n", file=out)
    per_sample(BIAS_SAMPLE if args.bench == "bias" else names, done, seeds, out, args.bench in ("bias", "dac_codes"))

    closing(failures, out)
    out.flush()
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
