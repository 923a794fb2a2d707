#!/usr/bin/env python3
"""Peak voltages of the RF devices at each level of benches/strong.sp, and the gain before and after."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from naikor_rf import MeasurementError  # noqa: E402
from naikor_rf.cascade import tone_amplitude  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402

F0 = 1.9e9
R_SOURCE = 50.0
SHORTEST_LEVEL = 50e-9
GAIN_WINDOW = 100e-9
# the gain after the strong tone is read this long after it ends
RECOVERY = 200e-9
# the highest supply, and the least drain-source breakdown of sg13_lv in the SG13G2
# process specification (table of MOS parameters)
SUPPLY_RATING = 1.32
BREAKDOWN = 2.0
CELLS = 10


def level_dbm(emf_amplitude):
    """Available power from 50 ohm for a peak EMF."""
    return 10 * math.log10((emf_amplitude / 2) ** 2 / (2 * R_SOURCE) / 1e-3)


def levels(t, amp):
    """[(start, stop, amplitude)] of the spans where the EMF amplitude holds still."""
    change = np.flatnonzero(np.abs(np.diff(amp)) > 1e-9 * np.max(np.abs(amp)))
    edges = [t[0]] + [t[i] for i in change] + [t[-1]]
    spans = []
    for start, stop in zip(edges, edges[1:]):
        if stop - start >= SHORTEST_LEVEL:
            inside = (t > start) & (t < stop)
            spans.append((start, stop, float(np.median(amp[inside]))))
    if len(spans) < 3:
        raise MeasurementError(f"found {len(spans)} held levels, need a weak one, strong ones and a weak one")
    if abs(spans[0][2] - spans[-1][2]) > 1e-6 * spans[0][2]:
        raise MeasurementError("the run does not end on the level it started with")
    return spans


def devices(columns):
    """{device: (drain, gate, source)} as voltage arrays, from the named columns."""
    need = ["v(vdd)", "v(xdut.g1)", "v(xdut.s1)", "v(xdut.d2)", "v(xdut.xcore.g2)", "v(rf_out)",
            "v(xdut.xfollow.gate)", "v(xdut.xdetect.detector_gate)", "v(xdut.xdetect.hold)"]
    need += [f"v(xdut.xcore.d1_{k})" for k in range(1, CELLS + 1)]
    missing = [name for name in need if name not in columns]
    if missing:
        raise MeasurementError(f"no column for {', '.join(missing)}")
    found = {}
    for k in range(1, CELLS + 1):
        d1 = columns[f"v(xdut.xcore.d1_{k})"]
        found[f"M1 cell {k}"] = (d1, columns["v(xdut.g1)"], columns["v(xdut.s1)"])
        found[f"M2 cell {k}"] = (columns["v(xdut.d2)"], columns["v(xdut.xcore.g2)"], d1)
    found["MF"] = (columns["v(vdd)"], columns["v(xdut.xfollow.gate)"], columns["v(rf_out)"])
    found["MD"] = (columns["v(vdd)"], columns["v(xdut.xdetect.detector_gate)"], columns["v(xdut.xdetect.hold)"])
    return found


def peaks(drain, gate, source, inside):
    """Largest magnitude of vds, vgs and vdg over the samples where inside holds."""
    return (float(np.max(np.abs(drain[inside] - source[inside]))),
            float(np.max(np.abs(gate[inside] - source[inside]))),
            float(np.max(np.abs(drain[inside] - gate[inside]))))


def gain_db(t, rf_out, amplitude, start):
    stop = start + GAIN_WINDOW
    return 20 * math.log10(tone_amplitude(t, rf_out, F0, start, stop) / (amplitude / 2))


def analyse(t, columns):
    spans = levels(t, columns["v(amp)"])
    parts = devices(columns)
    rows = []
    for start, stop, amplitude in spans[1:-1]:
        inside = (t >= start) & (t <= stop)
        worst = {}
        for name, (drain, gate, source) in parts.items():
            kind = name.split()[0]
            values = peaks(drain, gate, source, inside)
            worst[kind] = tuple(max(a, b) for a, b in zip(worst.get(kind, (0, 0, 0)), values))
        rows.append((level_dbm(amplitude), worst))

    first, last = spans[0], spans[-1]
    if first[1] - first[0] < 2 * GAIN_WINDOW or last[1] - last[0] < RECOVERY + GAIN_WINDOW:
        raise MeasurementError("the weak tone is too short for its gain windows")
    before = gain_db(t, columns["v(rf_out)"], first[2], first[1] - GAIN_WINDOW)
    after = gain_db(t, columns["v(rf_out)"], last[2], last[0] + RECOVERY)
    return rows, before, after


def rated(rows, limit):
    """The largest level below which no device's peak reached the limit, or None."""
    best = None
    for level, worst in sorted(rows, key=lambda row: row[0]):
        if max(max(values) for values in worst.values()) >= limit:
            break
        best = level
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="strong.txt written by benches/strong.sp")
    args = parser.parse_args()
    try:
        data, names = read_wrdata(args.data, range(2, 100))
        if names is None or names[0] != "time":
            raise MeasurementError(f"{args.data}: no vector names (set wr_vecnames, wr_singlescale)")
        columns = {name: data[:, index] for index, name in enumerate(names)}
        rows, before, after = analyse(data[:, 0], columns)
    except MeasurementError as error:
        sys.exit(f"strong_input: {error}")

    kinds = list(rows[0][1])
    print("| level, dBm | " + " | ".join(f"{kind} vds / vgs / vdg, V" for kind in kinds) + " |")
    print("|---" * (len(kinds) + 1) + "|")
    for level, worst in rows:
        cells = [" / ".join(f"{v:.2f}" for v in worst[kind]) for kind in kinds]
        print(f"| {level:+.1f} | " + " | ".join(cells) + " |")
    print()
    for limit in (SUPPLY_RATING, BREAKDOWN):
        best = rated(rows, limit)
        text = "below the lowest level run" if best is None else f"{best:+.1f} dBm"
        print(f"largest level with every peak under {limit:.2f} V: {text}")
    print(f"gain_before_db = {before:.3f}")
    print(f"gain_after_db = {after:.3f}")
    print(f"gain_change_db = {after - before:.3f}")


if __name__ == "__main__":
    main()
