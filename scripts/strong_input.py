#!/usr/bin/env python3
"""Largest input: peak voltages of every sg13_lv device under one strong 1.9 GHz level, and the gain after it."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf.cascade import tone_amplitude  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0 = 1.9e9
R_SOURCE = 50.0
WEAK_DBM = -30.0

# timing of benches/strong.sp, in periods of F0 where a window needs whole periods
HOLD_PERIODS = 64
RECOVERY = 200e-9
GAIN_PERIODS = 20
SETTLE_PERIODS = 10
HOLD = HOLD_PERIODS / F0
GAIN_START = HOLD + RECOVERY
STOP = GAIN_START + GAIN_PERIODS / F0

# the highest supply, and the least drain-source breakdown of sg13_lv in the SG13G2
# process specification (table of MOS parameters)
SUPPLY_RATING = 1.32
BREAKDOWN = 2.0
# At ff_cold the logic devices hold exactly the 1.32 V supply across them at every level, so a
# peak exceeds the supply rating only when it is more than this above it.
RESOLUTION = 1e-3
# the peaks of the last SETTLE_PERIODS of the strong tone against those of the periods before
SETTLED = 0.01

PAIRS = ("ds", "gs", "dg")
WINDOWS = ("all", "early", "late")
BENCH_TOP = ROOT / "benches" / "lib" / "naikor_normal.spice"
TOP_SUBCKT = "naikor"


# netlists

def spice_lines(text):
    """Lines of a SPICE netlist, lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """{name: (ports, instance lines)} of every .subckt in the texts; a later one replaces an earlier."""
    found = {}
    for text in texts:
        current = None
        for line in spice_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (ports, [])
                found[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(words)
    return found


def instance(words):
    """(name, nodes, model) of an x line."""
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1]


def mos_devices(cells, top, nets, prefix):
    """[(path, drain, gate, source)] of the sg13_lv devices under one instance, as top-level node names."""
    ports, lines = cells[top]
    if len(ports) != len(nets):
        raise MeasurementError(f"{prefix} has {len(nets)} nodes, {top} has {len(ports)} ports")
    local = dict(zip(ports, nets))

    def net(node):
        return local.get(node, f"{prefix}.{node}")

    found = []
    for words in lines:
        name, nodes, model = instance(words)
        if model in cells:
            found += mos_devices(cells, model, [net(node) for node in nodes], f"{prefix}.{name}")
        elif model.startswith("sg13_lv_"):
            if len(nodes) != 4:
                raise MeasurementError(f"{prefix}.{name}: {model} with {len(nodes)} nodes")
            found.append((f"{prefix}.{name}", net(nodes[0]), net(nodes[1]), net(nodes[2])))
    return found


def top_instance(text, name="xdut"):
    for line in spice_lines(text):
        words = line.split()
        if words[0] == name:
            label, nodes, model = instance(words)
            return label, nodes, model
    raise MeasurementError(f"no instance {name} in the bench")


def groups(devices):
    """Devices that share drain, gate and source, as [{"devices": [...], "drain", "gate", "source"}]."""
    found = {}
    for path, drain, gate, source in devices:
        entry = found.setdefault((drain, gate, source),
                                 {"devices": [], "drain": drain, "gate": gate, "source": source})
        entry["devices"].append(path)
    return list(found.values())


def check_core(schematic, extracted):
    """Every extracted finger must sit on the nodes of a schematic device, drain and source either way."""
    known = {(gate, frozenset((drain, source))) for _, drain, gate, source in schematic}
    strays = [path for path, drain, gate, source in extracted
              if (gate, frozenset((drain, source))) not in known]
    if strays:
        raise MeasurementError(f"extracted devices on nodes the schematic does not have: {', '.join(strays[:5])}")


def chip_devices(netlists, bench_top, core=None):
    """The sg13_lv devices of the IP in the bench, from the schematic netlists."""
    cells = subcircuits(Path(path).read_text() for path in netlists)
    if TOP_SUBCKT not in cells:
        raise MeasurementError(f"no .subckt {TOP_SUBCKT} in the netlists")
    label, nets, model = top_instance(Path(bench_top).read_text())
    devices = mos_devices(cells, model, nets, label)
    if core is not None:
        extracted = dict(cells)
        extracted.update(subcircuits([Path(core).read_text()]))
        check_core(devices, mos_devices(extracted, model, nets, label))
    return devices


# the peaks include for benches/strong.sp

def difference(a, b):
    """An ngspice expression for v(a) - v(b), with node 0 as ground."""
    if a == b:
        return None
    if b == "0":
        return f"v({a})"
    if a == "0":
        return f"-v({b})"
    return f"v({a}) - v({b})"


