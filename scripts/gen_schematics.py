#!/usr/bin/env python3
"""Type out the regular schematics: the core, the bias DAC, the replica and the enable cell (xschem/*.sch)."""
import math
from pathlib import Path

from fold_rf import kit_junctions

OUT = Path(__file__).resolve().parent.parent / "xschem"
MB2_W = "16u"
REP_M2_W = "1.3u"

# RDEG is 70 times the series loss of Ls (0.9 nH at Q = 10), in 10 um wide rppd
LS = 0.9e-9
RDEG_OHM = 70 * 2 * math.pi * 1.9e9 * LS / 10
GENERATED = "Typed out by scripts/gen_schematics.py (make schematics): edit the script, not this file"


def rppd_length(ohms, width, digits=4):
    """Length of an rppd bar of the given width, with the kit's 70 ohm um of end resistance."""
    return f"{(ohms - 70e-6 / width) * (width + 6e-9) / 260:.{digits}e}"


RDEG_L = rppd_length(RDEG_OHM, 10e-6, digits=3)

UNIT = dict(w="40u", l="2u")

# core cells: the kit's RF model adds about 40 ohm of gate resistance to every instance,
# so M1 and M2 are rows of small instances, one drawn cell each
FINGER_UM = 10
CORE_CELLS = 10
M1_FINGERS = 7
M2_FINGERS = 6
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# the kit's RF symbol netlists neither junctions nor pre_layout, so the core's devices carry their own format
RF_FORMAT = ("@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode "
             "ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout")


class Sheet:
    def __init__(self):
        self.lines = []
        self.texts = []
        self.label = 0

    def text(self, body, x, y, size=0.2):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, x, y, net, right):
        self.label += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} lab={net}}}")

    def port(self, kind, index, net, x0=-900, y0=-1000):
        self.lines.append(f"C {{{kind}.sym}} {x0} {y0 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        model = f"sg13_lv_{kind}mos"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        if kind == "n":
            self.pin(x + 20, y - 30, d, True)
            self.pin(x + 20, y + 30, s, True)
        else:
            self.pin(x + 20, y - 30, s, True)
            self.pin(x + 20, y + 30, d, True)
        self.pin(x - 20, y, g, False)
        self.pin(x + 20, y, b, True)

    def rf_nmos(self, name, x, y, d, g, s, fingers, outer="s"):
        # Junctions as drawn, and pre_layout=0 as the extractor writes it. The kit's pre_layout=1
        # lengthens the gate overlap by 9 nm as its estimate of the wiring, about 10 fF more on
        # each side of every M1 cell, which detuned the input (failures/schematic-core-gain.rst).
        # outer is the terminal that holds the end diffusions of an even row.
        width = fingers * FINGER_UM * 1e-6
        wide, narrow = kit_junctions(width, fingers)
        (ad, pd), (as_, ps) = (wide, narrow) if outer == "d" else (narrow, wide)
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_rf_nmos.sym}} {x} {y} 0 0 {{name={name}\nl=0.13u\n"
                          f"w={fingers * FINGER_UM}u\nng={fingers}\nm=1\nrfmode=1\nmodel=sg13_lv_nmos\n"
                          f"lvs_model=rfnmos\nspiceprefix=X\n"
                          f"ad={ad * 1e12:.4g}p\npd={pd * 1e6:.4g}u\nas={as_ * 1e12:.4g}p\nps={ps * 1e6:.4g}u\n"
                          f"pre_layout=0\nformat=\"{RF_FORMAT}\"\n}}")
        self.pin(x + 20, y - 30, d, True)
        self.pin(x + 20, y + 30, s, True)
        self.pin(x - 20, y, g, False)
        self.pin(x + 20, y, "vss", True)

    def cmim(self, name, x, y, top, bottom, side):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\n"
                          f"w={side}\nl={side}\nm=1\nspiceprefix=X\n}}")
        self.pin(x, y - 30, top, False)
        self.pin(x, y + 30, bottom, False)

    def rppd(self, name, x, y, p, m, w, l):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}}")
        self.pin(x, y - 30, p, False)
        self.pin(x, y + 30, m, False)

    def wire_load(self, name, x, y, net, cap):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name}\nmodel=cparasitic\nC={cap}\nspiceprefix=X\n}}")
        self.pin(x, y - 30, net, False)
        self.pin(x, y + 30, "vss", False)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.texts + self.lines) + "\n")


