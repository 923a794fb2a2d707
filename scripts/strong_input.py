#!/usr/bin/env python3
"""Largest input: the stresses of every sg13_lv device under a stepped 1.9 GHz tone, and the recovery."""
import argparse
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf.cascade import tone_amplitude  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "strong.sp"
BENCH_TOP = ROOT / "benches" / "lib" / "naikor_normal.spice"
TOP_SUBCKT = "naikor"
F0 = 1.9e9
R_SOURCE = 50.0
WEAK_DBM = -30.0
GAIN_PERIODS = 20

# Each level is held for five of the slowest constant of its mode. M1's gate through RB1 is the
# slowest in every mode (93 to 164 ns over codes and corners awake, RB1 and the vb1 switch
# against the 10 pF board block asleep), ahead of the detector's hold node in test mode (65 to
# 100 ns) and the follower's CC RG (40 ns).
MODES = {
    "normal": {"code": 4, "test_en": 0, "asleep": 0, "constant": 130e-9,
               "recovery": (20e-9, 50e-9, 100e-9, 200e-9, 400e-9)},
    "test": {"code": 7, "test_en": 1, "asleep": 0, "constant": 100e-9,
             "recovery": (20e-9, 50e-9, 100e-9, 200e-9, 400e-9)},
    "powerdown": {"code": 4, "test_en": 0, "asleep": 1, "constant": 110e-9,
                  "recovery": (200e-9, 400e-9, 600e-9, 800e-9, 1000e-9)},
}
CONSTANTS_HELD = 5
# the last fifth of each level against the fifth before it
SETTLED = 0.01

# Limits, from the SG13G2 process specification, section "Process Control Parameters". The
# NMOS and PMOS tables are headed "VGS <= 1.65 V at 125 C", which we take for the oxide. The
# table rates no drain-source voltage of a conducting device (its currents and DIBL are taken at
# 1.2 V), so that limit is the highest supply, against hot carriers. An off device is held to
# the least drain-source breakdown BVDSS at 10 x 0.13 um, and a reverse-biased junction to the
# S/D-to-well breakdown (BVNPW, BVPNW). Forward bias has no figure and is held under 0.4 V,
# short of the voltage at which a junction injects into the substrate at 125 C.
OXIDE = 1.65
SUPPLY = 1.32
BVDSS = {"nmos": 2.0, "pmos": 2.2}
JUNCTION_BREAKDOWN = 12.0
FORWARD = 0.4
# A device counts as conducting from 0.3 V of gate drive, under the least short-channel
# threshold in the table (0.43 V NMOS, 0.41 V PMOS), so that moderate inversion is held to the
# tighter limit.
CONDUCTING = 0.3

STRESSES = ("gs", "gd", "on", "off", "forward", "reverse")
HEADINGS = {"gs": "abs vgs", "gd": "abs vgd", "on": "vds on", "off": "vds off",
            "forward": "forward", "reverse": "reverse"}


def limit(stress, kind, breakdown):
    """The limit of one stress for an nmos or pmos device, or None where the rating has none."""
    if stress in ("gs", "gd"):
        return OXIDE
    if stress == "on":
        return BVDSS[kind] if breakdown else SUPPLY
    if stress == "off":
        return BVDSS[kind]
    if stress == "reverse":
        return JUNCTION_BREAKDOWN
    return None if breakdown else FORWARD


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
    """[(path, kind, drain, gate, source, bulk)] of the sg13_lv devices under one instance."""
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
            kind = model.removeprefix("sg13_lv_").removeprefix("rf_")
            if kind not in BVDSS:
                raise MeasurementError(f"{prefix}.{name}: unknown device {model}")
            if len(nodes) != 4:
                raise MeasurementError(f"{prefix}.{name}: {model} with {len(nodes)} nodes")
            found.append((f"{prefix}.{name}", kind) + tuple(net(node) for node in nodes))
    return found


def top_instance(text, name="xdut"):
    for line in spice_lines(text):
        words = line.split()
        if words[0] == name:
            return instance(words)
    raise MeasurementError(f"no instance {name} in the bench")