def pair_nodes(entry, pair):
    return {"ds": (entry["drain"], entry["source"]), "gs": (entry["gate"], entry["source"]),
            "dg": (entry["drain"], entry["gate"])}[pair]


def include_text(entries):
    nodes = sorted({node for entry in entries for node in (entry["drain"], entry["gate"], entry["source"])} - {"0"})
    lines = ["* peaks of the IP's sg13_lv devices, written by scripts/strong_input.py include",
             ".save " + " ".join(f"v({node})" for node in sorted(set(nodes) | {"rf_out"})),
             ".control",
             f"let early_from = {HOLD - 2 * SETTLE_PERIODS / F0:.6e}",
             f"let late_from = {HOLD - SETTLE_PERIODS / F0:.6e}",
             f"let hold_end = {HOLD:.6e}"]
    for index, entry in enumerate(entries):
        for pair in PAIRS:
            expression = difference(*pair_nodes(entry, pair))
            if expression is None:
                continue
            vector = f"u{index}_{pair}"
            lines.append(f"let {vector} = {expression}")
            for extreme in ("max", "min"):
                lines.append(f"meas tran {vector}_{extreme}_all {extreme} {vector}")
                lines.append(f"meas tran {vector}_{extreme}_early {extreme} {vector} from=$&early_from to=$&late_from")
                lines.append(f"meas tran {vector}_{extreme}_late {extreme} {vector} from=$&late_from to=$&hold_end")
            lines.append(f"unlet {vector}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_include(out, netlists, bench_top, core=None):
    entries = groups(chip_devices(netlists, bench_top, core))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(include_text(entries))
    out.with_suffix(".json").write_text(json.dumps(entries, indent=1) + "\n")
    return entries


# reading a run

LOG_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)