def bias_dac():
    sheet = Sheet()
    sheet.text("naikor_bias_dac: iref mirrors, 3-bit steered DAC, cascoded diode", -900, -1120, 0.4)
    sheet.text(GENERATED, -900, -1060)
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "iref"), ("ipin", "code0"), ("ipin", "code1"),
             ("ipin", "code2"), ("ipin", "test_en"), ("ipin", "vb2"), ("opin", "vb1"), ("opin", "irep"),
             ("opin", "vbf"), ("opin", "vbd")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, index, net)

    # reference diode and unit sources, all 40 x 2 um on one gate line
    y = -700
    x = -600
    sheet.mos("p", "MREF", x, y, "iref", "iref", "vdd", "vdd", **UNIT)
    sheet.text("MREF: 40 x 2 um PMOS diode on the 10 uA drawn out of iref.\n"
               "Every unit below is an exact copy, so each one carries 10 uA", x - 60, y - 130)

    x = -300
    dac = [("MDAC0", "vb1")] + [("MDAC1", "dac1")] + [(f"MDAC2{c}", "dac2") for c in "AB"] + \
          [(f"MDAC4{c}", "dac4") for c in "ABCD"]
    rep = [(f"MREP0{c}", "irep") for c in "AB"] + [("MREP1", "rep1")] + [(f"MREP2{c}", "rep2") for c in "AB"] + \
          [(f"MREP4{c}", "rep4") for c in "ABCD"]
    sheet.text("DAC units: base MDAC0 always into vb1, weights 1, 2 and 4 as separate instances.\n"
               "L = 2 um holds each unit within 2 % from 0.5 to 1 V of VDS, 80 um2 for matching", x - 60, y - 130)
    for name, net in dac:
        sheet.mos("p", name, x, y, net, "iref", "vdd", "vdd", **UNIT)
        x += 140
    x += 100
    sheet.text("irep units: a base of two units, so irep = 10 uA (2 + code).\n"
               "The larger base holds the replica's margin flat over code", x - 60, y - 130)
    for name, net in rep:
        sheet.mos("p", name, x, y, net, "iref", "vdd", "vdd", **UNIT)
        x += 140
    x += 100
    sheet.text("Fixed feeds from iref alone,\n20 uA each to vbf and vbd", x - 60, y - 130)
    for name, net in [("MFOLA", "vbf"), ("MFOLB", "vbf"), ("MDETA", "detector_feed"), ("MDETB", "detector_feed")]:
        sheet.mos("p", name, x, y, net, "iref", "vdd", "vdd", **UNIT)
        x += 140

    # steering pairs, one pair per weight
    y = -420
    x = -160
    sheet.text("Steering pairs at L = 0.13 um, 2 um per unit of weight. The output side conducts when\n"
               "the bit is high (its gate is on the complement), the dump side when it is low,\n"
               "so every unit flows at every code and iref sees one load", x - 100, y + 110)
    for weight, bit in [(1, "code0"), (2, "code1"), (4, "code2")]:
        width = f"{2 * weight}u"
        sheet.mos("p", f"MSTEER{weight}", x, y, "vb1", f"{bit}_n", f"dac{weight}", "vdd", width, "0.13u")
        sheet.mos("p", f"MDUMP{weight}", x + 140, y, "vss", bit, f"dac{weight}", "vdd", width, "0.13u")
        x += 320
    x = 1160
    for weight, bit in [(1, "code0"), (2, "code1"), (4, "code2")]:
        width = f"{4 * weight}u"
        sheet.mos("p", f"MSTEERREP{weight}", x, y, "irep", f"{bit}_n", f"rep{weight}", "vdd", width, "0.13u")
        sheet.mos("p", f"MDUMPREP{weight}", x + 140, y, "vss", bit, f"rep{weight}", "vdd", width, "0.13u")
        x += 320
    sheet.text("irep side, 4 um per unit: its drop comes straight out of\nthe irep units' 0.2 V at ss_cold and code 7", 1100, y + 110)

    # cascoded diode, copies of one M1 finger under MB2
    y = -100
    sheet.mos("n", "MB2", -560, y, "vb1", "vb2", "mirror_mid", "vss", MB2_W, "0.13u")
    sheet.mos("n", "MB1", -560, y + 200, "mirror_mid", "vb1", "mirror_source", "vss", "10u", "0.13u")
    sheet.rppd("RDEG", -540, y + 330, "mirror_source", "vss", "10e-6", RDEG_L)
    sheet.text(f"RDEG: {RDEG_OHM:.0f} ohm rppd, 70 times the series loss of Ls,\nso MB1 gets M1's source drop", -480, y + 320)
    sheet.text("MB1: one finger of M1 (10 um), so M1 = 70 x I(DAC)", -480, y + 190)
    sheet.text(f"MB2: {MB2_W} at vb2, twice the 70:1 copy of M2. The plain copy runs at 0.3 V of VDS\n"
               "against M2's 0.9 V, and its DIBL left MB1's drain 40 mV under M1's\n"
               "(M1 8 % high at code 0). The wider device gives that back", -480, y - 60)

    # follower and detector diodes
    x = 2700
    sheet.mos("n", "MFOL", x, y, "vbf", "vbf", "follower_source", "vss", "2u", "0.5u")
    sheet.text("MFOL: 2 x 0.5 um at 20 uA, the unit of the follower's\ntail (100 of them for 2 mA)", x + 60, y - 60)
    sheet.mos("n", "MFOLON", x + 300, y + 100, "follower_source", "vdd", "vss", "vss", "1u", "0.13u")
    sheet.text("MFOLON: always on, a 1/100 copy of the follower's tail switch\n"
               "MTAILON, so MFOL sees the tail's source drop", x + 360, y + 60)
    sheet.mos("p", "MDETSW", x, y + 250, "vbd", "test_en_n", "detector_feed", "vdd", "2u", "0.13u")
    sheet.mos("n", "MDET", x, y + 450, "vbd", "vbd", "vss", "vss", "2u", "0.5u")
    sheet.mos("n", "MDETCLAMP", x + 300, y + 450, "vbd", "test_en_n", "vss", "vss", "0.5u", "0.13u")
    sheet.text("MDET: same unit as MFOL, fed only in test mode through MDETSW.\n"
               "MDETCLAMP holds vbd at vss in normal mode, so the detector draws nothing", x + 60, y + 530)

    # complements of the register bits
    y = 350
    x = -300
    sheet.text("Local inverters, 0.5 um NMOS and 1 um PMOS at L = 0.13 um: under 3 fF on the register's\n"
               "inverter, and fast enough for the few tens of fF of switch gate behind each one", x - 60, y + 120)
    for bit in ["code0", "code1", "code2", "test_en"]:
        sheet.mos("p", f"MINV{bit.upper().replace('_', '')}P", x, y, f"{bit}_n", bit, "vdd", "vdd", "1u", "0.13u")
        sheet.mos("n", f"MINV{bit.upper().replace('_', '')}N", x, y + 200, f"{bit}_n", bit, "vss", "vss", "0.5u", "0.13u")
        x += 300

    # estimated wire loads
    x = 1200
    sheet.text("Estimated wire loads: iref from its pin, vb1 and irep to the core\n"
               "and the replica, vbf and vbd to the follower and the detector", x - 40, 700)
    for index, (net, cap) in enumerate([("iref", "30f"), ("vb1", "20f"), ("irep", "10f"), ("vbf", "20f"), ("vbd", "20f")]):
        sheet.wire_load(f"CW{index + 1}", x + 100 * index, 600, net, cap)
    return sheet


