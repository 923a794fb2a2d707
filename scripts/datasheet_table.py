#!/usr/bin/env python3
"""Type out the datasheet's characteristics table from a sign-off run's spec/values.csv."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each bench simulates; the core is drawn, extracted and folded, the other blocks are schematics
SOURCES = {
    "model": "model, from block runs on the folded extracted core",
    "logic": "RTL, Icarus",
    "flow": "sequencer layout, stock flow",
}
TRANSISTORS = "transistors, folded extracted core"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def summarise(rows, spec):
    """Least, typical (tt) and worst value of one row, with the places of the least and the worst."""
    if not rows:
        raise ValueError(f"no values for {spec['name']}")
    values = [(float(row["value"]), row["where"]) for row in rows]
    least = min(values)
    greatest = max(values)
    typical = next((value for value, where in values if where == "tt"), None)
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        worst = max(values, key=lambda item: abs(item[0] - centre))
    elif "min" in spec:
        worst = least
    else:
        worst = greatest
    return {"least": least, "greatest": greatest, "typical": typical, "worst": worst}


def number(value):
    return f"{value:.4g}"


def table(values_csv, limits):
    with open(limits, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    with open(values_csv, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise ValueError(f"{values_csv} is not a spec/values.csv of signoff")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - unit", "     - least", "     - typical (tt)",
             "     - greatest", "     - worst, where", "     - from"]
    for spec in specs:
        found = [row for row in rows if row["row"] == spec["name"]]
        if not found:
            continue
        summary = summarise(found, spec)
        bench = spec["figure"].split(".")[0]
        typical = "" if summary["typical"] is None else number(summary["typical"])
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines += [f"   * - {spec['name']}{stretch}", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}",
                  f"     - {number(summary['least'][0])}", f"     - {typical}",
                  f"     - {number(summary['greatest'][0])}",
                  f"     - {number(summary['worst'][0])}, {summary['worst'][1]}",
                  f"     - {SOURCES.get(bench, TRANSISTORS)}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the output")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "naikor.limits.toml"))
    args = parser.parse_args()
    try:
        body = table(args.values, args.limits)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")
    print(f".. Typed out by scripts/datasheet_table.py from spec/values.csv of {args.run}; do not edit.\n")
    print(body, end="")


if __name__ == "__main__":
    main()
