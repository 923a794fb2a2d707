v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_enable: power-down switches and the test_en gate} -900 -820 0 0 0.4 0.4 {}
T {Typed out by scripts/gen_schematics.py (make schematics): edit the script, not this file} -900 -760 0 0 0.2 0.2 {}
T {Inverter on en, the DAC's own local size: it drives about 10 fF of switch gates} -340 -580 0 0 0.2 0.2 {}
T {MREFN, MREFP: transmission gate from the iref pin to MREF's diode, 2 um each. Its drop
at 10 uA (34 mV at tt, 47 mV at ss_cold and ss_hot) comes off the generator's headroom,
never off the mirror, and the small NMOS keeps the asleep leakage from ref to the pin low} -60 -630 0 0 0.2 0.2 {}
T {MREFOFF: holds the mirror gates at vdd in power-down. Only
the gate's leakage flows in it, so a small device will do} 460 -600 0 0 0.2 0.2 {}
T {Pull-downs, 0.5 um at L = 0.13 um: they only drain bias nodes that no longer have a
feed (vb1 through RB1 with the board block, 88 ns), and off they add about 1 fF and
pA of leakage to nodes fed with 20 to 50 uA. vbd is held by the DAC's own clamp,
since test_on is low whenever en is} -460 -150 0 0 0.2 0.2 {}
T {test_on = test_en and en, so test mode can't start while the IP is asleep. NAND with
its NMOS stacked at twice the width, then an inverter sized for the detector's
transmission gate and both local inverters behind it (about 30 fF)} -460 220 0 0 0.2 0.2 {}
T {Estimated wire load: test_on to the DAC and the detector} 660 290 0 0 0.2 0.2 {}
T {Estimated wire load: en_n to the follower's gate switches} 660 440 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -20 -500 0 0 {name=l11 lab=en}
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
C {lab_pin.sym} 180 -500 0 0 {name=l15 lab=en_n}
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
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 600 270 0 0 {name=l57 lab=test_on}
C {lab_pin.sym} 600 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 600 420 0 0 {name=l59 lab=en_n}
C {lab_pin.sym} 600 480 0 0 {name=l60 lab=vss}
