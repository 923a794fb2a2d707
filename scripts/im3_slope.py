#!/usr/bin/env python3
"""The whole circuit's two-tone at several levels, read over several 100 ns windows, outside CI."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import params  # noqa: E402
from naikor_rf import iip3  # noqa: E402

WINDOW = params.TWO_TONE_WINDOW


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", type=float, nargs="+", default=[-45.0, -40.0, -35.0], help="dBm a tone")
    parser.add_argument("--stop", type=float, default=300e-9, help="simulated time, s")
    parser.add_argument("--starts", type=float, nargs="+", default=[50e-9, 100e-9, 200e-9],
                        help="window starts, s; each window is 100 ns")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    work = Path(args.work or ROOT / "build" / "im3_slope" / args.corner).resolve()
    header, netlist, vdd, _ = params.developer_setup(args.corner, work)
    sim = params.Simulator(header, netlist, work, vdd)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        waves = list(pool.map(lambda dbm: bench.whole_two_tone(sim, dbm, args.stop, f"level_{dbm:+.0f}"),
                              args.levels))

    print("| level (dBm) | window (ns) | IM3 low (dBc) | IM3 high (dBc) | intercept (dBm) |")
    print("|---|---|---|---|---|")
    for dbm, (t, y) in zip(args.levels, waves):
        for start in args.starts:
            if start + WINDOW > args.stop + 1e-15:
                continue
            found = iip3.iip3(t, y, *params.TONES, dbm, start, start + WINDOW)
            print(f"| {dbm:.0f} | {start * 1e9:.0f} to {(start + WINDOW) * 1e9:.0f} | {found['im3_low_dbc']:.2f} "
                  f"| {found['im3_high_dbc']:.2f} | {found['iip3_dbm']:+.2f} |")


if __name__ == "__main__":
    main()
