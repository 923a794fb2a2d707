v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_bias_dac: iref mirrors, 3-bit steered DAC, cascoded diode} -900 -1120 0 0 0.4 0.4 {}
T {Typed out by scripts/gen_schematics.py (make schematics): edit the script, not this file} -900 -1060 0 0 0.2 0.2 {}
T {MREF: 40 x 2 um PMOS diode on the 10 uA drawn out of iref.
Every unit below is an exact copy, so each one carries 10 uA} -660 -830 0 0 0.2 0.2 {}
T {DAC units: base MDAC0 always into vb1, weights 1, 2 and 4 as separate instances.
L = 2 um holds each unit within 2 % from 0.5 to 1 V of VDS, 80 um2 for matching} -360 -830 0 0 0.2 0.2 {}
T {irep units: a base of two units, so irep = 10 uA (2 + code).
The larger base holds the replica's margin flat over code} 860 -830 0 0 0.2 0.2 {}
T {Fixed feeds from iref alone,
20 uA each to vbf and vbd} 2220 -830 0 0 0.2 0.2 {}
T {Steering pairs at L = 0.13 um, 2 um per unit of weight. The output side conducts when
the bit is high (its gate is on the complement), the dump side when it is low,
so every unit flows at every code and iref sees one load} -260 -310 0 0 0.2 0.2 {}
T {irep side, 4 um per unit: its drop comes straight out of
the irep units' 0.2 V at ss_cold and code 7} 1100 -310 0 0 0.2 0.2 {}
T {RDEG: 75 ohm rppd, 70 times the series loss of Ls,
so MB1 gets M1's source drop} -480 220 0 0 0.2 0.2 {}
T {MB1: one finger of M1 (10 um), so M1 = 70 x I(DAC)} -480 90 0 0 0.2 0.2 {}
T {MB2: 16u at vb2, twice the 70:1 copy of M2. The plain copy runs at 0.3 V of VDS
against M2's 0.9 V, and its DIBL left MB1's drain 40 mV under M1's
(M1 8 % high at code 0). The wider device gives that back} -480 -160 0 0 0.2 0.2 {}
T {MFOL: 2 x 0.5 um at 20 uA, the unit of the follower's
tail (100 of them for 2 mA)} 2760 -160 0 0 0.2 0.2 {}
T {MFOLON: always on, a 1/100 copy of the follower's tail switch
MTAILON, so MFOL sees the tail's source drop} 3060 -40 0 0 0.2 0.2 {}
T {MDET: same unit as MFOL, fed only in test mode through MDETSW.
MDETCLAMP holds vbd at vss in normal mode, so the detector draws nothing} 2760 430 0 0 0.2 0.2 {}
T {Local inverters, 0.5 um NMOS and 1 um PMOS at L = 0.13 um: under 3 fF on the register's
inverter, and fast enough for the few tens of fF of switch gate behind each one} -360 470 0 0 0.2 0.2 {}
T {Estimated wire loads: iref from its pin, vb1 and irep to the core
and the replica, vbf and vbd to the follower and the detector} 1160 700 0 0 0.2 0.2 {}
C {iopin.sym} -900 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -940 0 0 {name=p3 lab=iref}
C {ipin.sym} -900 -910 0 0 {name=p4 lab=code0}
C {ipin.sym} -900 -880 0 0 {name=p5 lab=code1}
C {ipin.sym} -900 -850 0 0 {name=p6 lab=code2}
C {ipin.sym} -900 -820 0 0 {name=p7 lab=test_en}
C {ipin.sym} -900 -790 0 0 {name=p8 lab=vb2}
C {opin.sym} -900 -760 0 0 {name=p9 lab=vb1}
C {opin.sym} -900 -730 0 0 {name=p10 lab=irep}
C {opin.sym} -900 -700 0 0 {name=p11 lab=vbf}
C {opin.sym} -900 -670 0 0 {name=p12 lab=vbd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -700 0 0 {name=MREF
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -670 0 1 {name=l2 lab=iref}
C {lab_pin.sym} -620 -700 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -580 -700 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=MDAC0
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -670 0 1 {name=l6 lab=vb1}
C {lab_pin.sym} -320 -700 0 0 {name=l7 lab=iref}
C {lab_pin.sym} -280 -700 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -700 0 0 {name=MDAC1
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -140 -670 0 1 {name=l10 lab=dac1}
C {lab_pin.sym} -180 -700 0 0 {name=l11 lab=iref}
C {lab_pin.sym} -140 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -700 0 0 {name=MDAC2A
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 0 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -670 0 1 {name=l14 lab=dac2}
C {lab_pin.sym} -40 -700 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 0 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -700 0 0 {name=MDAC2B
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 140 -670 0 1 {name=l18 lab=dac2}
C {lab_pin.sym} 100 -700 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 140 -700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -700 0 0 {name=MDAC4A
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -670 0 1 {name=l22 lab=dac4}
C {lab_pin.sym} 240 -700 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 280 -700 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MDAC4B
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 -670 0 1 {name=l26 lab=dac4}
C {lab_pin.sym} 380 -700 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 420 -700 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -700 0 0 {name=MDAC4C
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -730 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 560 -670 0 1 {name=l30 lab=dac4}
C {lab_pin.sym} 520 -700 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 560 -700 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -700 0 0 {name=MDAC4D
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 700 -670 0 1 {name=l34 lab=dac4}
C {lab_pin.sym} 660 -700 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 700 -700 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -700 0 0 {name=MREP0A
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -730 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 940 -670 0 1 {name=l38 lab=irep}
C {lab_pin.sym} 900 -700 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 940 -700 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -700 0 0 {name=MREP0B
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -670 0 1 {name=l42 lab=irep}
C {lab_pin.sym} 1040 -700 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 1080 -700 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MREP1
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l46 lab=rep1}
C {lab_pin.sym} 1180 -700 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 1220 -700 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -700 0 0 {name=MREP2A
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -730 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1360 -670 0 1 {name=l50 lab=rep2}
C {lab_pin.sym} 1320 -700 0 0 {name=l51 lab=iref}
C {lab_pin.sym} 1360 -700 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -700 0 0 {name=MREP2B
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -730 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1500 -670 0 1 {name=l54 lab=rep2}
C {lab_pin.sym} 1460 -700 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 1500 -700 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -700 0 0 {name=MREP4A
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -730 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1640 -670 0 1 {name=l58 lab=rep4}
C {lab_pin.sym} 1600 -700 0 0 {name=l59 lab=iref}
C {lab_pin.sym} 1640 -700 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -700 0 0 {name=MREP4B
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -730 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -670 0 1 {name=l62 lab=rep4}
C {lab_pin.sym} 1740 -700 0 0 {name=l63 lab=iref}
C {lab_pin.sym} 1780 -700 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=MREP4C
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -730 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1920 -670 0 1 {name=l66 lab=rep4}
C {lab_pin.sym} 1880 -700 0 0 {name=l67 lab=iref}
C {lab_pin.sym} 1920 -700 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -700 0 0 {name=MREP4D
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2060 -730 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2060 -670 0 1 {name=l70 lab=rep4}
C {lab_pin.sym} 2020 -700 0 0 {name=l71 lab=iref}
C {lab_pin.sym} 2060 -700 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=MFOLA
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2300 -730 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2300 -670 0 1 {name=l74 lab=vbf}
C {lab_pin.sym} 2260 -700 0 0 {name=l75 lab=iref}
C {lab_pin.sym} 2300 -700 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -700 0 0 {name=MFOLB
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -730 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2440 -670 0 1 {name=l78 lab=vbf}
C {lab_pin.sym} 2400 -700 0 0 {name=l79 lab=iref}
C {lab_pin.sym} 2440 -700 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -700 0 0 {name=MDETA
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -730 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2580 -670 0 1 {name=l82 lab=detector_feed}
C {lab_pin.sym} 2540 -700 0 0 {name=l83 lab=iref}
C {lab_pin.sym} 2580 -700 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=MDETB
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -730 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2720 -670 0 1 {name=l86 lab=detector_feed}
C {lab_pin.sym} 2680 -700 0 0 {name=l87 lab=iref}
C {lab_pin.sym} 2720 -700 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -420 0 0 {name=MSTEER1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -450 0 1 {name=l89 lab=dac1}
C {lab_pin.sym} -140 -390 0 1 {name=l90 lab=vb1}
C {lab_pin.sym} -180 -420 0 0 {name=l91 lab=code0_n}
C {lab_pin.sym} -140 -420 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -420 0 0 {name=MDUMP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 0 -450 0 1 {name=l93 lab=dac1}
C {lab_pin.sym} 0 -390 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -40 -420 0 0 {name=l95 lab=code0}
C {lab_pin.sym} 0 -420 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -420 0 0 {name=MSTEER2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -450 0 1 {name=l97 lab=dac2}
C {lab_pin.sym} 180 -390 0 1 {name=l98 lab=vb1}
C {lab_pin.sym} 140 -420 0 0 {name=l99 lab=code1_n}
C {lab_pin.sym} 180 -420 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MDUMP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -450 0 1 {name=l101 lab=dac2}
C {lab_pin.sym} 320 -390 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 280 -420 0 0 {name=l103 lab=code1}
C {lab_pin.sym} 320 -420 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -420 0 0 {name=MSTEER4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -450 0 1 {name=l105 lab=dac4}
C {lab_pin.sym} 500 -390 0 1 {name=l106 lab=vb1}
C {lab_pin.sym} 460 -420 0 0 {name=l107 lab=code2_n}
C {lab_pin.sym} 500 -420 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 0 {name=MDUMP4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -450 0 1 {name=l109 lab=dac4}
C {lab_pin.sym} 640 -390 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 600 -420 0 0 {name=l111 lab=code2}
C {lab_pin.sym} 640 -420 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -420 0 0 {name=MSTEERREP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -450 0 1 {name=l113 lab=rep1}
C {lab_pin.sym} 1180 -390 0 1 {name=l114 lab=irep}
C {lab_pin.sym} 1140 -420 0 0 {name=l115 lab=code0_n}
C {lab_pin.sym} 1180 -420 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=MDUMPREP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -450 0 1 {name=l117 lab=rep1}
C {lab_pin.sym} 1320 -390 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1280 -420 0 0 {name=l119 lab=code0}
C {lab_pin.sym} 1320 -420 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -420 0 0 {name=MSTEERREP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -450 0 1 {name=l121 lab=rep2}
C {lab_pin.sym} 1500 -390 0 1 {name=l122 lab=irep}
C {lab_pin.sym} 1460 -420 0 0 {name=l123 lab=code1_n}
C {lab_pin.sym} 1500 -420 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -420 0 0 {name=MDUMPREP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -450 0 1 {name=l125 lab=rep2}
C {lab_pin.sym} 1640 -390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1600 -420 0 0 {name=l127 lab=code1}
C {lab_pin.sym} 1640 -420 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 0 {name=MSTEERREP4
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -450 0 1 {name=l129 lab=rep4}
C {lab_pin.sym} 1820 -390 0 1 {name=l130 lab=irep}
C {lab_pin.sym} 1780 -420 0 0 {name=l131 lab=code2_n}
C {lab_pin.sym} 1820 -420 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -420 0 0 {name=MDUMPREP4
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -450 0 1 {name=l133 lab=rep4}
C {lab_pin.sym} 1960 -390 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1920 -420 0 0 {name=l135 lab=code2}
C {lab_pin.sym} 1960 -420 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -100 0 0 {name=MB2
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -540 -130 0 1 {name=l137 lab=vb1}
C {lab_pin.sym} -540 -70 0 1 {name=l138 lab=mirror_mid}
C {lab_pin.sym} -580 -100 0 0 {name=l139 lab=vb2}
C {lab_pin.sym} -540 -100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 0 {name=MB1
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -540 70 0 1 {name=l141 lab=mirror_mid}
C {lab_pin.sym} -540 130 0 1 {name=l142 lab=mirror_source}
C {lab_pin.sym} -580 100 0 0 {name=l143 lab=vb1}
C {lab_pin.sym} -540 100 0 1 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} -540 230 0 0 {name=RDEG
w=10e-6
l=2.625e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -540 200 0 0 {name=l145 lab=mirror_source}
C {lab_pin.sym} -540 260 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MFOL
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -130 0 1 {name=l147 lab=vbf}
C {lab_pin.sym} 2720 -70 0 1 {name=l148 lab=follower_source}
C {lab_pin.sym} 2680 -100 0 0 {name=l149 lab=vbf}
C {lab_pin.sym} 2720 -100 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MFOLON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l151 lab=follower_source}
C {lab_pin.sym} 3020 30 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 150 0 0 {name=MDETSW
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 120 0 1 {name=l155 lab=detector_feed}
C {lab_pin.sym} 2720 180 0 1 {name=l156 lab=vbd}
C {lab_pin.sym} 2680 150 0 0 {name=l157 lab=test_en_n}
C {lab_pin.sym} 2720 150 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=MDET
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 320 0 1 {name=l159 lab=vbd}
C {lab_pin.sym} 2720 380 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2680 350 0 0 {name=l161 lab=vbd}
C {lab_pin.sym} 2720 350 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 350 0 0 {name=MDETCLAMP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 320 0 1 {name=l163 lab=vbd}
C {lab_pin.sym} 3020 380 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2980 350 0 0 {name=l165 lab=test_en_n}
C {lab_pin.sym} 3020 350 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 350 0 0 {name=MINVCODE0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 320 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} -280 380 0 1 {name=l168 lab=code0_n}
C {lab_pin.sym} -320 350 0 0 {name=l169 lab=code0}
C {lab_pin.sym} -280 350 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 550 0 0 {name=MINVCODE0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 520 0 1 {name=l171 lab=code0_n}
C {lab_pin.sym} -280 580 0 1 {name=l172 lab=vss}
C {lab_pin.sym} -320 550 0 0 {name=l173 lab=code0}
C {lab_pin.sym} -280 550 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MINVCODE1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l176 lab=code1_n}
C {lab_pin.sym} -20 350 0 0 {name=l177 lab=code1}
C {lab_pin.sym} 20 350 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MINVCODE1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 520 0 1 {name=l179 lab=code1_n}
C {lab_pin.sym} 20 580 0 1 {name=l180 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l181 lab=code1}
C {lab_pin.sym} 20 550 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MINVCODE2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 320 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 320 380 0 1 {name=l184 lab=code2_n}
C {lab_pin.sym} 280 350 0 0 {name=l185 lab=code2}
C {lab_pin.sym} 320 350 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MINVCODE2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 520 0 1 {name=l187 lab=code2_n}
C {lab_pin.sym} 320 580 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l189 lab=code2}
C {lab_pin.sym} 320 550 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MINVTESTENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 620 380 0 1 {name=l192 lab=test_en_n}
C {lab_pin.sym} 580 350 0 0 {name=l193 lab=test_en}
C {lab_pin.sym} 620 350 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MINVTESTENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 520 0 1 {name=l195 lab=test_en_n}
C {lab_pin.sym} 620 580 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 580 550 0 0 {name=l197 lab=test_en}
C {lab_pin.sym} 620 550 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW1
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1200 570 0 0 {name=l199 lab=iref}
C {lab_pin.sym} 1200 630 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1300 570 0 0 {name=l201 lab=vb1}
C {lab_pin.sym} 1300 630 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1400 570 0 0 {name=l203 lab=irep}
C {lab_pin.sym} 1400 630 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1500 570 0 0 {name=l205 lab=vbf}
C {lab_pin.sym} 1500 630 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CW5
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1600 570 0 0 {name=l207 lab=vbd}
C {lab_pin.sym} 1600 630 0 0 {name=l208 lab=vss}
