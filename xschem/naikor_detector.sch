v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_detector: test-mode peak detector and test mux} -620 -660 0 0 0.4 0.4 {}
T {MPI, MNI: local inverter on test_en} -440 -380 0 0 0.2 0.2 {}
T {Gate bias: MPS turns the stack on whenever en is high, in normal mode too,
so that MD's gate rests near its test-mode bias and rf_out's swing through CCD
never rides on a gate at vss under a drain at vdd. Asleep the stack is off.
MR is MD at a quarter of its width and near its current density, and RT = RB
split vdd less VGS in half, so the hold node sits near 0.4 V at tt and between
0.29 and 0.47 V over the corners, where the TG's NMOS is well on} -180 -520 0 0 0.2 0.2 {}
T {MPE, MNE: local inverter on en} -440 -20 0 0 0.2 0.2 {}
T {RT, RB: 47 kohm rppd each, 8 uA at tt} -180 200 0 0 0.2 0.2 {}
T {CCD: 0.5 pF cmim, 18.4 x 18.4 um. RBD: 48 kohm rppd, 24 ns} 160 -400 0 0 0.2 0.2 {}
T {MD: 4 x 5 um at L = 0.13 um, weak inversion at 30 uA, so the DC shift
grows as n UT ln I0(A / n UT) and keeps growing through code 7} 360 -110 0 0 0.2 0.2 {}
T {MS: 3 um at L = 0.5 um, 1.5 times the 20 uA vbd diode for 30 uA} 360 50 0 0 0.2 0.2 {}
T {CH: 1 pF cmim, 26 x 26 um. Small against the tester's 50 pF, so
(CH + 50 pF) n UT / 30 uA stays near 60 ns (76 ns at 125 C)} 760 60 0 0 0.2 0.2 {}
T {MC: 4 um clear switch} 560 60 0 0 0.2 0.2 {}
T {MTN, MTP: 10 um and 20 um, a few hundred ohm into the 50 pF pin} 560 -400 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=rf_out}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=vbd}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=test_en}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=test_clear}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=test_pin}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 lab=test_en}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=test_en_b}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=MNI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 -180 0 1 {name=l5 lab=test_en_b}
C {lab_pin.sym} -320 -150 0 0 {name=l6 lab=test_en}
C {lab_pin.sym} -280 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=bias_top}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RT
w=0.5e-6
l=92e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -180 0 0 {name=l13 lab=bias_top}
C {lab_pin.sym} 0 -120 0 0 {name=l14 lab=bias_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=bias_gate}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=bias_gate}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=replica_source}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RB
w=0.5e-6
l=92e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 120 0 0 {name=l19 lab=replica_source}
C {lab_pin.sym} 0 180 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CCD
model=cap_cmim
w=18.4e-6
l=18.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -330 0 0 {name=l21 lab=rf_out}
C {lab_pin.sym} 200 -270 0 0 {name=l22 lab=detector_gate}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RBD
w=0.5e-6
l=94e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -180 0 0 {name=l23 lab=bias_gate}
C {lab_pin.sym} 200 -120 0 0 {name=l24 lab=detector_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MD
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l26 lab=detector_gate}
C {lab_pin.sym} 420 -120 0 1 {name=l27 lab=hold}
C {lab_pin.sym} 420 -150 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=vbd}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=test_clear}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CH
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 800 30 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MTN
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 580 -300 0 0 {name=l40 lab=test_en}
C {lab_pin.sym} 620 -270 0 1 {name=l41 lab=test_pin}
C {lab_pin.sym} 620 -300 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MTP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 780 -300 0 0 {name=l44 lab=test_en_b}
C {lab_pin.sym} 820 -270 0 1 {name=l45 lab=test_pin}
C {lab_pin.sym} 820 -300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=MPE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -320 60 0 0 {name=l50 lab=en}
C {lab_pin.sym} -280 90 0 1 {name=l51 lab=en_b}
C {lab_pin.sym} -280 60 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 210 0 0 {name=MNE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 180 0 1 {name=l53 lab=en_b}
C {lab_pin.sym} -320 210 0 0 {name=l54 lab=en}
C {lab_pin.sym} -280 240 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -280 210 0 1 {name=l56 lab=vss}
