#!/usr/bin/env python3
"""Eq. 8 at each locked corner for the amplifier's M1 and M2, beside the core_noise bench's noise figure."""
import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sweep_m1  # noqa: E402

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TEMPERATURES = {"tt": 25, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40}

# the amplifier as built: ten M1 cells of seven fingers, ten M2 cells of six, Q = 10 inductors
M1_CELLS, M1_CELL_FINGERS = 10, 7
M2_FINGERS = 60
LG, LS = 7.0e-9, 0.9e-9
# the core_noise bench feeds the mirror 50 uA, so M1 carries 70 x 50 uA at every corner
ID = 3.5e-3
# the replica holds M1's drain about 100 mV above its VDSAT
VDS1 = 0.25
# gate resistance of the extracted row of ten cells (design notes, gate resistance section)
RG_EXTRACTED = 1.0


def eq8(fig, kelvin, r_gate, wt=None):
    """Eq. 8 with the inductors' losses and the gate resistance in series with the source.

    The noise factor is referred to a source at 290 K, so the drain noise enters as S_id / 4kT0 and
    the series losses at their own temperature, kelvin / 290 times their 290 K share.
    """
    kt4 = 4 * K_BOLTZMANN * T0
    w0 = sweep_m1.W0
    r_loss = w0 * (LG + LS) / sweep_m1.Q
    wt = wt or fig["gm1"] / fig["cin"]
    gd01 = fig["sid1"] / kt4
    gd02 = fig["sid2"] / kt4
    c1 = fig["c1"] + fig["cgs2x"]
    m2_term = (w0 * c1 / fig["gm2"]) ** 2 * (gd02 / gd01) * (1 + wt * LS / sweep_m1.RS) ** 2
    factor = 1 + (r_loss + r_gate) / sweep_m1.RS * kelvin / T0 + gd01 * sweep_m1.RS * (w0 / wt) ** 2 * (1 + m2_term)
    return {"wt": wt, "real_in": wt * LS + r_loss + r_gate, "nf_db": 10 * math.log10(factor)}


def run(deck_text, corner, name, *extra):
    deck = ROOT / "build" / "sweeps" / "eq8" / f"{name}_{corner}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), corner,
                          "-o", str(deck.parent / f"{name}_{corner}"), *extra], capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"eq8_corners: {corner} failed\n{out.stderr}")
    figures = {}
    for line in out.stdout.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            figures[key.strip()] = float(value.split()[0])
    return figures


def input_deck():
    """core_noise's own deck with its .noise run swapped for the impedance looking into Lg."""
    text = (ROOT / "benches" / "core_noise.sp").read_text()
    head, control, _ = text.partition(".control")
    if not control:
        sys.exit("eq8_corners: benches/core_noise.sp has no .control section")
    return head + """.control
set num_threads=1
ac lin 1 1.9e9 1.9e9
let zin = v(rf_in) / (-i(vemf))
let zin_real = real(zin)
let zin_imag = imag(zin)
echo "zin_real = $&zin_real"
echo "zin_imag = $&zin_imag"
.endc
.end
"""


def one_corner(corner):
    fingers = M1_CELLS * M1_CELL_FINGERS
    deck = sweep_m1.DEVICE.format(fingers=fingers, width=fingers * sweep_m1.FINGER_UM, w2=M2_FINGERS * 10,
                                  w2fingers=M2_FINGERS, cells=M1_CELLS, cellfingers=M1_CELL_FINGERS,
                                  cellwidth=M1_CELL_FINGERS * sweep_m1.FINGER_UM, vds1=VDS1, id=ID, f0=sweep_m1.F0)
    fig = run(deck, corner, "device")
    fig |= run(input_deck(), corner, "input", "-c", str(ROOT / "build" / "folded" / "naikor_core.spice"))
    return corner, fig


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--simulated", nargs=4, type=float, metavar="NF_DB",
                        help="core_noise's extracted noise figure at tt, ss_hot, ss_cold and ff_cold")
    args = parser.parse_args()

    with ThreadPoolExecutor(args.jobs) as pool:
        found = dict(pool.map(one_corner, CORNERS))

    print("| corner | VGS1 (V) | Cgs1 (pF) | device fT (GHz) | wT Ls + r + Rg (ohm) | Eq. 8 NF (dB) "
          "| Re Zin, extracted (ohm) | effective fT (GHz) | Eq. 8 NF, effective fT (dB) | core_noise NF, extracted (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for index, corner in enumerate(CORNERS):
        fig = found[corner]
        kelvin = 273.15 + TEMPERATURES[corner]
        device = eq8(fig, kelvin, RG_EXTRACTED)
        # the wT that the extracted input shows, with the board block, RB1 and the wiring on the gate
        r_loss = sweep_m1.W0 * (LG + LS) / sweep_m1.Q
        wt_effective = (fig["zin_real"] - r_loss - RG_EXTRACTED) / LS
        effective = eq8(fig, kelvin, RG_EXTRACTED, wt_effective)
        simulated = f"{args.simulated[index]:.2f}" if args.simulated else "not given"
        print(f"| {corner} | {fig['vgs1']:.3f} | {fig['cin'] * 1e12:.3f} | {device['wt'] / 2 / math.pi / 1e9:.1f} | "
              f"{device['real_in']:.1f} | {device['nf_db']:.2f} | {fig['zin_real']:.1f} | "
              f"{wt_effective / 2 / math.pi / 1e9:.1f} | {effective['nf_db']:.2f} | {simulated} |")


if __name__ == "__main__":
    main()
