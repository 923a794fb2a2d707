#!/usr/bin/env python3
"""Datasheet curves: gain, noise figure and S-parameters at the locked corners, the two-tone spectrum, the wake-up."""
import argparse
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from naikor_rf import iip3, wake  # noqa: E402
from naikor_rf.common import read_wrdata  # noqa: E402
from naikor_rf.nf import noise_factor, read_noise  # noqa: E402
from naikor_rf.sparam import read_s2p  # noqa: E402

OUT = ROOT / "doc" / "plots"
EXTRACTED = ROOT / "build" / "folded" / "naikor_core.spice"
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_cold"]
# the wakeup bench's -30 dBm tone, as its post reads it
WAKE_EMF = 0.02
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def simulate(corner, bench, *edits):
    """Run a copy of a bench with its sweep widened."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if old not in text:
            sys.exit(f"plots: {bench}.sp has no line '{old}'")
        text = text.replace(old, new)
    work = ROOT / "build" / "plots" / corner
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{bench}_wide.sp"
    deck.write_text(text)
    folder = work / bench
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), corner,
                             "-o", str(folder), "-c", str(EXTRACTED)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {bench} failed\n{result.stderr}")
    return folder


def corner_curves(corner):
    """Gain and noise figure over 1.5 to 2.3 GHz and the S-parameters over 0.1 to 10 GHz at one corner."""
    ac = simulate(corner, "ac", ("ac lin 21 1.8e9 2e9", "ac lin 81 1.5e9 2.3e9"),
                  ("meas ac gain_db find gain at=1.9e9", "wrdata gain.txt gain"))
    gain = np.loadtxt(ac / "gain.txt")
    noise = simulate(corner, "noise",
                     ("noise v(rf_out) vemf lin 5 1.8e9 2e9 1", "noise v(rf_out) vemf lin 81 1.5e9 2.3e9"))
    freq, _, inoise = read_noise(noise / "noise.txt")
    sparam = simulate(corner, "sparam")
    s_freq, s = read_s2p(sparam / "naikor.s2p")
    return {"gain": gain, "nf": (freq, 10 * np.log10(noise_factor(inoise))), "s": (s_freq, s)}


def plot_corners(curves):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5.2), dpi=110, sharex=True)
    for corner, curve in curves.items():
        upper.plot(curve["gain"][:, 0] / 1e9, curve["gain"][:, 1], color=COLOURS[corner], label=corner)
        lower.plot(curve["nf"][0] / 1e9, curve["nf"][1], color=COLOURS[corner], label=corner)
    for axis in (upper, lower):
        axis.axvspan(1.85, 1.95, color="0.92")
        axis.grid(True, color="0.9")
    upper.set_ylabel("gain from half the EMF (dB)")
    lower.set_ylabel("noise figure (dB)")
    lower.set_xlabel("frequency (GHz)")
    upper.legend(fontsize=8)
    upper.set_title("Naikor gain and noise figure, code 4, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "gain_nf_corners.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, curve in curves.items():
        freq, s = curve["s"]
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 0, 0])), color=COLOURS[corner], label=corner)
    axis.set_xscale("log")
    axis.axvspan(1.85, 1.95, color="0.92")
    axis.axhline(-7, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", color="0.9")
    axis.set_title("Naikor S11, code 4, extracted core (dashed: the -7 dB limit)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "s11_corners.png")


def plot_twotone(path, title):
    """The output spectrum of a two-tone run near the tones, from its wrdata file."""
    t, y = iip3.read_transient(path)
    start, stop = iip3.choose_window(t, 1.1e-6, 1.3e-6, iip3.base_period(1.895e9, 1.905e9))
    step, amplitude = iip3.spectrum(t, y, start, stop, 1.915e9)
    freq = np.arange(len(amplitude)) * step
    near = (freq > 1.85e9) & (freq < 1.95e9)
    level = 20 * np.log10(np.maximum(amplitude[near], 1e-9))
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.vlines(freq[near] / 1e9, level.min() - 5, level, color="tab:blue", linewidth=1.2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("amplitude at rf_out (dBV)")
    axis.grid(True, color="0.9")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "twotone_tt.png")


def sequence_levels(run_log):
    """The eight held codes' test_pin levels (mV) that the sequence bench printed."""
    levels = {}
    for line in Path(run_log).read_text().splitlines():
        match = re.fullmatch(r"code([0-7])_level_mv = (\S+)", line.strip())
        if match:
            levels[int(match[1])] = float(match[2])
    if sorted(levels) != list(range(8)):
        sys.exit(f"plots: {run_log} lacks some of the eight code levels")
    return [levels[code] for code in range(8)]


