v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_core: inductively degenerated cascode} -420 -620 0 0 0.4 0.4 {}
T {M1: 70 x 10 um at L = 0.13 um. Cgs1 = 0.77 pF so Lg + Ls = 9.1 nH at 1.9 GHz,
wT = 72 Grad/s at 3.5 mA, so Ls = 0.55 nH gives 40 ohm (Eq. 8 sweep in the notes)} -210 130 0 0 0.2 0.2 {}
T {M2: 56 x 10 um. Best Eq. 16 intercept of the W2 sweep at tt
with M1's VDS at its VDSAT + 0.1 V (vb2 0.73 V at tt, 0.82 V at ss_cold)} -210 -200 0 0 0.2 0.2 {}
T {RB1: 8 kohm rppd. At least 8 kohm for noise,
and RB1 (10 pF + Cgs1) = about 88 ns stays under 90 ns} -620 -20 0 0 0.2 0.2 {}
T {RB2: 2 kohm rppd, with CB2 it filters vb2 (8 ns)} 220 -380 0 0 0.2 0.2 {}
T {CB2: 4 pF cmim, 52 x 52 um. AC ground on M2's gate,
about seven times Cgs2} 420 -280 0 0 0.2 0.2 {}
T {CDD: 5 pF cmim, 58 x 58 um, local vdd decoupling} 620 -30 0 0 0.2 0.2 {}
T {Estimated wire loads: g1 and d2 run to the pads' inductors,
d1 is kept short to M2's source (its capacitance adds M2's noise, Eq. 9)} 620 130 0 0 0.2 0.2 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -500 0 0 {name=p3 lab=g1}
C {iopin.sym} -600 -470 0 0 {name=p4 lab=s1}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=d2}
C {ipin.sym} -600 -410 0 0 {name=p6 lab=vb1}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=vb2}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 100 0 0 {name=M1
l=0.13u
w=700u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 70 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -260 100 0 0 {name=l2 lab=g1}
C {lab_pin.sym} -220 130 0 1 {name=l3 lab=s1}
C {lab_pin.sym} -220 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -100 0 0 {name=M2
l=0.13u
w=560u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -130 0 1 {name=l5 lab=d2}
C {lab_pin.sym} -260 -100 0 0 {name=l6 lab=g2}
C {lab_pin.sym} -220 -70 0 1 {name=l7 lab=d1}
C {lab_pin.sym} -220 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -420 -40 0 0 {name=RB1
w=0.5e-6
l=15.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -420 -70 0 0 {name=l9 lab=vb1}
C {lab_pin.sym} -420 -10 0 0 {name=l10 lab=g1}
C {sg13g2_pr/rppd.sym} 200 -340 0 0 {name=RB2
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -370 0 0 {name=l11 lab=vb2}
C {lab_pin.sym} 200 -310 0 0 {name=l12 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 400 -240 0 0 {name=CB2
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -270 0 0 {name=l13 lab=g2}
C {lab_pin.sym} 400 -210 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CDD
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -90 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=g1}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CW2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 700 170 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 700 230 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 800 230 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CW4
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 900 170 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 900 230 0 0 {name=l24 lab=vss}