def cascode_bias():
    sheet = Sheet()
    sheet.text("naikor_cascode_bias: replica that sets vb2", -600, -620, 0.4)
    sheet.text(GENERATED, -600, -590)
    for index, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vb1"), ("ipin", "irep"),
                                         ("opin", "vb2")]):
        sheet.port(kind, index, net, -600, -560)
    sheet.mos("n", "MREP2", -200, -200, "irep", "vb2", "replica_mid", "vss", REP_M2_W, "0.13u")
    sheet.text(f"MREP2: M2 copy narrowed to {REP_M2_W}, diode-connected through RDIODE. At irep =\n"
               "10 uA (2 + code) it runs at 7 to 12 times M2's current density, and the extra\n"
               "VGS puts M1's drain about 100 mV above its VDSAT", -120, -280)
    sheet.mos("n", "MREP1", -200, 50, "replica_mid", "vb1", "vss", "vss", "40u", "0.13u", ng=4)
    sheet.text("MREP1: four M1 fingers at vb1, widened so that it sits in triode at 10 to 30 mV", -120, 40)
    sheet.rppd("RDIODE", 200, -200, "irep", "vb2", "0.5e-6", "1.67e-6")
    sheet.text("RDIODE: 1 kohm rppd. It closes the diode (no DC current), and lets irep\n"
               "and vb2 stay separate nets. vb2's 4 pF keeps the loop well damped", 260, -230)
    sheet.wire_load("CW1", 200, 150, "vb2", "20f")
    sheet.text("Estimated wire load: vb2 to the core and the DAC", 260, 140)
    return sheet