def log_values(text):
    """{name: value} of the meas and echo lines of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = LOG_VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def level_dbm(emf_amplitude):
    """Available power from 50 ohm for a peak EMF."""
    return 10 * math.log10((emf_amplitude / 2) ** 2 / (2 * R_SOURCE) / 1e-3)


def emf_amplitude(dbm):
    return 2 * math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def finished(values):
    """Whether the run reached its stop time; a run stopped or killed before its echo lines has not."""
    return "last" in values and values["last"] >= STOP * (1 - 1e-5)


def peaks(values, entries):
    """[(device, {pair: (peak, late, early)})], magnitudes over the run and the settling windows."""
    found = []
    for index, entry in enumerate(entries):
        result = {}
        for pair in PAIRS:
            if difference(*pair_nodes(entry, pair)) is None:
                result[pair] = (0.0, 0.0, 0.0)
                continue
            magnitudes = []
            for window in WINDOWS:
                names = [f"u{index}_{pair}_{extreme}_{window}" for extreme in ("max", "min")]
                missing = [name for name in names if name not in values]
                if missing:
                    raise MeasurementError(f"no measurement {missing[0]} in the log")
                magnitudes.append(max(abs(values[name]) for name in names))
            result[pair] = (magnitudes[0], magnitudes[2], magnitudes[1])
        found.append((entry, result))
    return found


def worst(found):
    """{pair: (peak, device)} and (rise, device) of the largest rise of a late-window peak over the early one."""
    result = {}
    rise = (0.0, "")
    for entry, pairs in found:
        name = entry["devices"][0]
        for pair, (peak, late, early) in pairs.items():
            if pair not in result or peak > result[pair][0]:
                result[pair] = (peak, name)
            if late - early > rise[0]:
                rise = (late - early, name)
    return result, rise


def gain_db(t, rf_out, amplitude):
    stop = GAIN_START + GAIN_PERIODS / F0
    return 20 * math.log10(tone_amplitude(t, rf_out, F0, GAIN_START, stop) / (amplitude / 2))


def read_gain(path, level):
    data, names = read_wrdata(path, (2, 3))
    if names is None or names[0] != "time":
        raise MeasurementError(f"{path}: no vector names (set wr_vecnames, wr_singlescale)")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if "v(rf_out)" not in columns:
        raise MeasurementError(f"{path}: no v(rf_out)")
    # Only the gain window is passed on: at +5 dBm the solver takes steps under 1e-16 s near the
    # tone's start, which the file's digits print as repeated times.
    near = columns["time"] >= GAIN_START - 1e-9
    return gain_db(columns["time"][near], columns["v(rf_out)"][near], emf_amplitude(min(level, WEAK_DBM)))


def run_level(run):
    """The level of a run folder, from the .param that blocksim wrote into run.sp."""
    text = (Path(run) / "run.sp").read_text()
    match = re.search(r"^\.param level=([-+0-9.e]+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{run}: no level in run.sp")
    return float(match.group(1))


def cpu_minutes(run):
    """User plus system time from /usr/bin/time -f '%U %S', or None."""
    path = Path(run) / "time.txt"
    if not path.is_file():
        return None
    numbers = [float(word) for word in path.read_text().split()[-2:]]
    return sum(numbers) / 60


def read_run(run, entries):
    """{level, finished, points, worst, rise, gain, cpu} of one run folder."""
    run = Path(run)
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{run}: no run.log")
    values = log_values(log.read_text())
    result = {"level": run_level(run), "cpu": cpu_minutes(run), "points": values.get("points"),
              "finished": finished(values)}
    if result["finished"]:
        result["worst"], result["rise"] = worst(peaks(values, entries))
        result["gain"] = read_gain(run / "strong.txt", result["level"])
    return result


# rating

def over(peak, limit):
    """The supply rating fails when a peak passes it by more than RESOLUTION, the breakdown when reached."""
    if limit == SUPPLY_RATING:
        return peak > limit + RESOLUTION
    return peak >= limit


def rated(rows, limit):
    """The largest level run below which no level's peak passed the limit, or None.

    Rows are (level, peak or None); a level without a figure ends the rating there.
    """
    best = None
    for level, peak in sorted(rows, key=lambda row: row[0]):
        if peak is None or over(peak, limit):
            break
        best = level
    return best


# the table

def device_label(path):
    return path.removeprefix("xdut.")


def table(results, reference):
    """Markdown rows of the level runs with the -30 dBm run among them, the settled gain and the ratings."""
    lines = ["| level (dBm) | peak vds (V) | peak vgs (V) | peak vdg (V) | late rise (mV) "
             "| gain after - settled (dB) | points | CPU (min) |",
             "|---|---|---|---|---|---|---|---|"]
    settled = reference["gain"] if reference["finished"] else None
    everything = sorted(results + [reference], key=lambda item: item["level"])
    for result in everything:
        cpu = "" if result["cpu"] is None else f"{result['cpu']:.1f}"
        points = "" if result["points"] is None else f"{result['points']:.0f}"
        if not result["finished"]:
            lines.append(f"| {result['level']:+g} | not finished | | | | | {points} | {cpu} |")
            continue
        cells = [f"{result['worst'][pair][0]:.3f} ({device_label(result['worst'][pair][1])})" for pair in PAIRS]
        if result is reference:
            change = "settled"
        else:
            change = "" if settled is None else f"{round(result['gain'] - settled, 3) + 0.0:+.3f}"
        rise, riser = result["rise"]
        rise_cell = f"{1000 * rise:.1f}" + (f" ({device_label(riser)})" if rise >= 5e-5 else "")
        lines.append(f"| {result['level']:+g} | " + " | ".join(cells)
                     + f" | {rise_cell} | {change} | {points} | {cpu} |")
    lines.append("")
    if settled is not None:
        lines.append(f"settled gain at {WEAK_DBM:g} dBm: {settled:.3f} dB")
    else:
        lines.append(f"settled gain at {WEAK_DBM:g} dBm: no figure, its run did not finish")
    rows = [(result["level"], max(peak for peak, _ in result["worst"].values()) if result["finished"] else None)
            for result in everything]
    for limit, verb in ((SUPPLY_RATING, "exceeds"), (BREAKDOWN, "reaches")):
        best = rated(rows, limit)
        text = "below the lowest level run" if best is None else f"{best:+g} dBm"
        lines.append(f"largest level at which no peak {verb} {limit:.2f} V: {text}")
    unsettled = [result["level"] for result in everything if result["finished"] and result["rise"][0] > SETTLED]
    if unsettled:
        lines.append("peaks still rising at the end of the strong tone at "
                     + ", ".join(f"{level:+g}" for level in unsettled) + " dBm")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("include", help="write the peaks include and its device list")
    make.add_argument("out", help="the include, such as build/strong/peaks.spice")
    make.add_argument("--core", help="the extracted core, checked against the schematic's devices")
    read = commands.add_parser("table", help="the table of the level runs")
    read.add_argument("devices", help="the device list written beside the include")
    read.add_argument("reference", help="run folder of the -30 dBm run")
    read.add_argument("runs", nargs="+", help="run folders of the strong levels")
    args = parser.parse_args()
    try:
        if args.command == "include":
            netlists = sorted((ROOT / "build" / "netlist").glob("*.spice")) + [ROOT / "spice" / "naikor.spice"]
            entries = write_include(args.out, netlists, BENCH_TOP, args.core)
            print(f"{args.out}: {len(entries)} device groups")
            return
        entries = json.loads(Path(args.devices).read_text())
        reference = read_run(args.reference, entries)
        results = [read_run(run, entries) for run in args.runs]
    except (MeasurementError, OSError) as error:
        sys.exit(f"strong_input: {error}")
    print(table(results, reference))
    if not all(result["finished"] for result in results + [reference]):
        sys.exit(1)


if __name__ == "__main__":
    main()