def groups(devices):
    """Devices that share kind and nodes, as [{"devices", "kind", "drain", "gate", "source", "bulk"}]."""
    found = {}
    for path, kind, drain, gate, source, bulk in devices:
        entry = found.setdefault((kind, drain, gate, source, bulk),
                                 {"devices": [], "kind": kind, "drain": drain, "gate": gate,
                                  "source": source, "bulk": bulk})
        entry["devices"].append(path)
    return list(found.values())


def check_core(schematic, extracted):
    """Every extracted finger must sit on the nodes of a schematic device, drain and source either way."""
    known = {(kind, gate, bulk, frozenset((drain, source))) for _, kind, drain, gate, source, bulk in schematic}
    strays = [path for path, kind, drain, gate, source, bulk in extracted
              if (kind, gate, bulk, frozenset((drain, source))) not in known]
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


# the schedule

def periods(seconds):
    return max(1, round(seconds * F0))


def schedule(mode, levels, hold=None):
    """Level windows, drop time, recovery windows and stop time of one run, in seconds.

    The levels run upwards from the -30 dBm level, which is added when missing and gives the
    settled gain at its end. Every time is a whole number of periods, so steps fall on zero
    crossings of the sine.
    """
    if mode not in MODES:
        raise MeasurementError(f"no mode {mode}, choose from {', '.join(MODES)}")
    settings = MODES[mode]
    levels = sorted(set(float(level) for level in levels) | {WEAK_DBM})
    if levels[0] < WEAK_DBM:
        raise MeasurementError(f"levels start at {WEAK_DBM:g} dBm, the weak tone")
    hold_periods = periods(CONSTANTS_HELD * settings["constant"] if hold is None else hold)
    if hold_periods < 2 * GAIN_PERIODS:
        raise MeasurementError(f"a hold of {hold_periods} periods leaves no room for the gain window")
    windows = [(level, index * hold_periods / F0, (index + 1) * hold_periods / F0)
               for index, level in enumerate(levels)]
    drop = windows[-1][2]
    recovery = [(drop + periods(offset) / F0, drop + (periods(offset) + GAIN_PERIODS) / F0)
                for offset in settings["recovery"]]
    settled = (windows[0][2] - GAIN_PERIODS / F0, windows[0][2])
    return {"mode": mode, "code": settings["code"], "test_en": settings["test_en"],
            "asleep": settings["asleep"], "levels": windows, "drop": drop, "recovery": recovery,
            "settled": settled, "stop": recovery[-1][1] + 1 / F0, "hold_periods": hold_periods}