def model_levels(testbench_log):
    """The levels that the logic testbench read from the model in its first full run."""
    for line in Path(testbench_log).read_text().splitlines():
        match = re.search(r"codes 0 to 7: ((?:\S+ ){8})mV", line)
        if match:
            return [float(word) for word in match[1].split()]
    sys.exit(f"plots: {testbench_log} has no line of code levels")


def plot_levels(transistors, model, title):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot(range(8), transistors, "o-", color="black", label="whole circuit, extracted core (sequence bench)")
    if model:
        axis.plot(range(8), model, "s--", color="tab:blue", label="real-number model (logic bench)")
    axis.set_xlabel("code")
    axis.set_ylabel("test_pin (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, color="0.9")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "test_pin_levels_tt.png")


def plot_wakeup(runs, title):
    """Gain of the -30 dBm tone against time from en rising, from the wakeup bench's wrdata files."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, path in runs:
        data, _ = read_wrdata(path, 4)
        t, out, en = data[:, 0], data[:, 1], data[:, 3]
        enable = wake.enable_edge(t, en)
        ends, amplitude = wake.sliding_amplitude(t, out, 1.9e9, t[0], t[-1] - 1e-15)
        gain = 20 * np.log10(np.maximum(amplitude, 1e-9) / (0.5 * WAKE_EMF))
        axis.plot((ends - enable) * 1e9, gain, label=corner, linewidth=1.2)
    axis.set_xlim(-100, None)
    axis.set_ylim(-10, None)
    axis.set_xlabel("time from en rising (ns)")
    axis.set_ylabel("gain of a -30 dBm tone (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, color="0.9")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "wakeup_corners.png")


def shrink_layout(picture):
    """A small copy of the flow's own picture of the routed sequencer."""
    from PIL import Image
    with Image.open(picture) as image:
        small = image.convert("RGB").resize((360, 360), Image.LANCZOS)
        small.quantize(64).save(OUT / "naikor_sequencer_layout.png", optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=LOCKED)
    parser.add_argument("--twotone", help="wrdata file of a two-tone run at tt (make twotone)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--sequence", help="run.log of the sequence bench at tt")
    parser.add_argument("--logic", help="sequencer_tb.log of the logic bench")
    parser.add_argument("--sequencer-layout", help="final_all picture of the flow (make flow)")
    parser.add_argument("--wakeup", nargs="*", default=[], metavar="CORNER=FILE",
                        help="wakeup.txt of the wakeup bench at each corner")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    if args.wakeup:
        plot_wakeup([item.split("=", 1) for item in args.wakeup],
                    "Naikor wake-up: gain of a -30 dBm tone from en rising, extracted core")
    if args.corners:
        with ThreadPoolExecutor(args.jobs) as pool:
            plot_corners(dict(zip(args.corners, pool.map(corner_curves, args.corners))))
    if args.twotone:
        plot_twotone(args.twotone, "Naikor two-tone output at tt, -30 dBm a tone, extracted core")
    if args.sequencer_layout:
        shrink_layout(args.sequencer_layout)
    if args.sequence:
        plot_levels(sequence_levels(args.sequence), model_levels(args.logic) if args.logic else None,
                    "Naikor test_pin level against code, -25 dBm tone, tt")


if __name__ == "__main__":
    main()
