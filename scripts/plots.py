#!/usr/bin/env python3
"""Datasheet curves at one corner: gain and noise figure near 1.9 GHz, S-parameters over 0.1 to 10 GHz."""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from naikor_rf.nf import noise_factor, read_noise  # noqa: E402
from naikor_rf.sparam import read_s2p  # noqa: E402

CORNER = sys.argv[1] if len(sys.argv) > 1 else "tt"
WORK = ROOT / "build" / "plots" / CORNER
OUT = ROOT / "doc" / "plots"
EXTRACTED = ROOT / "build" / "extracted" / "naikor_core.spice"


def simulate(bench, *edits):
    """Run a copy of a bench with its sweep widened."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if old not in text:
            sys.exit(f"plots: {bench}.sp has no line '{old}'")
        text = text.replace(old, new)
    deck = WORK / f"{bench}_wide.sp"
    deck.write_text(text)
    folder = WORK / bench
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), CORNER,
                             "-o", str(folder), "-c", str(EXTRACTED)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plots: {bench} failed\n{result.stderr}")
    return folder


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)

    # gain from the ac bench, written out over a wider span
    ac = simulate("ac", ("ac lin 21 1.8e9 2e9", "ac lin 81 1.5e9 2.3e9"),
                  ("meas ac gain_db find gain at=1.9e9", "wrdata gain.txt gain"))
    gain = np.loadtxt(ac / "gain.txt")
    noise = simulate("noise", ("noise v(rf_out) vemf lin 5 1.8e9 2e9 1", "noise v(rf_out) vemf lin 81 1.5e9 2.3e9"))
    freq, _, inoise = read_noise(noise / "noise.txt")
    nf_db = 10 * np.log10(noise_factor(inoise))

    figure, left = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    left.plot(gain[:, 0] / 1e9, gain[:, 1], color="tab:blue")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("gain from half the EMF (dB)", color="tab:blue")
    right = left.twinx()
    right.plot(freq / 1e9, nf_db, color="tab:red")
    right.set_ylabel("noise figure (dB)", color="tab:red")
    left.axvspan(1.85, 1.95, color="0.9")
    left.set_title(f"Naikor gain and noise figure, code 4, {CORNER}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"gain_nf_{CORNER}.png")

    sparam = simulate("sparam")
    freq, s = read_s2p(sparam / "naikor.s2p")
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for (row, col), label in [((0, 0), "S11"), ((1, 0), "S21"), ((1, 1), "S22"), ((0, 1), "S12")]:
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, row, col])), label=label)
    axis.set_xscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", color="0.9")
    axis.set_title(f"Naikor S-parameters, code 4, {CORNER}, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / f"sparam_{CORNER}.png")


if __name__ == "__main__":
    main()