def core():
    sheet = Sheet()
    sheet.text("naikor_core: inductively degenerated cascode", -600, -720, 0.4)
    sheet.text(GENERATED, -600, -660)
    for index, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "g1"), ("iopin", "s1"),
                                         ("iopin", "d2"), ("ipin", "vb1"), ("ipin", "vb2"), ("ipin", "start")]):
        sheet.port(kind, index, net, -600, -620)

    # cascode pairs, M2 over M1 with its own d1 strap
    w1 = CORE_CELLS * M1_FINGERS * FINGER_UM
    w2 = CORE_CELLS * M2_FINGERS * FINGER_UM
    sheet.text(f"M1: {CORE_CELLS} cells of {M1_FINGERS} x 10 um at L = 0.13 um ({w1} um). Eq. 8 with the gate\n"
               f"resistance is flat from 560 to 980 um, and ten cells put about 4 ohm of gate\n"
               f"resistance in series with the source (make sweep-cells)", -200, 330)
    sheet.text(f"M2: {CORE_CELLS} cells of {M2_FINGERS} x 10 um ({w2} um), one over each M1 cell so that\n"
               f"every d1 strap is short. Best Eq. 16 intercept inside vb2's headroom (make sweep-w2)",
               -200, -420)
    for index in range(CORE_CELLS):
        x = -200 + 160 * index
        pair = f"d1_{index + 1}"
        sheet.rf_nmos(f"M2_{index + 1}", x, -200, "d2", "g2", pair, M2_FINGERS, outer="d")
        sheet.rf_nmos(f"M1_{index + 1}", x, 100, pair, "g1", "s1", M1_FINGERS)

    # gate feeds and decoupling
    sheet.rppd("RB1", -460, 100, "vb1", "g1", "0.5e-6", "15.3e-6")
    sheet.text("RB1: 8 kohm rppd. At least 8 kohm for noise,\n"
               "and RB1 (10 pF + Cgs1) = about 88 ns stays under 90 ns", -640, 170)
    sheet.mos("n", "MSTART", -460, 400, "vb1", "start", "g1", "vss", "40u", "0.13u", ng=8)
    sheet.text("MSTART: start switch across RB1, 40 um in eight fingers. It is on for a short time after\n"
               "en rises, so that g1 and the board block charge from vb1 and not through RB1's 88 ns.\n"
               "At ss_cold its gate has only about 0.5 V of drive, and at 10 um g1 still lagged vb1 by\n"
               "20 mV when the pulse ended. Off in use its gate is at vss about 0.5 V below both ends,\n"
               "so it adds only about 40 fF of junction and overlap to g1 and no noise", -640, 470)
    sheet.rppd("RB2", -460, -200, "vb2", "g2", "0.5e-6", "3.6e-6")
    sheet.text("RB2: 2 kohm rppd, with CB2 it filters vb2 (8 ns)", -640, -270)
    sheet.cmim("CB2", 1500, -200, "g2", "vss", "52e-6")
    sheet.text("CB2: 4 pF cmim, 52 x 52 um. AC ground on M2's gate,\nabout seven times Cgs2", 1540, -230)
    sheet.cmim("CDD", 1500, 100, "vdd", "vss", "58e-6")
    sheet.text("CDD: 5 pF cmim, 58 x 58 um, local vdd decoupling", 1540, 70)

    sheet.text("Devices as drawn: junctions of layout/naikor_core.tcl and pre_layout=0. No wire loads,\n"
               "since sign-off's LVS refuses cparasitic in a drawn cell, and its extracted runs\n"
               "simulate the wiring", -200, 560)
    return sheet


