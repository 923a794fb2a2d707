#!/usr/bin/env python3
"""Size M1 at 3.5 mA: Eq. 8 with the gate resistance and Q = 10 inductors under the 50 ohm match, against ngspice .noise."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from naikor_rf.nf import nf_db_from_file  # noqa: E402

K_BOLTZMANN = 1.380649e-23
F0 = 1.9e9
W0 = 2 * math.pi * F0
RS = 50.0
Q = 10.0
ID = 3.5e-3
VDS1 = 0.30
FINGER_UM = 10
CELL_FINGERS = 7
CELLS = [4, 6, 8, 10, 12, 14, 16]
W2_CELLS, W2_CELL_FINGERS = 10, 6
CORNER = "tt"
KELVIN = 273.15 + 25

DEVICE = """\
* M1 {fingers} x 10 um at 3.5 mA
vdd1 d1 0 {vds1}
vg1 g1 0 dc 0.45 ac 1
xm1 d1 g1 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers}
* one RF cell at the same bias for the model's gate resistance; DC is the same in both modes,
* and the plain mode gives the capacitances as instance figures
vdcell dcell 0 {vds1}
ecell gcell 0 g1 0 1
xcell dcell gcell 0 0 sg13_lv_nmos w={cellwidth}u l=0.13u ng={cellfingers} rfmode=1
* M2 at the same current, its source held at M1's drain voltage
vdd2 d2 0 1.2
vg2 g2 0 dc 0.9
vs2 s2 0 {vds1}
xm2 d2 g2 s2 0 sg13_lv_nmos w={w2}u l=0.13u ng={w2fingers}
.options method=gear reltol=1e-4
.control
set num_threads=1
dc vg1 0.3 0.8 0.5m
let id1 = -i(vdd1)
meas dc vgs1 find v(g1) when id1={id}
set vgone = "$&vgs1"
dc vg2 0.5 1.3 0.5m
let id2 = -i(vdd2)
meas dc vg2b find v(g2) when id2={id}
set vgtwo = "$&vg2b"
alter vg1 dc = $vgone
alter vg2 dc = $vgtwo
op
let rg1 = @n.xcell.nsg13_lv_nmos[rg]
let gm1 = @n.xm1.nsg13_lv_nmos[gm]
let sid1 = @n.xm1.nsg13_lv_nmos[sid]
let gm2 = @n.xm2.nsg13_lv_nmos[gm]
let sid2 = @n.xm2.nsg13_lv_nmos[sid]
let cdrain1 = @n.xm1.nsg13_lv_nmos[cdd]+@n.xm1.nsg13_lv_nmos[cjd]+@n.xm1.nsg13_lv_nmos[cgdol]
let cgs2 = @n.xm2.nsg13_lv_nmos[cgs]+@n.xm2.nsg13_lv_nmos[cgsol]+@n.xm2.nsg13_lv_nmos[css]+@n.xm2.nsg13_lv_nmos[cjs]
echo "vgs1 = $vgone"
echo "vg2 = $vgtwo"
echo "gm1 = $&gm1"
echo "rg1 = $&rg1"
echo "sid1 = $&sid1"
echo "gm2 = $&gm2"
echo "sid2 = $&sid2"
echo "c1 = $&cdrain1"
echo "cgs2x = $&cgs2"
ac lin 1 {f0} {f0}
let cin = imag(-i(vg1))/(2*3.14159265*{f0})
echo "cin = $&cin"
.endc
.end
"""

MATCHED = """\
* M1 as {cells} RF cells under its match, M2 in cascode: .noise with a noiseless source
vemf emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
cblock src rf_in 10p
xlg rf_in g1 naikor_inductor l={lg}
xls s1 0 naikor_inductor l={ls}
* gate bias through a noiseless resistor, so only M1, M2 and the inductors are counted
vbias1 vb1 0 {vgs1}
rb1 vb1 g1 100k noisy=0
{m1cells}
vbias2 g2 0 {vb2}
{m2cells}
* drain current read across 1 ohm to the supply
vdd vdd 0 1.2
rload vdd d2 1 noisy=0
.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(d2) vemf lin 3 1.8e9 2e9
setplot noise1
wrdata {noisefile} onoise_spectrum inoise_spectrum
.endc
.end
"""


def run(deck_text, name):
    deck = ROOT / "build" / "sweeps" / "m1" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    out = subprocess.run([sys.executable, str(ROOT / "scripts" / "blocksim.py"), str(deck), CORNER,
                          "-o", str(deck.parent / name)], capture_output=True, text=True)
    if out.returncode != 0:
        sys.exit(f"sweep_m1: {name} failed\n{out.stderr}")
    figures = {}
    for line in out.stdout.splitlines():
        if " = " in line:
            key, _, value = line.partition(" = ")
            try:
                figures[key.strip()] = float(value.split()[0])
            except ValueError:
                pass
    return figures, deck.parent / name


def eq8(fig, cells):
    """Eq. 8 with the Q = 10 losses of Lg and Ls and the row's gate resistance in series with the source."""
    kt4 = 4 * K_BOLTZMANN * KELVIN
    cin = fig["cin"]
    wt = fig["gm1"] / cin
    r_loss = 1.0 / (Q * W0 * cin)
    r_gate = fig["rg1"] / cells
    ls = (RS - r_loss - r_gate) / wt
    lg = 1.0 / (W0 ** 2 * cin) - ls
    gd01 = fig["sid1"] / kt4
    gd02 = fig["sid2"] / kt4
    c1 = fig["c1"] + fig["cgs2x"]
    m2_term = (W0 * c1 / fig["gm2"]) ** 2 * (gd02 / gd01) * (1 + wt * ls / RS) ** 2
    factor = 1 + (r_loss + r_gate) / RS + gd01 * RS * (W0 / wt) ** 2 * (1 + m2_term)
    return {"wt": wt, "r_loss": r_loss, "r_gate": r_gate, "ls": ls, "lg": lg, "nf_db": 10 * math.log10(factor),
            "m2_share": gd01 * RS * (W0 / wt) ** 2 * m2_term}


