v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_bias_dac: iref mirrors and the 3-bit steered DAC} -900 -1120 0 0 0.4 0.4 {}
T {MREF: 40 x 2 um PMOS diode on the 10 uA drawn out of iref.
Every unit source is an exact copy, so each one carries 10 uA.
One 40 um finger each: two 20 um fingers leaked twice as much
asleep and took the IP past 3 uA at ff, 1.32 V and 125 C} -660 -830 0 0 0.2 0.2 {}
T {DAC units: MDAC0 always into vb1, weights 1, 2 and 4 as separate instances
so that each draws its own mismatch. L = 2 um holds each unit within 2 %
from 0.5 to 1 V of VDS, and 80 um2 a unit for matching} -360 -870 0 0 0.2 0.2 {}
T {irep units: a base of two, so irep = 10 uA (2 + code).
The larger base keeps the replica's margin flat over code} 540 -830 0 0 0.2 0.2 {}
T {Fixed feeds from iref alone,
20 uA each to vbf and vbd} 1340 -830 0 0 0.2 0.2 {}
T {Steering pairs at L = 0.13 um, 2 um a unit of weight. The output side conducts
when its bit is high (its gate is on the complement), the dump side when it is low,
so every unit flows at every code and iref sees one load} -260 -310 0 0 0.2 0.2 {}
T {irep side, 4 um a unit, because its drop comes straight
out of the irep units' 0.2 V at ss_cold and code 7} 1100 -310 0 0 0.2 0.2 {}
T {MFOL: 2 x 0.5 um at 20 uA, the unit of the follower's
tail (100 of them for 2 mA)} 2760 -160 0 0 0.2 0.2 {}
T {MFOLON: always on, a 1/100 copy of the follower's tail switch
MTAILON, so MFOL sees the tail's source drop} 3060 -40 0 0 0.2 0.2 {}
T {MDET: the same unit as MFOL, fed only in test mode through MDETSW.
MDETCLAMP holds vbd at vss in normal mode, so the detector draws nothing} 2760 430 0 0 0.2 0.2 {}
T {Local inverters, 0.5 um NMOS and 1 um PMOS at L = 0.13 um: under 3 fF on the register's
inverter, and fast enough for the few tens of fF of switch gate behind each one} -360 470 0 0 0.2 0.2 {}
C {iopin.sym} -900 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -970 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -940 0 0 {name=p3 lab=iref}
C {ipin.sym} -900 -910 0 0 {name=p4 lab=code0}
C {ipin.sym} -900 -880 0 0 {name=p5 lab=code1}
C {ipin.sym} -900 -850 0 0 {name=p6 lab=code2}
C {ipin.sym} -900 -820 0 0 {name=p7 lab=test_en}
C {opin.sym} -900 -790 0 0 {name=p8 lab=vb1}
C {opin.sym} -900 -760 0 0 {name=p9 lab=irep}
C {opin.sym} -900 -730 0 0 {name=p10 lab=vbf}
C {opin.sym} -900 -700 0 0 {name=p11 lab=vbd}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=MDAC1
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -730 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -80 -670 0 1 {name=l10 lab=dac1}
C {lab_pin.sym} -120 -700 0 0 {name=l11 lab=iref}
C {lab_pin.sym} -80 -700 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MDAC2[1:2]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 120 -670 0 1 {name=l14 lab=dac2}
C {lab_pin.sym} 80 -700 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 120 -700 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MDAC4[1:4]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -730 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l18 lab=dac4}
C {lab_pin.sym} 280 -700 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 320 -700 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MREP0[1:2]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -670 0 1 {name=l22 lab=irep}
C {lab_pin.sym} 580 -700 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 620 -700 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MREP1
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 -670 0 1 {name=l26 lab=rep1}
C {lab_pin.sym} 780 -700 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 820 -700 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MREP2[1:2]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 -670 0 1 {name=l30 lab=rep2}
C {lab_pin.sym} 980 -700 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 1020 -700 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MREP4[1:4]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -670 0 1 {name=l34 lab=rep4}
C {lab_pin.sym} 1180 -700 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 1220 -700 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MFOLFEED[1:2]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -730 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 -670 0 1 {name=l38 lab=vbf}
C {lab_pin.sym} 1380 -700 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 1420 -700 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MDETFEED[1:2]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -730 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 -670 0 1 {name=l42 lab=detector_feed}
C {lab_pin.sym} 1580 -700 0 0 {name=l43 lab=iref}
C {lab_pin.sym} 1620 -700 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -420 0 0 {name=MSTEER1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -140 -450 0 1 {name=l45 lab=dac1}
C {lab_pin.sym} -140 -390 0 1 {name=l46 lab=vb1}
C {lab_pin.sym} -180 -420 0 0 {name=l47 lab=code0_n}
C {lab_pin.sym} -140 -420 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -420 0 0 {name=MDUMP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 0 -450 0 1 {name=l49 lab=dac1}
C {lab_pin.sym} 0 -390 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -40 -420 0 0 {name=l51 lab=code0}
C {lab_pin.sym} 0 -420 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -420 0 0 {name=MSTEER2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -450 0 1 {name=l53 lab=dac2}
C {lab_pin.sym} 180 -390 0 1 {name=l54 lab=vb1}
C {lab_pin.sym} 140 -420 0 0 {name=l55 lab=code1_n}
C {lab_pin.sym} 180 -420 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -420 0 0 {name=MDUMP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -450 0 1 {name=l57 lab=dac2}
C {lab_pin.sym} 320 -390 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 280 -420 0 0 {name=l59 lab=code1}
C {lab_pin.sym} 320 -420 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -420 0 0 {name=MSTEER4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -450 0 1 {name=l61 lab=dac4}
C {lab_pin.sym} 500 -390 0 1 {name=l62 lab=vb1}
C {lab_pin.sym} 460 -420 0 0 {name=l63 lab=code2_n}
C {lab_pin.sym} 500 -420 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 0 {name=MDUMP4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -450 0 1 {name=l65 lab=dac4}
C {lab_pin.sym} 640 -390 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 600 -420 0 0 {name=l67 lab=code2}
C {lab_pin.sym} 640 -420 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -420 0 0 {name=MSTEERREP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -450 0 1 {name=l69 lab=rep1}
C {lab_pin.sym} 1180 -390 0 1 {name=l70 lab=irep}
C {lab_pin.sym} 1140 -420 0 0 {name=l71 lab=code0_n}
C {lab_pin.sym} 1180 -420 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -420 0 0 {name=MDUMPREP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -450 0 1 {name=l73 lab=rep1}
C {lab_pin.sym} 1320 -390 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1280 -420 0 0 {name=l75 lab=code0}
C {lab_pin.sym} 1320 -420 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -420 0 0 {name=MSTEERREP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -450 0 1 {name=l77 lab=rep2}
C {lab_pin.sym} 1500 -390 0 1 {name=l78 lab=irep}
C {lab_pin.sym} 1460 -420 0 0 {name=l79 lab=code1_n}
C {lab_pin.sym} 1500 -420 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -420 0 0 {name=MDUMPREP2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1640 -450 0 1 {name=l81 lab=rep2}
C {lab_pin.sym} 1640 -390 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1600 -420 0 0 {name=l83 lab=code1}
C {lab_pin.sym} 1640 -420 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 0 {name=MSTEERREP4
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -450 0 1 {name=l85 lab=rep4}
C {lab_pin.sym} 1820 -390 0 1 {name=l86 lab=irep}
C {lab_pin.sym} 1780 -420 0 0 {name=l87 lab=code2_n}
C {lab_pin.sym} 1820 -420 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -420 0 0 {name=MDUMPREP4
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -450 0 1 {name=l89 lab=rep4}
C {lab_pin.sym} 1960 -390 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1920 -420 0 0 {name=l91 lab=code2}
C {lab_pin.sym} 1960 -420 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MFOL
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -130 0 1 {name=l93 lab=vbf}
C {lab_pin.sym} 2720 -70 0 1 {name=l94 lab=follower_source}
C {lab_pin.sym} 2680 -100 0 0 {name=l95 lab=vbf}
C {lab_pin.sym} 2720 -100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MFOLON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l97 lab=follower_source}
C {lab_pin.sym} 3020 30 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 150 0 0 {name=MDETSW
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 120 0 1 {name=l101 lab=detector_feed}
C {lab_pin.sym} 2720 180 0 1 {name=l102 lab=vbd}
C {lab_pin.sym} 2680 150 0 0 {name=l103 lab=test_en_n}
C {lab_pin.sym} 2720 150 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 350 0 0 {name=MDET
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 320 0 1 {name=l105 lab=vbd}
C {lab_pin.sym} 2720 380 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2680 350 0 0 {name=l107 lab=vbd}
C {lab_pin.sym} 2720 350 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 350 0 0 {name=MDETCLAMP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 320 0 1 {name=l109 lab=vbd}
C {lab_pin.sym} 3020 380 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2980 350 0 0 {name=l111 lab=test_en_n}
C {lab_pin.sym} 3020 350 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 350 0 0 {name=MINVCODE0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 320 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -280 380 0 1 {name=l114 lab=code0_n}
C {lab_pin.sym} -320 350 0 0 {name=l115 lab=code0}
C {lab_pin.sym} -280 350 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 550 0 0 {name=MINVCODE0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 520 0 1 {name=l117 lab=code0_n}
C {lab_pin.sym} -280 580 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -320 550 0 0 {name=l119 lab=code0}
C {lab_pin.sym} -280 550 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MINVCODE1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l122 lab=code1_n}
C {lab_pin.sym} -20 350 0 0 {name=l123 lab=code1}
C {lab_pin.sym} 20 350 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MINVCODE1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 520 0 1 {name=l125 lab=code1_n}
C {lab_pin.sym} 20 580 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l127 lab=code1}
C {lab_pin.sym} 20 550 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=MINVCODE2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 320 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 320 380 0 1 {name=l130 lab=code2_n}
C {lab_pin.sym} 280 350 0 0 {name=l131 lab=code2}
C {lab_pin.sym} 320 350 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MINVCODE2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 520 0 1 {name=l133 lab=code2_n}
C {lab_pin.sym} 320 580 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l135 lab=code2}
C {lab_pin.sym} 320 550 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=MINVTESTENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 380 0 1 {name=l138 lab=test_en_n}
C {lab_pin.sym} 580 350 0 0 {name=l139 lab=test_en}
C {lab_pin.sym} 620 350 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MINVTESTENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 520 0 1 {name=l141 lab=test_en_n}
C {lab_pin.sym} 620 580 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 580 550 0 0 {name=l143 lab=test_en}
C {lab_pin.sym} 620 550 0 1 {name=l144 lab=vss}