def enable():
    sheet = Sheet()
    sheet.text("naikor_enable: power-down switches and the test_en gate", -900, -820, 0.4)
    sheet.text(GENERATED, -900, -760)
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "test_en"), ("iopin", "iref"),
             ("iopin", "ref"), ("opin", "test_on"), ("iopin", "vb1"), ("iopin", "vb2"), ("iopin", "vbf")]
    ports += [("opin", "en_n"), ("opin", "start")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, index, net, -900, -720)

    # en and its complement
    x, y = -400, -500
    sheet.mos("p", "MINVENP", x, y, "en_n", "en", "vdd", "vdd", "1u", "0.13u")
    sheet.mos("n", "MINVENN", x, y + 200, "en_n", "en", "vss", "vss", "0.5u", "0.13u")
    sheet.text("Inverter on en, the DAC's own local size: it drives about 10 fF of switch gates", x + 60, y - 80)

    # series switch between the pin and the reference diode
    x = 0
    sheet.mos("n", "MREFN", x, y, "iref", "pin_on", "ref", "vss", "2u", "0.13u")
    sheet.mos("p", "MREFP", x + 200, y, "iref", "pin_on_n", "ref", "vdd", "2u", "0.13u")
    sheet.text("MREFN, MREFP: transmission gate from the iref pin to MREF's diode, 2 um each. Its drop\n"
               "at 10 uA (34 mV at tt, 47 mV at ss_cold and ss_hot) comes off the generator's headroom,\n"
               "never off the mirror, and the small NMOS keeps the asleep leakage from ref to the pin low", x - 60, y - 130)
    sheet.mos("p", "MREFOFF", x + 500, y, "ref", "en", "vdd", "vdd", "1u", "0.13u")
    sheet.text("MREFOFF: holds the mirror gates at vdd in power-down. Only\n"
               "the gate's leakage flows in it, so a small device will do", x + 460, y - 100)

    # bias pull-downs
    x, y = -400, 0
    sheet.text("Pull-downs, 0.5 um at L = 0.13 um: they only drain bias nodes that no longer have a\n"
               "feed (vb1 through RB1 with the board block, 88 ns), and off they add about 1 fF and\n"
               "pA of leakage to nodes fed with 20 to 50 uA. vbd is held by the DAC's own clamp,\n"
               "since test_on is low whenever en is", x - 60, y - 150)
    for name, net in [("MOFFVB1", "vb1"), ("MOFFVB2", "vb2"), ("MOFFVBF", "vbf")]:
        sheet.mos("n", name, x, y, net, "en_n", "vss", "vss", "0.5u", "0.13u")
        x += 200

    # test_on = test_en and en
    x, y = -400, 350
    sheet.text("test_on = test_en and en, so test mode can't start while the IP is asleep. NAND with\n"
               "its NMOS stacked at twice the width, then an inverter sized for the detector's\n"
               "transmission gate and both local inverters behind it (about 30 fF)", x - 60, y - 130)
    sheet.mos("p", "MNANDP1", x, y, "test_on_n", "test_en", "vdd", "vdd", "1u", "0.13u")
    sheet.mos("p", "MNANDP2", x + 200, y, "test_on_n", "en", "vdd", "vdd", "1u", "0.13u")
    sheet.mos("n", "MNANDN1", x, y + 200, "test_on_n", "test_en", "nand_mid", "vss", "1u", "0.13u")
    sheet.mos("n", "MNANDN2", x, y + 400, "nand_mid", "en", "vss", "vss", "1u", "0.13u")
    sheet.mos("p", "MTESTONP", x + 500, y, "test_on", "test_on_n", "vdd", "vdd", "2u", "0.13u")
    sheet.mos("n", "MTESTONN", x + 500, y + 200, "test_on", "test_on_n", "vss", "vss", "1u", "0.13u")

    sheet.wire_load("CW1", 600, 300, "test_on", "10f")
    sheet.text("Estimated wire load: test_on to the DAC and the detector", 660, 290)
    sheet.wire_load("CW2", 600, 450, "en_n", "10f")
    sheet.text("Estimated wire load: en_n to the follower's gate switches", 660, 440)

    wake_start(sheet)
    return sheet


