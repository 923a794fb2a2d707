#!/usr/bin/env python3
"""Fold the finger-by-finger RF devices of an extracted netlist back into the kit's ng-finger devices."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RF_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# the kit's diffusion lengths (sg13g2_moslv_mod.lib): z1 at a device's ends, z2 between gates
Z1 = 0.34e-6
Z2 = 0.38e-6
WMIN = 0.15e-6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FoldError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise FoldError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def kit_junctions(width, fingers):
    """Drain and source areas and perimeters that the kit gives an ng-finger device, larger side first."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return (area, perimeter), (area, perimeter)
    outer = (finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
             2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2))
    inner = (finger * Z2 / 2 * fingers, (finger + Z2) * fingers)
    return outer, inner


def sums(fingers):
    area = defaultdict(float)
    perimeter = defaultdict(float)
    drains = defaultdict(int)
    for name, drain, source, params in fingers:
        area[drain] += value(params["ad"])
        area[source] += value(params["as"])
        perimeter[drain] += value(params["pd"])
        perimeter[source] += value(params["ps"])
        drains[drain] += 1
    return area, perimeter, drains


def matches_kit(fingers, cells):
    """True if the fingers' junctions are those of `cells` equal kit devices side by side."""
    width = sum(value(params["w"]) for *_, params in fingers) / cells
    area, perimeter, _ = sums(fingers)
    if len(area) != 2:
        return False
    expected = sorted(kit_junctions(width, len(fingers) // cells))
    got = sorted((area[net] / cells, perimeter[net] / cells) for net in area)
    return all(abs(have_area / want_area - 1) <= 0.01 and abs(have_perimeter / want_perimeter - 1) <= 0.01
               for (want_area, want_perimeter), (have_area, have_perimeter) in zip(expected, got))


def split_cells(fingers):
    """Split fingers that share all their nets into the fewest equal cells whose junctions match the kit's.

    A row of RF cells on the same nets (the follower's MF) extracts as one group, and the kit's
    model adds its gate resistance once an instance, so each cell must stay a device of its own.
    Magic does not say which finger belongs to which cell, so each cell gets an equal share of
    the group's junctions.
    """
    count = len(fingers)
    for cells in range(1, count + 1):
        if count % cells == 0 and matches_kit(fingers, cells):
            size = count // cells
            return [fingers[k * size:(k + 1) * size] for k in range(cells)]
    return [fingers]


def fold_cell(fingers, group, cells, model, gate, bulk, length):
    """One kit device from `fingers`, with a 1/cells share of the whole group's junctions."""
    widths = [value(params["w"]) for *_, params in group]
    if max(widths) > min(widths) * 1.001:
        raise FoldError(f"fingers of {fingers[0][0]} differ in width, which an ng-finger device can't hold")
    width = sum(widths) / cells
    area, perimeter, drains = sums(group)
    area = {net: total / cells for net, total in area.items()}
    perimeter = {net: total / cells for net, total in perimeter.items()}
    nets = sorted(area, key=lambda net: (-drains[net], net))
    if len(nets) != 2:
        raise FoldError(f"fingers of {fingers[0][0]} do not join two nets")
    drain, source = nets

    # Magic splits a shared diffusion between its two fingers, so the sums count it once;
    # check them against the kit's own ng-finger areas
    expected = sorted(kit_junctions(width, len(fingers)))
    got = sorted([(area[drain], perimeter[drain]), (area[source], perimeter[source])])
    for (want_area, want_perimeter), (have_area, have_perimeter) in zip(expected, got):
        if abs(have_area / want_area - 1) > 0.01 or abs(have_perimeter / want_perimeter - 1) > 0.01:
            raise FoldError(
                f"{fingers[0][0]} and its {len(fingers) - 1} other fingers: junctions "
                f"{have_area:.4g} m2, {have_perimeter:.4g} m against the kit's "
                f"{want_area:.4g} m2, {want_perimeter:.4g} m")

    names = " ".join(name for name, *_ in fingers)
    return [f"* {len(fingers)} fingers folded: {names}",
            f"{fingers[0][0]} {drain} {gate} {source} {bulk} {model} "
            f"w={width * 1e6:.6g}u l={length} ng={len(fingers)} "
            f"ad={area[drain] * 1e12:.6g}p pd={perimeter[drain] * 1e6:.6g}u "
            f"as={area[source] * 1e12:.6g}p ps={perimeter[source] * 1e6:.6g}u "
            f"pre_layout=0 rfmode=1"]


def fold(text):
    out = []
    groups = defaultdict(list)
    order = []
    first_device = None
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in RF_MODELS:
            out.append(line)
            continue
        # a dummy with every terminal on one net carries nothing, and its extracted
        # junctions take in the whole tie ring's diffusion
        if len(set(words[1:5])) == 1:
            out.append(f"* shorted dummy dropped: {words[0]} on {words[1]}")
            continue
        params = dict(word.split("=", 1) for word in words[6:])
        if params.get("rfmode") != "1":
            out.append(line)
            continue
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise FoldError(f"{words[0]} is not a single finger: {line}")
        drain, gate, source, bulk, model = words[1:6]
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            order.append(key)
        groups[key].append((words[0], drain, source, params))
        if first_device is None:
            first_device = len(out)
            out.append(None)
    if first_device is None:
        raise FoldError("the netlist has no single-finger RF device")

    folded = []
    devices = 0
    for key in order:
        model, gate, bulk, length, _ = key
        fingers = groups[key]
        cells = split_cells(fingers)
        for cell in cells:
            folded.extend(fold_cell(cell, fingers, len(cells), model, gate, bulk, length))
            devices += 1
    out[first_device:first_device + 1] = folded
    return out, devices, sum(len(f) for f in groups.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        lines, devices, fingers = fold(args.extracted.read_text())
    except (OSError, FoldError) as error:
        sys.exit(f"fold_rf: {error}")
    header = (f"* generated by scripts/fold_rf.py from {args.extracted}: "
              f"{fingers} RF fingers folded into {devices} devices")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join([header] + lines) + "\n")
    print(f"fold_rf: {fingers} fingers into {devices} devices, {args.output}")


if __name__ == "__main__":
    main()