def emf_amplitude(dbm):
    """Peak EMF for an available power from 50 ohm."""
    return 2 * math.sqrt(2 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def level_dbm(amplitude):
    return 10 * math.log10((amplitude / 2) ** 2 / (2 * R_SOURCE) / 1e-3)


def node(name):
    return "(0 * time)" if name == "0" else f"v({name})"


def stress_lines(index, entry):
    """ngspice lines making u<index>_<stress> for one device group."""
    d, g, s, b = (node(entry[key]) for key in ("drain", "gate", "source", "bulk"))
    prefix = f"u{index}"
    lines = [f"let {prefix}_hi = ({d} + {s} + abs({d} - {s})) / 2",
             f"let {prefix}_lo = ({d} + {s} - abs({d} - {s})) / 2"]
    if entry["kind"] == "nmos":
        lines += [f"let {prefix}_drive = {g} - {prefix}_lo",
                  f"let {prefix}_forward = {b} - {prefix}_lo",
                  f"let {prefix}_reverse = {prefix}_hi - {b}"]
    else:
        lines += [f"let {prefix}_drive = {prefix}_hi - {g}",
                  f"let {prefix}_forward = {prefix}_hi - {b}",
                  f"let {prefix}_reverse = {b} - {prefix}_lo"]
    lines += [f"let {prefix}_state = {prefix}_drive gt {CONDUCTING}",
              f"let {prefix}_gs = abs({g} - {s})",
              f"let {prefix}_gd = abs({g} - {d})",
              f"let {prefix}_on = ({prefix}_hi - {prefix}_lo) * {prefix}_state",
              f"let {prefix}_off = ({prefix}_hi - {prefix}_lo) * (1 - {prefix}_state)"]
    return lines


def include_text(entries, plan):
    """Sources, saves and measurements of one run, included by benches/strong.sp."""
    vdd = "{vdd}"
    lines = [f"* {plan['mode']} mode, written by scripts/strong_input.py"]

    # Each step ramps over one period. A step within 1 ps stopped the power-down run at the
    # step to 0 dBm with a timestep too small at rf_in.
    period = 1 / F0
    amplitudes = [emf_amplitude(level) for level, _, _ in plan["levels"]] + [emf_amplitude(WEAK_DBM)]
    points = [f"0 {amplitudes[0]:.6e}"]
    for amplitude, (_, _, end) in zip(amplitudes[1:], plan["levels"]):
        points += [f"{end:.6e} {points[-1].split()[1]}", f"{end + period:.6e} {amplitude:.6e}"]
    points.append(f"{plan['stop']:.6e} {amplitudes[-1]:.6e}")
    lines.append("vamp amp 0 pwl(" + " ".join(points) + ")")

    bits = [(plan["code"] >> bit) & 1 for bit in range(3)]
    lines += [f"vctl{bit} ctl{bit} 0 {'0' if value else vdd}" for bit, value in enumerate(bits)]
    lines.append(f"vctlen ctlen 0 {'0' if plan['test_en'] else vdd}")
    lines.append(f"vctlclr ctlclr 0 {vdd}")
    if plan["asleep"]:
        lines.append(f"vctlpower ctlpower 0 pwl(0 {vdd} {plan['drop']:.6e} {vdd} {plan['drop'] + 0.1e-9:.6e} 0)")
        # KLU stops at its first step after the operating point asleep at the cold corners
        # unless gmin is lowered to 1 fS, as in the wakeup bench. Asleep, reltol 1e-3 stops
        # with a timestep too small 1.4 ns into a 0 dBm level at ff_cold_wcs, with or without
        # KLU and gmin, so this mode keeps 1e-4.
        lines.append(".options gmin=1e-15 reltol=1e-4")
    else:
        lines.append("vctlpower ctlpower 0 0")

    nodes = sorted({entry[key] for entry in entries for key in ("drain", "gate", "source", "bulk")} - {"0"})
    lines += [".save " + " ".join(f"v({name})" for name in sorted(set(nodes) | {"rf_out"})),
              f".csparam stop={plan['stop']:.9e}",
              ".control"]
    for stress in STRESSES:
        lines.append(f"let envelope_{stress} = -10 + 0 * time")
    for index, entry in enumerate(entries):
        lines += stress_lines(index, entry)
        for stress in STRESSES:
            vector = f"u{index}_{stress}"
            for number, (_, start, end) in enumerate(plan["levels"]):
                lines.append(f"meas tran {vector}_{number} max {vector} from={start:.6e} to={end:.6e}")
            lines.append(f"let envelope_{stress} = (envelope_{stress} + {vector}"
                         f" + abs(envelope_{stress} - {vector})) / 2")
        lines.append(f"unlet u{index}_hi u{index}_lo u{index}_drive u{index}_state "
                     + " ".join(f"u{index}_{stress}" for stress in STRESSES))
    for stress in STRESSES:
        for number, (_, start, end) in enumerate(plan["levels"]):
            fifth = (end - start) / 5
            lines.append(f"meas tran late_{stress}_{number} max envelope_{stress}"
                         f" from={end - fifth:.6e} to={end:.6e}")
            lines.append(f"meas tran early_{stress}_{number} max envelope_{stress}"
                         f" from={end - 2 * fifth:.6e} to={end - fifth:.6e}")
    lines += ["echo \"measured = 1\"", ".endc"]
    return "\n".join(lines) + "\n"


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


def finished(values, plan):
    """Whether the run reached its stop time and its measurements; a run stopped short has not."""
    return values.get("last", 0.0) >= plan["stop"] * (1 - 1e-5) and values.get("measured") == 1


def level_peaks(values, entries, plan):
    """Per level, {stress: (margin, peak, limit, device)} of the device nearest its limit, both ratings.

    Only the levels that the run completed are given.
    """
    found = []
    last = values.get("last", 0.0)
    for number, (level, _, end) in enumerate(plan["levels"]):
        if last < end * (1 - 1e-6):
            break
        result = {"level": level, "operating": {}, "breakdown": {}, "rise": 0.0}
        for stress in STRESSES:
            for rating in ("operating", "breakdown"):
                best = None
                for index, entry in enumerate(entries):
                    name = f"u{index}_{stress}_{number}"
                    if name not in values:
                        raise MeasurementError(f"no measurement {name} in the log")
                    bound = limit(stress, entry["kind"], rating == "breakdown")
                    peak = values[name]
                    margin = math.inf if bound is None else bound - peak
                    if best is None or margin < best[0] or (bound is None and peak > best[1]):
                        best = (margin, peak, bound, entry["devices"][0])
                result[rating][stress] = best
            late, early = f"late_{stress}_{number}", f"early_{stress}_{number}"
            if late not in values or early not in values:
                raise MeasurementError(f"no measurement {late} or {early} in the log")
            result["rise"] = max(result["rise"], values[late] - values[early])
        found.append(result)
    return found


def passes(result, rating):
    return all(margin >= 0 for margin, _, _, _ in result[rating].values())


def rated(found, rating):
    """The highest level below which every level stayed within the rating, or None."""
    best = None
    for result in sorted(found, key=lambda item: item["level"]):
        if not passes(result, rating):
            break
        best = result["level"]
    return best


def gains(path, plan):
    """Settled gain (None asleep) and the gain of each recovery window, in dB."""
    data, names = read_wrdata(path, (2, 3))
    if names is None or names[0] != "time":
        raise MeasurementError(f"{path}: no vector names (set wr_vecnames, wr_singlescale)")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if "v(rf_out)" not in columns:
        raise MeasurementError(f"{path}: no v(rf_out)")
    time, rf_out = columns["time"], columns["v(rf_out)"]
    # The solver's shortest steps at the strongest levels print as repeated times, so only the
    # distinct times of each window are passed on.
    reference = emf_amplitude(WEAK_DBM) / 2

    def gain(start, stop):
        near = (time >= start - 1e-9) & (time <= stop + 1e-9)
        t, y = time[near], rf_out[near]
        keep = [0] + [i for i in range(1, t.size) if t[i] > t[i - 1]]
        t, y = t[keep], y[keep]
        # Runs that printed their stop time with six digits end up to 1 fs short of the last
        # window, so the last sample is moved onto the window's end.
        if 0 < stop - t[-1] < 1e-15:
            t[-1] = stop
        return 20 * math.log10(tone_amplitude(t, y, F0, start, stop) / reference)

    settled = None if plan["asleep"] else gain(*plan["settled"])
    return settled, [gain(start, stop) for start, stop in plan["recovery"]]


def cpu_seconds(run):
    path = Path(run) / "cpu.txt"
    return float(path.read_text().split()[0]) if path.is_file() else None


def read_run(run):
    """Plan, finish, points, level figures and gains of one run folder."""
    run = Path(run)
    plan = json.loads((run / "plan.json").read_text())
    entries = json.loads((run / "devices.json").read_text())
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{run}: no run.log")
    values = log_values(log.read_text())
    result = {"plan": plan, "points": values.get("points"), "cpu": cpu_seconds(run),
              "finished": finished(values, plan), "last": values.get("last", 0.0)}
    result["levels"] = level_peaks(values, entries, plan) if values.get("measured") == 1 else []
    if result["finished"]:
        result["settled"], result["recovery"] = gains(run / "strong.txt", plan)
    return result


# the table

def device_label(path):
    return path.removeprefix("xdut.")


def table(result, corner, reference=None):
    """Markdown table of one run: worst stresses per level, ratings and recovery."""
    plan = result["plan"]
    lines = [f"## {plan['mode']} mode, code {plan['code']}, {corner}, each level held "
             f"{plan['hold_periods'] / F0 * 1e9:.0f} ns", ""]
    if not result["levels"]:
        lines.append(f"no level completed ({result['points'] or 0:.0f} points)")
        return "\n".join(lines)
    lines += ["| level (dBm) | " + " | ".join(f"{HEADINGS[stress]} (V)" for stress in STRESSES)
              + " | late rise (mV) |",
              "|---" * (len(STRESSES) + 2) + "|"]
    for item in result["levels"]:
        cells = []
        for stress in STRESSES:
            margin, peak, bound, device = item["operating"][stress]
            mark = " over" if margin < 0 else ""
            cells.append(f"{peak:.3f} {device_label(device)}{mark}")
        lines.append(f"| {item['level']:+g} | " + " | ".join(cells) + f" | {1000 * item['rise']:.1f} |")
    lines.append("")
    limits = ", ".join(f"{HEADINGS[stress]} {limit(stress, 'nmos', False):g}" for stress in STRESSES)
    lines.append(f"operating limits (V, NMOS; PMOS off 2.2): {limits}")
    for rating, text in (("operating", "every device within its operating limits"),
                         ("breakdown", "no device at breakdown")):
        best = rated(result["levels"], rating)
        stopped = len(result["levels"]) < len(plan["levels"]) and best == result["levels"][-1]["level"]
        lines.append(f"largest level with {text}: "
                     + ("below the lowest level run" if best is None else f"{best:+g} dBm")
                     + (" or more, the run stopped before the next level" if stopped else ""))
    missing = [level for level, _, _ in plan["levels"][len(result["levels"]):]]
    if missing:
        lines.append(f"not finished: the run stopped at {result['last'] * 1e9:.1f} ns, before "
                     + ", ".join(f"{level:+g}" for level in missing) + " dBm was complete")
    unsettled = [item["level"] for item in result["levels"] if item["rise"] > SETTLED]
    if unsettled:
        lines.append("peaks still rising at the end of " + ", ".join(f"{level:+g}" for level in unsettled) + " dBm")
    if not result["finished"]:
        lines.append(f"no recovery figure; {result['points'] or 0:.0f} points")
        return "\n".join(lines)
    settled = result["settled"] if reference is None else reference
    after = "en rising" if plan["asleep"] else "the drop"
    if settled is None:
        lines.append("recovery (-30 dBm gain, dB): " + ", ".join(
            f"{(start - plan['drop']) * 1e9:.0f} ns after {after} {gain:.3f}"
            for (start, _), gain in zip(plan["recovery"], result["recovery"])))
    else:
        lines.append(f"settled gain {settled:.3f} dB; recovery (change, dB): " + ", ".join(
            f"{(start - plan['drop']) * 1e9:.0f} ns after {after} {gain - settled:+.3f}"
            for (start, _), gain in zip(plan["recovery"], result["recovery"])))
    cpu = "" if result["cpu"] is None else f", {result['cpu']:.0f} CPU s"
    lines.append(f"{result['points']:.0f} points{cpu}")
    return "\n".join(lines)


# running

def prepare(run, mode, levels, hold, core):
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice")) + [ROOT / "spice" / "naikor.spice"]
    entries = groups(chip_devices(netlists, BENCH_TOP, core))
    plan = schedule(mode, levels, hold)
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "schedule.spice").write_text(include_text(entries, plan))
    (run / "devices.json").write_text(json.dumps(entries, indent=1) + "\n")
    (run / "plan.json").write_text(json.dumps(plan, indent=1) + "\n")
    return plan


