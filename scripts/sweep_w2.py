#!/usr/bin/env python3
"""Choose W2 and vb2 at tt: Eq. 16 for M1, M2 and the follower, from Taylor coefficients at each bias."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F0 = 1.9e9
W0 = 2 * math.pi * F0
RS = 50.0
ID = 3.5e-3
VDD = 1.2
VD2 = 1.15
STEP = 1e-3
SPAN = 0.04
CORNER = "tt"

# M1 as sized from Eq. 8 and matched in the S-parameter bench, the follower as drawn
W1_FINGERS = 70
LG, LS, C_BLOCK, Q = 7.0e-9, 0.9e-9, 10e-12, 10.0
# gate capacitance that resonates Lg + Ls with the board block at 1.9 GHz
CGS1 = 1.0 / (W0 ** 2 * (LG + LS) - 1.0 / C_BLOCK)
R_LOSS = W0 * (LG + LS) / Q
FOLLOWER = "w={fw}u l=0.13u ng={fng}"
FOLLOWER_W, FOLLOWER_NG = 400, 40
TAIL = "w=200u l=0.5u ng=100"
# the 168 ohm shunt beside Ld's own loss, (1 + Q^2) times its series resistance
R_SHUNT, LD = 168.0, 8e-9
R_D2 = 1.0 / (1.0 / R_SHUNT + 1.0 / (W0 * LD / Q * (1 + Q ** 2)))
# M2 is ten cells over the ten M1 cells, so it moves in steps of ten fingers; DC is the same
# on the RF model, and the plain one gives the capacitances as instance figures
W2_FINGERS = [20, 30, 40, 50, 60, 70, 80, 100]
VDS1_SET = [0.25, 0.30, 0.35]

DECK = """\
* Taylor coefficients of M1, M2 ({w2} um) and the follower at one bias
.param vds1={vds1}
vd1 d1 0 {{vds1}}
vg1 g1 0 0.45
xm1 d1 g1 0 0 sg13_lv_nmos w={w1}u l=0.13u ng={w1ng}
vd2 d2 0 {vd2}
vg2 g2 0 0.9
vs2 s2 0 {{vds1}}
xm2 d2 g2 s2 0 sg13_lv_nmos w={w2}u l=0.13u ng={w2ng}
* follower from vdd at its gate, tail on a 20 uA diode as in the bias DAC
vdf df 0 {vdd}
vgf gf 0 {vdd}
xmf df gf out 0 sg13_lv_nmos {follower}
ibf df bf 20u
xmbf bf bf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xtail out bf 0 0 sg13_lv_nmos {tail}
.options method=gear reltol=1e-5
.control
set num_threads=1
dc vg1 0.3 0.7 0.5m
let id1 = -i(vd1)
meas dc vgs1 find v(g1) when id1={id}
set vgone = "$&vgs1"
dc vg2 0.5 1.3 0.5m
let id2 = -i(vd2)
meas dc vgate2 find v(g2) when id2={id}
set vgtwo = "$&vgate2"
echo "vgs1 = $vgone"
echo "vb2 = $vgtwo"
alter vg1 dc = $vgone
alter vg2 dc = $vgtwo
op
let vdsat2 = @n.xm2.nsg13_lv_nmos[vdss]
let c1 = @n.xm1.nsg13_lv_nmos[cdd]+@n.xm1.nsg13_lv_nmos[cjd]+@n.xm1.nsg13_lv_nmos[cgdol]+@n.xm2.nsg13_lv_nmos[cgs]+@n.xm2.nsg13_lv_nmos[cgsol]+@n.xm2.nsg13_lv_nmos[css]+@n.xm2.nsg13_lv_nmos[cjs]
let vrest = v(out)
echo "vdsat2 = $&vdsat2"
echo "c1 = $&c1"
echo "rest = $&vrest"
dc vg1 0.3 0.7 {step}
wrdata m1.txt -i(vd1)
dc vs2 {s2lo} {s2hi} {step}
wrdata m2.txt -i(vd2)
dc vgf {flo} {fhi} {step}
wrdata follower.txt v(out)
.endc
.end
"""


def taylor(path, center):
    data = np.loadtxt(path)
    near = np.abs(data[:, 0] - center) <= SPAN + STEP / 2
    x = data[near, 0] - center
    coefficients = np.polyfit(x, data[near, 1], 5)[::-1]
    return coefficients[1], coefficients[2], coefficients[3]


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            try:
                figures[key.strip()] = float(value.split()[0])
            except ValueError:
                pass
    return figures


def simulate(w2_fingers, vds1, corner=CORNER):
    name = f"w2_{w2_fingers}_vds{int(vds1 * 1000)}_{corner}"
    folder = ROOT / "build" / "sweeps" / "w2" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder.parent / f"{name}.sp"
    deck.write_text(DECK.format(w1=W1_FINGERS * 10, w1ng=W1_FINGERS, w2=w2_fingers * 10, w2ng=w2_fingers,
                                vds1=vds1, vd2=VD2, vdd=VDD, id=ID, step=STEP,
                                s2lo=vds1 - SPAN, s2hi=vds1 + SPAN, flo=VDD - SPAN, fhi=VDD + SPAN,
                                follower=FOLLOWER.format(fw=FOLLOWER_W, fng=FOLLOWER_NG), tail=TAIL))
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), corner,
                          "-o", str(folder)], capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"sweep_w2: {name} failed\n{out.stderr}")
    return figures_of(out.stdout), folder


def eq16(figures, folder, vds1):
    d1, d2, d3 = taylor(folder / "m1.txt", figures["vgs1"])

    # Ls feeds M1's current back into the series-resonant input loop, so the loop voltage u
    # meets vgs1 = u - f id1 with the loop gain T = wT Ls / (Rs + r) (series-feedback distortion)
    feedback = LS / (CGS1 * (RS + R_LOSS))
    loop = d1 * feedback
    a1 = d1 / (1 + loop)
    a2 = d2 / (1 + loop) ** 3
    a3 = (d3 * (1 + loop) - 2 * d2 ** 2 * feedback) / (1 + loop) ** 5
    # M2's gate-source swing falls as its source rises
    s1, s2, s3 = taylor(folder / "m2.txt", vds1)
    g1, g2, g3 = -s1, s2, -s3
    c1, c2, c3 = taylor(folder / "follower.txt", VDD)

    # M2 as a current stage: M1's current splits between M2's channel and C1 at 1.9 GHz, so
    # the drain current is g(h^-1(i1)) with h = g + j w0 C1 v, expanded by series reversion
    h1 = g1 + 1j * W0 * figures["c1"]
    h2, h3 = g2, g3
    b1 = g1 / h1
    b2 = g2 / h1 ** 2 - g1 * h2 / h1 ** 3
    b3 = g3 / h1 ** 3 - 2 * g2 * h2 / h1 ** 4 + g1 * (2 * h2 ** 2 - h1 * h3) / h1 ** 5

    # Eq. 16, every term taken positive
    inv_1 = 0.75 * abs(a3 / a1)
    inv_2 = 0.75 * abs(b3 / b1)
    inv_12 = inv_1 + 1.5 * abs(a2 * b2 / b1) + abs(a1) ** 2 * inv_2

    # the pair into the load at d2, then the follower as a third stage
    gain1 = a1 * b1 * R_D2
    gain2 = (a2 * b1 + a1 ** 2 * b2) * R_D2
    gain3 = (a3 * b1 + 2 * a1 * a2 * b2 + a1 ** 3 * b3) * R_D2
    inv_total = inv_12 + 1.5 * abs(gain2 * c2 / c1) + abs(gain1) ** 2 * 0.75 * abs(c3 / c1)

    # Eq. 15 with its signs kept, for comparison
    cubic = gain3 * c1 + 2 * gain1 * gain2 * c2 + gain1 ** 3 * c3
    inv_signed = 0.75 * abs(cubic / (gain1 * c1))

    # loop voltage per volt of half the source EMF
    to_input = 2.0 / (W0 * CGS1 * (RS + R_LOSS))

    def dbm(inverse_square):
        amplitude = 1.0 / math.sqrt(inverse_square) / to_input
        return 10 * math.log10(amplitude ** 2 / (2 * RS) / 1e-3)

    return {
        "m1_dbm": dbm(inv_1),
        "m2_term_dbm": dbm(abs(a1) ** 2 * inv_2),
        "cascode_dbm": dbm(inv_12),
        "total_dbm": dbm(inv_total),
        "signed_dbm": dbm(inv_signed),
    }


def main():
    rows = []
    for vds1 in VDS1_SET:
        for fingers in W2_FINGERS:
            figures, folder = simulate(fingers, vds1)
            result = eq16(figures, folder, vds1)
            cold, _ = simulate(fingers, vds1, "ss_cold")
            headroom = VD2 - vds1 - figures["vdsat2"]
            rows.append((vds1, fingers, figures, result, headroom, cold["vb2"]))

    print("| M1 VDS (V) | W2 (um) | vb2 tt (V) | vb2 ss_cold (V) | M2 VDS less VDSAT (mV) | M1 alone (dBm) "
          "| M2 term (dBm) | M1 and M2 (dBm) | Eq. 16 with follower (dBm) | Eq. 15 signed (dBm) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for vds1, fingers, figures, result, headroom, vb2_cold in rows:
        print(f"| {vds1:.2f} | {fingers * 10} | {figures['vb2']:.3f} | {vb2_cold:.3f} | {headroom * 1e3:.0f} | "
              f"{result['m1_dbm']:.1f} | {result['m2_term_dbm']:.1f} | {result['cascode_dbm']:.1f} | "
              f"{result['total_dbm']:.1f} | {result['signed_dbm']:.1f} |")

    # the replica holds M1 at VDSAT1 + 0.1 V, the first row set; vb2 keeps 100 mV under
    # 1.08 V at ss_cold, and M2 keeps 100 mV above its VDSAT
    allowed = [row for row in rows
               if row[0] == VDS1_SET[0] and row[5] <= 1.08 - 0.1 and row[4] >= 0.1]
    best = max(allowed, key=lambda row: row[3]["total_dbm"])
    print(f"best_w2_um = {best[1] * 10}")
    print(f"best_vds1_v = {best[0]}")
    print(f"best_vb2_v = {best[2]['vb2']:.3f}")
    print(f"best_eq16_iip3_dbm = {best[3]['total_dbm']:.2f}")


if __name__ == "__main__":
    main()