def cell_row(prefix, nodes, cells, fingers):
    return "\n".join(f"x{prefix}_{index + 1} {nodes} sg13_lv_nmos w={fingers * FINGER_UM}u l=0.13u ng={fingers} "
                     f"rfmode=1" for index in range(cells))


def main():
    rows = []
    w2_fingers = W2_CELLS * W2_CELL_FINGERS
    for cells in CELLS:
        fingers = cells * CELL_FINGERS
        common = dict(fingers=fingers, width=fingers * FINGER_UM, w2=w2_fingers * FINGER_UM, w2fingers=w2_fingers,
                      cells=cells, cellfingers=CELL_FINGERS, cellwidth=CELL_FINGERS * FINGER_UM,
                      vds1=VDS1, id=ID, f0=F0)
        fig, _ = run(DEVICE.format(**common), f"device_{cells}")
        model = eq8(fig, cells)
        if model["ls"] <= 0 or model["lg"] <= 0:
            rows.append((cells, fig, model, float("nan")))
            continue
        noisefile = "noise.txt"
        text = MATCHED.format(lg=f"{model['lg']:.4e}", ls=f"{model['ls']:.4e}", vgs1=fig["vgs1"],
                              vb2=fig["vg2"], noisefile=noisefile,
                              m1cells=cell_row("m1", "d1 g1 s1 0", cells, CELL_FINGERS),
                              m2cells=cell_row("m2", "d2 g2 d1 0", W2_CELLS, W2_CELL_FINGERS), **common)
        _, folder = run(text, f"matched_{cells}")
        simulated = nf_db_from_file(folder / noisefile, F0, RS)
        rows.append((cells, fig, model, simulated))

    print("| cells | W1 (um) | VGS1 (V) | Cgs1 (pF) | fT (GHz) | Rg (ohm) | Ls (nH) | Lg (nH) | loss (ohm) "
          "| Eq. 8 NF (dB) | ngspice NF (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for cells, fig, model, simulated in rows:
        print(f"| {cells} | {cells * CELL_FINGERS * FINGER_UM} | {fig['vgs1']:.3f} | {fig['cin'] * 1e12:.3f} | "
              f"{model['wt'] / 2 / math.pi / 1e9:.1f} | {model['r_gate']:.1f} | {model['ls'] * 1e9:.2f} | "
              f"{model['lg'] * 1e9:.2f} | {model['r_loss']:.1f} | {model['nf_db']:.2f} | {simulated:.2f} |")
    best = min(rows, key=lambda row: row[2]["nf_db"])
    print(f"best_w1_um = {best[0] * CELL_FINGERS * FINGER_UM}")
    print(f"best_eq8_nf_db = {best[2]['nf_db']:.3f}")


if __name__ == "__main__":
    np.seterr(all="raise")
    main()