def simulate(run, corner, core):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = [sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(BENCH), corner, "-o", str(run)]
    if core:
        command += ["-c", str(core)]
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (Path(run) / "cpu.txt").write_text(f"{cpu:.1f}\n")
    return done.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="prepare, simulate and tabulate one mode at one corner")
    run.add_argument("mode", choices=sorted(MODES))
    run.add_argument("corner")
    run.add_argument("levels", nargs="+", type=float, help="levels in dBm; -30 is always run first")
    run.add_argument("--out", required=True, help="run folder")
    run.add_argument("--core", help="the extracted core that stands in for the schematic core")
    run.add_argument("--hold", type=float, help="hold of each level in s (default five constants)")
    run.add_argument("--reference", type=float, help="settled gain in dB for the power-down recovery")
    show = commands.add_parser("table", help="tabulate a finished run folder again")
    show.add_argument("out")
    show.add_argument("corner")
    show.add_argument("--reference", type=float)
    args = parser.parse_args()
    try:
        if args.command == "run":
            prepare(args.out, args.mode, args.levels, args.hold, args.core)
            simulate(args.out, args.corner, args.core)
        result = read_run(args.out)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        sys.exit(f"strong_input: {error}")
    text = table(result, args.corner, args.reference)
    (Path(args.out) / "table.md").write_text(text + "\n")
    print(text)
    if not result["finished"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