def inverter(sheet, name, x, y, out, inp, wp="1u", wn="0.5u", lp="0.13u"):
    sheet.mos("p", f"{name}P", x, y, out, inp, "vdd", "vdd", wp, lp)
    sheet.mos("n", f"{name}N", x, y + 200, out, inp, "vss", "vss", wn, "0.13u")


def nor(sheet, name, x, y, out, a, b, wp="4u", wn="0.5u", lp="0.5u"):
    sheet.mos("p", f"{name}P1", x, y, f"{out}_mid", a, "vdd", "vdd", wp, lp)
    sheet.mos("p", f"{name}P2", x, y + 200, out, b, f"{out}_mid", "vdd", wp, lp)
    sheet.mos("n", f"{name}N1", x, y + 400, out, a, "vss", "vss", wn, "0.13u")
    sheet.mos("n", f"{name}N2", x + 200, y + 400, out, b, "vss", "vss", wn, "0.13u")


# wake-up timing: three RC stages of rppd and cmim after en rises (ohms, at tt)
WAKE_STAGES = [129e3, 155e3, 43e3]
WAKE_CAP_SIDE = "18e-6"
BANK_UNITS = 12
PULL_REF_OHMS = 2e3
PULL_VB1_OHMS = 2.1e3


def wake_start(sheet):
    """The wake-up assist: a one-shot from en and the strong, short start currents it gates."""
    x0, y0 = 1400, -500
    sheet.text("Wake-up assist. en's rising edge starts three RC delays. For the first 35 ns or so (pull)\n"
               "ref, vb1 and vb2 are pulled hard toward their levels. Until about 115 ns at tt (late) ref\n"
               "settles on a bank of MREF copies fed with 13 times the pin's own current, and until\n"
               "about 125 ns MSTART holds g1 on vb1 while MB1 sets it. Meanwhile the pin feeds MPROBE,\n"
               "not MREF, so the generator's current is copied without the gate line's 1760 um2\n"
               "on it", x0, y0 - 300)

    # delay line
    source = "en_b"
    inverter(sheet, "MENB", x0, y0, "en_b", "en_n", lp="0.26u")
    for index, ohms in enumerate(WAKE_STAGES, start=1):
        x = x0 + 300 * index
        node = f"delay{index}"
        sheet.rppd(f"RDELAY{index}", x, y0, source, node, "0.5e-6", rppd_length(ohms, 0.5e-6))
        sheet.cmim(f"CDELAY{index}", x + 100, y0, node, "vss", WAKE_CAP_SIDE)
        sheet.mos("n", f"MDELAYRST{index}", x + 200, y0, node, "en_n", "vss", "vss", "0.5u", "0.13u")
        if index < len(WAKE_STAGES):
            inverter(sheet, f"MDELAYA{index}", x, y0 + 300, f"delay{index}_n", node)
            width = "2u" if index == len(WAKE_STAGES) - 1 else "1u"
            inverter(sheet, f"MDELAYB{index}", x + 150, y0 + 300, f"delay{index}_b", f"delay{index}_n", width, lp="0.26u")
            source = f"delay{index}_b"
    sheet.text("Each stage's cap is shorted while en is low, so even a short sleep\n"
               "gives a full pulse at the next wake", x0 + 300, y0 + 560)

    # phase gates
    y = y0 + 800
    nor(sheet, "MPULL", x0, y, "pull", "en_n", "delay1_b")
    inverter(sheet, "MPULLINV", x0 + 400, y, "pull_n", "pull", "2u", "0.5u")
    nor(sheet, "MBOOST", x0 + 700, y, "boost", "en_n", "delay2_b")
    inverter(sheet, "MBOOSTINV", x0 + 1100, y, "boost_n", "boost", "2u", "0.5u")
    nor(sheet, "MLATE", x0 + 1400, y, "late", "pull", "boost_n")
    nor(sheet, "MPINON", x0 + 1800, y, "pin_on", "en_n", "boost")
    inverter(sheet, "MPINONINV", x0 + 2200, y, "pin_on_n", "pin_on", "2u", "0.5u")
    nor(sheet, "MSTARTGATE", x0 + 2500, y, "start", "en_n", "delay3", "4u", "1u")
    sheet.text("pull and boost read the squared taps of their stages. Fed from the RC node itself,\n"
               "boost took 25 ns to fall at ss_cold, and meanwhile the pin fed neither the probe\n"
               "nor MREF, so ref rose 9 mV just as the bank let go.\n"
               "The gates' pull-ups are long (L = 0.26 to 0.5 um) and the switches that face a full\n"
               "supply asleep are stacked or small, since at ff, 1.32 V and 125 C the assist otherwise\n"
               "leaked 0.64 uA and took the IP over its 3 uA. MDELAYB2 drives the 43 kohm third stage,\n"
               "so it keeps 2 um: at 1 um and L = 0.5 um it stretched start by 15 ns at ss_cold", x0 + 2900, y)

    # bank of MREF copies on its own node, joined to ref while boost is high
    y = y0 + 1600
    for index in range(BANK_UNITS):
        sheet.mos("p", f"MBANK{index + 1}", x0 + 140 * index, y, "bank", "bank", "vdd", "vdd", "40u", "2u")
    sheet.text(f"MBANK: {BANK_UNITS} copies of MREF. With MREF they carry 13 times the pin's current, so ref\n"
               "settles at its own level with 13 times MREF's gm. The bank keeps its own node and\n"
               "is cut from ref by MBANKTG: switching the bank's drains or sources instead moved\n"
               "ref by 20 mV with the bank's channel charge", x0, y - 130)
    x = x0 + 140 * BANK_UNITS + 100
    sheet.mos("n", "MBANKTGN", x, y, "bank", "boost", "ref", "vss", "40u", "0.13u")
    sheet.mos("p", "MBANKTGP", x + 200, y, "bank", "boost_n", "ref", "vdd", "40u", "0.13u")
    sheet.mos("p", "MBANKTIE", x + 400, y, "bank", "boost", "vdd", "vdd", "0.5u", "0.13u")
    sheet.text("MBANKTG is wide because ref charges through it. At 8 um it left ref\n"
               "13 mV behind the bank at ss_cold", x, y - 100)

    # hard pull during the first phase
    sheet.mos("n", "MPULLREF1", x + 600, y, "bank", "pull", "pull_stack", "vss", "8u", "0.13u")
    sheet.mos("n", "MPULLREF2", x + 800, y, "pull_stack", "pull", "pull_source", "vss", "8u", "0.13u")
    sheet.rppd("RPULLREF", x + 1000, y, "pull_source", "vss", "1e-6", rppd_length(PULL_REF_OHMS, 1e-6))
    sheet.text("MPULLREF, RPULLREF: about 0.4 mA while pull is high. The bank clamps\n"
               "ref a little below its level, and the late phase brings it back", x + 600, y + 100)

    # probe of the pin current and its copy
    # The probe's nets are sense and sense_stack, since ngspice will not save a node whose name
    # begins with "probe" and the strong-input runs save every node.
    y = y0 + 2100
    sheet.mos("p", "MPROBE", x0, y, "sense", "sense", "vdd", "vdd", "40u", "2u")
    sheet.mos("p", "MCOPY", x0 + 200, y, "copy", "sense", "vdd", "vdd", "40u", "2u")
    sheet.mos("p", "MPROBETIE", x0 + 400, y, "sense", "boost", "vdd", "vdd", "0.5u", "0.13u")
    sheet.mos("n", "MPINPROBEN1", x0 + 600, y, "iref", "boost", "sense_stack", "vss", "4u", "0.13u")
    sheet.mos("n", "MPINPROBEN2", x0 + 700, y, "sense_stack", "boost", "sense", "vss", "4u", "0.13u")
    sheet.mos("p", "MPINPROBEP", x0 + 800, y, "iref", "boost_n", "sense", "vdd", "2u", "0.26u")
    sheet.mos("n", "MPRESETN", x0 + 1000, y, "sense", "pull", "bank", "vss", "4u", "0.13u")
    sheet.mos("p", "MPRESETP", x0 + 1200, y, "sense", "pull_n", "bank", "vdd", "4u", "0.13u")
    sheet.text("MPROBE, MCOPY: copies of MREF, so the pin sits at its normal level and nothing jumps\n"
               "when it returns to MREF. MPRESET holds the probe on the bank during pull, since the\n"
               "pin comes back from vss and a probe left alone took over 60 ns to recover", x0, y - 130)
    sheet.mos("n", "MCOPYDIODE", x0 + 1400, y, "copy", "copy", "vss", "vss", "4u", "1u")
    for index in range(BANK_UNITS + 1):
        sheet.mos("n", f"MSINK{index + 1}", x0 + 1600 + 140 * index, y, "sink", "copy", "vss", "vss", "4u", "1u")
    x = x0 + 1600 + 140 * (BANK_UNITS + 2)
    sheet.mos("n", "MSINKSW1", x, y, "bank", "late", "sink_mid", "vss", "8u", "0.13u")
    sheet.mos("n", "MSINKSW2", x + 200, y, "sink_mid", "late", "sink", "vss", "8u", "0.13u")
    sheet.text("MSINK: 13 copies of MCOPYDIODE pull 13 times the pin's current out of the bank and MREF.\n"
               "The switch sits on the drains, because on the sources its drop cut the ratio by 40 %", x0 + 1600, y + 100)

    # vb1 and vb2 during the first phase
    y = y0 + 2500
    sheet.mos("p", "MPULLVB1", x0, y, "vb1_pull", "pull_n", "vdd", "vdd", "8u", "0.26u")
    sheet.rppd("RPULLVB1", x0 + 200, y, "vb1_pull", "vb1", "1e-6", rppd_length(PULL_VB1_OHMS, 1e-6))
    sheet.mos("n", "MVB1BANK", x0 + 400, y, "vb1", "vb1", "vb1_bank", "vss", "70u", "0.13u", ng=7)
    sheet.mos("n", "MVB1BANKSW", x0 + 600, y, "vb1_bank", "pull", "vss", "vss", "20u", "0.13u", ng=2)
    sheet.text("vb1: about 0.35 mA into seven copies of MB1 while pull is high. This charges g1's\n"
               "5.5 pC through MSTART in about 20 ns with vb1 held near its level, and MB1's diode\n"
               "takes over when pull falls. The bank's switch is on its sources so it can be wide", x0, y + 100)
    sheet.mos("p", "MPULLVB2", x0 + 900, y, "vb2_pull", "pull_n", "vdd", "vdd", "4u", "0.26u")
    sheet.rppd("RPULLVB2", x0 + 1100, y, "vb2_pull", "vb2", "1e-6", rppd_length(1.5e3, 1e-6))
    sheet.text("vb2: CB2's 4 pF otherwise charges from the replica's irep\n"
               "only once ref is up, and M1 sits in triode until it does", x0 + 900, y + 100)


core().write(OUT / "naikor_core.sch")
bias_dac().write(OUT / "naikor_bias_dac.sch")
cascode_bias().write(OUT / "naikor_cascode_bias.sch")
enable().write(OUT / "naikor_enable.sch")
