v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_enable: power-down switches, the test_en gate and the wake-up assist} -900 -820 0 0 0.4 0.4 {}
T {MINVENP, MINVENN: local inverter on en at the DAC's own size, about 10 fF of switch gates behind it} -460 -600 0 0 0.2 0.2 {}
T {MREFN, MREFP: 2 um transmission gate from the iref pin to MREF's diode. Its 34 mV at 10 uA
(47 mV at ss_cold and ss_hot) comes off the generator's headroom, not the mirror's, and the
small NMOS keeps the asleep leakage from ref to the pin low} -60 -650 0 0 0.2 0.2 {}
T {MREFOFF: holds the mirror gates at vdd asleep.
It only carries gate leakage, so it can be small} 440 -600 0 0 0.2 0.2 {}
T {MOFFVB1, MOFFVB2, MOFFVBF: 0.5 um pull-downs on en_n. They only drain bias nodes that have
lost their feed (vb1 through RB1 and the board's block takes 88 ns), and off they add about
1 fF and pA of leakage to nodes fed with 20 to 50 uA. vbd needs none, because the DAC's clamp
holds it while test_on is low, and test_on is low whenever en is} -460 -150 0 0 0.2 0.2 {}
T {MNAND*: test_on_n = not (test_en and en), so test mode can't start while the IP is asleep.
The NMOS stack is twice the PMOS width} -460 220 0 0 0.2 0.2 {}
T {MTESTONP, MTESTONN: drives the detector's transmission
gate and both local inverters, about 30 fF} 40 220 0 0 0.2 0.2 {}
C {iopin.sym} -900 -720 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -690 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -660 0 0 {name=p3 lab=en}
C {ipin.sym} -900 -630 0 0 {name=p4 lab=test_en}
C {iopin.sym} -900 -600 0 0 {name=p5 lab=iref}
C {iopin.sym} -900 -570 0 0 {name=p6 lab=ref}
C {opin.sym} -900 -540 0 0 {name=p7 lab=test_on}
C {iopin.sym} -900 -510 0 0 {name=p8 lab=vb1}
C {iopin.sym} -900 -480 0 0 {name=p9 lab=vb2}
C {iopin.sym} -900 -450 0 0 {name=p10 lab=vbf}
C {opin.sym} -900 -420 0 0 {name=p11 lab=en_n}
C {opin.sym} -900 -390 0 0 {name=p12 lab=start}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=MINVENP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -470 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} -420 -500 0 0 {name=l3 lab=en}
C {lab_pin.sym} -380 -500 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MINVENN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} -380 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=l7 lab=en}
C {lab_pin.sym} -380 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MREFN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 20 -470 0 1 {name=l10 lab=ref}
C {lab_pin.sym} -20 -500 0 0 {name=l11 lab=pin_on}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MREFP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -530 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 220 -470 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 180 -500 0 0 {name=l15 lab=pin_on_n}
C {lab_pin.sym} 220 -500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MREFOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -470 0 1 {name=l18 lab=ref}
C {lab_pin.sym} 480 -500 0 0 {name=l19 lab=en}
C {lab_pin.sym} 520 -500 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MOFFVB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -30 0 1 {name=l21 lab=vb1}
C {lab_pin.sym} -380 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l23 lab=en_n}
C {lab_pin.sym} -380 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MOFFVB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l25 lab=vb2}
C {lab_pin.sym} -180 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l27 lab=en_n}
C {lab_pin.sym} -180 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MOFFVBF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l29 lab=vbf}
C {lab_pin.sym} 20 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=en_n}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 350 0 0 {name=MNANDP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 320 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -380 380 0 1 {name=l34 lab=test_on_n}
C {lab_pin.sym} -420 350 0 0 {name=l35 lab=test_en}
C {lab_pin.sym} -380 350 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 350 0 0 {name=MNANDP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 320 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -180 380 0 1 {name=l38 lab=test_on_n}
C {lab_pin.sym} -220 350 0 0 {name=l39 lab=en}
C {lab_pin.sym} -180 350 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 550 0 0 {name=MNANDN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 520 0 1 {name=l41 lab=test_on_n}
C {lab_pin.sym} -380 580 0 1 {name=l42 lab=nand_mid}
C {lab_pin.sym} -420 550 0 0 {name=l43 lab=test_en}
C {lab_pin.sym} -380 550 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 750 0 0 {name=MNANDN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 720 0 1 {name=l45 lab=nand_mid}
C {lab_pin.sym} -380 780 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -420 750 0 0 {name=l47 lab=en}
C {lab_pin.sym} -380 750 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=MTESTONP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 320 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 120 380 0 1 {name=l50 lab=test_on}
C {lab_pin.sym} 80 350 0 0 {name=l51 lab=test_on_n}
C {lab_pin.sym} 120 350 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=MTESTONN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 520 0 1 {name=l53 lab=test_on}
C {lab_pin.sym} 120 580 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 80 550 0 0 {name=l55 lab=test_on_n}
C {lab_pin.sym} 120 550 0 1 {name=l56 lab=vss}
T {Wake-up assist. When en rises, three RC stages start. For roughly the first 35 ns (pull) we
pull ref, vb1 and vb2 hard toward their levels. Until about 115 ns at tt (late) ref settles on
a bank of MREF copies fed with 13 times the pin's current, and until about 125 ns MSTART holds
g1 on vb1 while MB1 sets it. Meanwhile the pin feeds MPROBE instead of MREF, so the generator's
current is copied without the 1760 um2 of the gate line on it} 1400 -860 0 0 0.2 0.2 {}
T {MENBP, MENBN: en_b, the delay line's source. L = 0.26 um on the PMOS keeps its leakage
down at ff, 1.32 V and 125 C} 1340 -620 0 0 0.2 0.2 {}
T {RDELAY1..3: 119, 142 and 39 kohm rppd, 0.5 um wide. CDELAY1..3: 18 x 18 um cmim.
The R values allow for the 42 to 56 fF of wiring that the layout adds on each delay node,
about 9 % of its cap.
MDELAYRST1..3 short each cap while en is low, so even a short sleep gives a full pulse
at the next wake} 1700 -660 0 0 0.2 0.2 {}
T {MDELAYA*, MDELAYB*: each tap squared up by two inverters. MDELAYB2 drives the
39 kohm third stage and keeps 2 um: at 1 um and L = 0.5 um it stretched start by
15 ns at ss_cold} 1700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MENBP
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 -470 0 1 {name=l62 lab=en_b}
C {lab_pin.sym} 1380 -500 0 0 {name=l63 lab=en_n}
C {lab_pin.sym} 1420 -500 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MENBN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l65 lab=en_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1380 -300 0 0 {name=l67 lab=en_n}
C {lab_pin.sym} 1420 -300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -500 0 0 {name=RDELAY1
w=0.5e-6
l=2.3070e-04
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -530 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 1700 -470 0 0 {name=l70 lab=delay1}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=CDELAY1
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -530 0 0 {name=l71 lab=delay1}
C {lab_pin.sym} 1800 -470 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MDELAYRST1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -530 0 1 {name=l73 lab=delay1}
C {lab_pin.sym} 1920 -470 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1880 -500 0 0 {name=l75 lab=en_n}
C {lab_pin.sym} 1920 -500 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MDELAYA1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1720 -170 0 1 {name=l78 lab=delay1_n}
C {lab_pin.sym} 1680 -200 0 0 {name=l79 lab=delay1}
C {lab_pin.sym} 1720 -200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MDELAYA1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 1 {name=l81 lab=delay1_n}
C {lab_pin.sym} 1720 30 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l83 lab=delay1}
C {lab_pin.sym} 1720 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -200 0 0 {name=MDELAYB1P
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1870 -230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1870 -170 0 1 {name=l86 lab=delay1_b}
C {lab_pin.sym} 1830 -200 0 0 {name=l87 lab=delay1_n}
C {lab_pin.sym} 1870 -200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=MDELAYB1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1870 -30 0 1 {name=l89 lab=delay1_b}
C {lab_pin.sym} 1870 30 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1830 0 0 0 {name=l91 lab=delay1_n}
C {lab_pin.sym} 1870 0 0 1 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -500 0 0 {name=RDELAY2
w=0.5e-6
l=2.7530e-04
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -530 0 0 {name=l93 lab=delay1_b}
C {lab_pin.sym} 2000 -470 0 0 {name=l94 lab=delay2}
C {sg13g2_pr/cap_cmim.sym} 2100 -500 0 0 {name=CDELAY2
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -530 0 0 {name=l95 lab=delay2}
C {lab_pin.sym} 2100 -470 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -500 0 0 {name=MDELAYRST2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -530 0 1 {name=l97 lab=delay2}
C {lab_pin.sym} 2220 -470 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2180 -500 0 0 {name=l99 lab=en_n}
C {lab_pin.sym} 2220 -500 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MDELAYA2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -230 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2020 -170 0 1 {name=l102 lab=delay2_n}
C {lab_pin.sym} 1980 -200 0 0 {name=l103 lab=delay2}
C {lab_pin.sym} 2020 -200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MDELAYA2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l105 lab=delay2_n}
C {lab_pin.sym} 2020 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l107 lab=delay2}
C {lab_pin.sym} 2020 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -200 0 0 {name=MDELAYB2P
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2170 -230 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2170 -170 0 1 {name=l110 lab=delay2_b}
C {lab_pin.sym} 2130 -200 0 0 {name=l111 lab=delay2_n}
C {lab_pin.sym} 2170 -200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=MDELAYB2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2170 -30 0 1 {name=l113 lab=delay2_b}
C {lab_pin.sym} 2170 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2130 0 0 0 {name=l115 lab=delay2_n}
C {lab_pin.sym} 2170 0 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 -500 0 0 {name=RDELAY3
w=0.5e-6
l=7.4820e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2300 -530 0 0 {name=l117 lab=delay2_b}
C {lab_pin.sym} 2300 -470 0 0 {name=l118 lab=delay3}
C {sg13g2_pr/cap_cmim.sym} 2400 -500 0 0 {name=CDELAY3
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 -530 0 0 {name=l119 lab=delay3}
C {lab_pin.sym} 2400 -470 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -500 0 0 {name=MDELAYRST3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -530 0 1 {name=l121 lab=delay3}
C {lab_pin.sym} 2520 -470 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2480 -500 0 0 {name=l123 lab=en_n}
C {lab_pin.sym} 2520 -500 0 1 {name=l124 lab=vss}
T {Phase gates, each a NOR with en_n: pull = not (en_n or delay1_b), boost = not (en_n or delay2_b),
late = not (pull or boost_n), pin_on = not (en_n or boost), start = not (en_n or delay3).
pull and boost read the squared taps. Fed from the RC node itself, boost took 25 ns to fall at
ss_cold, and in that time the pin fed neither the probe nor MREF, so ref rose 9 mV just as the
bank let go. The pull-ups are long (L = 0.5 um) and the switches that face a full supply asleep
are stacked or small, because at ff, 1.32 V and 125 C the assist otherwise leaked 0.64 uA and
took the IP over its 3 uA} 1340 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPULLP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1420 330 0 1 {name=l126 lab=pull_mid}
C {lab_pin.sym} 1380 300 0 0 {name=l127 lab=en_n}
C {lab_pin.sym} 1420 300 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPULLP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 1 {name=l129 lab=pull_mid}
C {lab_pin.sym} 1420 530 0 1 {name=l130 lab=pull}
C {lab_pin.sym} 1380 500 0 0 {name=l131 lab=delay1_b}
C {lab_pin.sym} 1420 500 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MPULLN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 670 0 1 {name=l133 lab=pull}
C {lab_pin.sym} 1420 730 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1380 700 0 0 {name=l135 lab=en_n}
C {lab_pin.sym} 1420 700 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MPULLN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 670 0 1 {name=l137 lab=pull}
C {lab_pin.sym} 1620 730 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1580 700 0 0 {name=l139 lab=delay1_b}
C {lab_pin.sym} 1620 700 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPULLINVP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 330 0 1 {name=l142 lab=pull_n}
C {lab_pin.sym} 1780 300 0 0 {name=l143 lab=pull}
C {lab_pin.sym} 1820 300 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MPULLINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 1 {name=l145 lab=pull_n}
C {lab_pin.sym} 1820 530 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l147 lab=pull}
C {lab_pin.sym} 1820 500 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MBOOSTP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l150 lab=boost_mid}
C {lab_pin.sym} 2080 300 0 0 {name=l151 lab=en_n}
C {lab_pin.sym} 2120 300 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MBOOSTP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 470 0 1 {name=l153 lab=boost_mid}
C {lab_pin.sym} 2120 530 0 1 {name=l154 lab=boost}
C {lab_pin.sym} 2080 500 0 0 {name=l155 lab=delay2_b}
C {lab_pin.sym} 2120 500 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MBOOSTN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 1 {name=l157 lab=boost}
C {lab_pin.sym} 2120 730 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2080 700 0 0 {name=l159 lab=en_n}
C {lab_pin.sym} 2120 700 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 700 0 0 {name=MBOOSTN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 670 0 1 {name=l161 lab=boost}
C {lab_pin.sym} 2320 730 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 2280 700 0 0 {name=l163 lab=delay2_b}
C {lab_pin.sym} 2320 700 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MBOOSTINVP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 270 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2520 330 0 1 {name=l166 lab=boost_n}
C {lab_pin.sym} 2480 300 0 0 {name=l167 lab=boost}
C {lab_pin.sym} 2520 300 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=MBOOSTINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 470 0 1 {name=l169 lab=boost_n}
C {lab_pin.sym} 2520 530 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2480 500 0 0 {name=l171 lab=boost}
C {lab_pin.sym} 2520 500 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MLATEP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2820 330 0 1 {name=l174 lab=late_mid}
C {lab_pin.sym} 2780 300 0 0 {name=l175 lab=pull}
C {lab_pin.sym} 2820 300 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MLATEP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 470 0 1 {name=l177 lab=late_mid}
C {lab_pin.sym} 2820 530 0 1 {name=l178 lab=late}
C {lab_pin.sym} 2780 500 0 0 {name=l179 lab=boost_n}
C {lab_pin.sym} 2820 500 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 700 0 0 {name=MLATEN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 670 0 1 {name=l181 lab=late}
C {lab_pin.sym} 2820 730 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2780 700 0 0 {name=l183 lab=pull}
C {lab_pin.sym} 2820 700 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MLATEN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 670 0 1 {name=l185 lab=late}
C {lab_pin.sym} 3020 730 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2980 700 0 0 {name=l187 lab=boost_n}
C {lab_pin.sym} 3020 700 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 300 0 0 {name=MPINONP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 270 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3220 330 0 1 {name=l190 lab=pin_on_mid}
C {lab_pin.sym} 3180 300 0 0 {name=l191 lab=en_n}
C {lab_pin.sym} 3220 300 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MPINONP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 470 0 1 {name=l193 lab=pin_on_mid}
C {lab_pin.sym} 3220 530 0 1 {name=l194 lab=pin_on}
C {lab_pin.sym} 3180 500 0 0 {name=l195 lab=boost}
C {lab_pin.sym} 3220 500 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 700 0 0 {name=MPINONN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 670 0 1 {name=l197 lab=pin_on}
C {lab_pin.sym} 3220 730 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 3180 700 0 0 {name=l199 lab=en_n}
C {lab_pin.sym} 3220 700 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=MPINONN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 670 0 1 {name=l201 lab=pin_on}
C {lab_pin.sym} 3420 730 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 3380 700 0 0 {name=l203 lab=boost}
C {lab_pin.sym} 3420 700 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MPINONINVP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 270 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 3620 330 0 1 {name=l206 lab=pin_on_n}
C {lab_pin.sym} 3580 300 0 0 {name=l207 lab=pin_on}
C {lab_pin.sym} 3620 300 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=MPINONINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 470 0 1 {name=l209 lab=pin_on_n}
C {lab_pin.sym} 3620 530 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 3580 500 0 0 {name=l211 lab=pin_on}
C {lab_pin.sym} 3620 500 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 300 0 0 {name=MSTARTGATEP1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3920 270 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 3920 330 0 1 {name=l214 lab=start_mid}
C {lab_pin.sym} 3880 300 0 0 {name=l215 lab=en_n}
C {lab_pin.sym} 3920 300 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 500 0 0 {name=MSTARTGATEP2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3920 470 0 1 {name=l217 lab=start_mid}
C {lab_pin.sym} 3920 530 0 1 {name=l218 lab=start}
C {lab_pin.sym} 3880 500 0 0 {name=l219 lab=delay3}
C {lab_pin.sym} 3920 500 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MSTARTGATEN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3920 670 0 1 {name=l221 lab=start}
C {lab_pin.sym} 3920 730 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 3880 700 0 0 {name=l223 lab=en_n}
C {lab_pin.sym} 3920 700 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 700 0 0 {name=MSTARTGATEN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4120 670 0 1 {name=l225 lab=start}
C {lab_pin.sym} 4120 730 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 4080 700 0 0 {name=l227 lab=delay3}
C {lab_pin.sym} 4120 700 0 1 {name=l228 lab=vss}
T {MBANK[1:12]: twelve copies of MREF on their own node. With MREF they carry 13 times the pin's
current, so ref settles at its own level with 13 times MREF's gm. The bank is cut from ref by
MBANKTG, because switching the bank's drains or sources instead moved ref by 20 mV with the
bank's channel charge} 1340 1250 0 0 0.2 0.2 {}
T {MBANKTGN, MBANKTGP: 40 um each, since ref charges
through them. At 8 um ref lagged the bank by 13 mV at
ss_cold. MBANKTIE parks the bank at vdd outside boost} 1660 940 0 0 0.2 0.2 {}
T {MPULLREF1, MPULLREF2, RPULLREF (2 kohm): about 0.4 mA
while pull is high. The bank clamps ref slightly below
its level, and the late phase brings it back} 2260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MBANK[1:12]
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1070 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1420 1130 0 1 {name=l230 lab=bank}
C {lab_pin.sym} 1380 1100 0 0 {name=l231 lab=bank}
C {lab_pin.sym} 1420 1100 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MBANKTGN
l=0.13u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1070 0 1 {name=l233 lab=bank}
C {lab_pin.sym} 1720 1130 0 1 {name=l234 lab=ref}
C {lab_pin.sym} 1680 1100 0 0 {name=l235 lab=boost}
C {lab_pin.sym} 1720 1100 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1100 0 0 {name=MBANKTGP
l=0.13u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1070 0 1 {name=l237 lab=ref}
C {lab_pin.sym} 1920 1130 0 1 {name=l238 lab=bank}
C {lab_pin.sym} 1880 1100 0 0 {name=l239 lab=boost_n}
C {lab_pin.sym} 1920 1100 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MBANKTIE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1070 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2120 1130 0 1 {name=l242 lab=bank}
C {lab_pin.sym} 2080 1100 0 0 {name=l243 lab=boost}
C {lab_pin.sym} 2120 1100 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=MPULLREF1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1070 0 1 {name=l245 lab=bank}
C {lab_pin.sym} 2320 1130 0 1 {name=l246 lab=pull_stack}
C {lab_pin.sym} 2280 1100 0 0 {name=l247 lab=pull}
C {lab_pin.sym} 2320 1100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1100 0 0 {name=MPULLREF2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 1070 0 1 {name=l249 lab=pull_stack}
C {lab_pin.sym} 2520 1130 0 1 {name=l250 lab=pull_source}
C {lab_pin.sym} 2480 1100 0 0 {name=l251 lab=pull}
C {lab_pin.sym} 2520 1100 0 1 {name=l252 lab=vss}
C {sg13g2_pr/rppd.sym} 2700 1100 0 0 {name=RPULLREF
w=1e-6
l=7.4676e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 1070 0 0 {name=l253 lab=pull_source}
C {lab_pin.sym} 2700 1130 0 0 {name=l254 lab=vss}
T {MPROBE, MCOPY: copies of MREF, so the pin stays at its normal level and nothing jumps when it
returns to MREF. The nets are sense and sense_stack because ngspice won't save a node whose name
starts with "probe", and the strong-input runs save every node} 1340 1440 0 0 0.2 0.2 {}
T {MPINPROBE*: the pin to MPROBE while boost is high. MPROBETIE parks it at vdd otherwise.
MPRESETN, MPRESETP hold the probe on the bank during pull, because the pin comes back
from vss and a probe left alone took over 60 ns to recover} 1740 1750 0 0 0.2 0.2 {}
T {MCOPYDIODE, MSINK[1:13]: thirteen copies pull 13 times the pin's current out of the bank and
MREF. MSINKSW1, MSINKSW2 sit on the drains, because on the sources their drop cut the ratio
by 40 %} 2740 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MPROBE
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1570 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1420 1630 0 1 {name=l256 lab=sense}
C {lab_pin.sym} 1380 1600 0 0 {name=l257 lab=sense}
C {lab_pin.sym} 1420 1600 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MCOPY
l=2u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1570 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1620 1630 0 1 {name=l260 lab=copy}
C {lab_pin.sym} 1580 1600 0 0 {name=l261 lab=sense}
C {lab_pin.sym} 1620 1600 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPROBETIE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 1630 0 1 {name=l264 lab=sense}
C {lab_pin.sym} 1780 1600 0 0 {name=l265 lab=boost}
C {lab_pin.sym} 1820 1600 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MPINPROBEN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1570 0 1 {name=l267 lab=iref}
C {lab_pin.sym} 2020 1630 0 1 {name=l268 lab=sense_stack}
C {lab_pin.sym} 1980 1600 0 0 {name=l269 lab=boost}
C {lab_pin.sym} 2020 1600 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MPINPROBEN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1570 0 1 {name=l271 lab=sense_stack}
C {lab_pin.sym} 2120 1630 0 1 {name=l272 lab=sense}
C {lab_pin.sym} 2080 1600 0 0 {name=l273 lab=boost}
C {lab_pin.sym} 2120 1600 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=MPINPROBEP
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1570 0 1 {name=l275 lab=sense}
C {lab_pin.sym} 2220 1630 0 1 {name=l276 lab=iref}
C {lab_pin.sym} 2180 1600 0 0 {name=l277 lab=boost_n}
C {lab_pin.sym} 2220 1600 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MPRESETN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1570 0 1 {name=l279 lab=sense}
C {lab_pin.sym} 2420 1630 0 1 {name=l280 lab=bank}
C {lab_pin.sym} 2380 1600 0 0 {name=l281 lab=pull}
C {lab_pin.sym} 2420 1600 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1600 0 0 {name=MPRESETP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1570 0 1 {name=l283 lab=bank}
C {lab_pin.sym} 2620 1630 0 1 {name=l284 lab=sense}
C {lab_pin.sym} 2580 1600 0 0 {name=l285 lab=pull_n}
C {lab_pin.sym} 2620 1600 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MCOPYDIODE
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1570 0 1 {name=l287 lab=copy}
C {lab_pin.sym} 2820 1630 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=l289 lab=copy}
C {lab_pin.sym} 2820 1600 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MSINK[1:13]
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1570 0 1 {name=l291 lab=sink}
C {lab_pin.sym} 3020 1630 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 2980 1600 0 0 {name=l293 lab=copy}
C {lab_pin.sym} 3020 1600 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MSINKSW1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 1570 0 1 {name=l295 lab=bank}
C {lab_pin.sym} 3220 1630 0 1 {name=l296 lab=sink_mid}
C {lab_pin.sym} 3180 1600 0 0 {name=l297 lab=late}
C {lab_pin.sym} 3220 1600 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1600 0 0 {name=MSINKSW2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 1570 0 1 {name=l299 lab=sink_mid}
C {lab_pin.sym} 3420 1630 0 1 {name=l300 lab=sink}
C {lab_pin.sym} 3380 1600 0 0 {name=l301 lab=late}
C {lab_pin.sym} 3420 1600 0 1 {name=l302 lab=vss}
T {MPULLVB1, RPULLVB1 (2.1 kohm), MVB1BANK, MVB1BANKSW: about 0.35 mA into seven copies of MB1
while pull is high. That charges g1's 5.5 pC through MSTART in about 20 ns with vb1 held near
its level, and MB1's diode takes over when pull falls. The bank's switch sits on its sources,
so it can be wide} 1340 2150 0 0 0.2 0.2 {}
T {MPULLVB2, RPULLVB2 (1.5 kohm): without them CB2's 4 pF
charges from the replica's irep only once ref is up,
and M1 sits in triode until it does} 2240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPULLVB1
l=0.26u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1970 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1420 2030 0 1 {name=l304 lab=vb1_pull}
C {lab_pin.sym} 1380 2000 0 0 {name=l305 lab=pull_n}
C {lab_pin.sym} 1420 2000 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 2000 0 0 {name=RPULLVB1
w=1e-6
l=7.8545e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1970 0 0 {name=l307 lab=vb1_pull}
C {lab_pin.sym} 1600 2030 0 0 {name=l308 lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MVB1BANK
l=0.13u
w=70u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1970 0 1 {name=l309 lab=vb1}
C {lab_pin.sym} 1820 2030 0 1 {name=l310 lab=vb1_bank}
C {lab_pin.sym} 1780 2000 0 0 {name=l311 lab=vb1}
C {lab_pin.sym} 1820 2000 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MVB1BANKSW
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1970 0 1 {name=l313 lab=vb1_bank}
C {lab_pin.sym} 2020 2030 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l315 lab=pull}
C {lab_pin.sym} 2020 2000 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2000 0 0 {name=MPULLVB2
l=0.26u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1970 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2320 2030 0 1 {name=l318 lab=vb2_pull}
C {lab_pin.sym} 2280 2000 0 0 {name=l319 lab=pull_n}
C {lab_pin.sym} 2320 2000 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/rppd.sym} 2500 2000 0 0 {name=RPULLVB2
w=1e-6
l=5.5330e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 1970 0 0 {name=l321 lab=vb2_pull}
C {lab_pin.sym} 2500 2030 0 0 {name=l322 lab=vb2}
