v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_core: inductively degenerated cascode and the reference of M1's mirror} -600 -720 0 0 0.4 0.4 {}
T {M2[1:10]: ten cells of 6 x 10 um (600 um), each drawn right above its own M1 cell
so that every d1 strap is short. Best Eq. 16 intercept inside vb2's headroom (make sweep-w2)} -240 -440 0 0 0.2 0.2 {}
T {M1[1:10]: ten cells of 7 x 10 um at L = 0.13 um (700 um). Eq. 8 with the gate resistance
is flat from 560 to 980 um, and ten cells put about 4 ohm of gate resistance
in series with the source (make sweep-cells)} -240 260 0 0 0.2 0.2 {}
T {Junctions as drawn and pre_layout=0, as the extraction writes them. The kit's
pre_layout=1 adds about 10 fF a side to every M1 cell as a wiring estimate,
which detuned the input. No wire loads here, since the extraction carries them} -240 360 0 0 0.2 0.2 {}
T {MB2: two 10 um fingers of M2's cell at vb2, so at 50 uA it runs at under half of
M2's current density. Its VDS is only about 0.3 V against M2's 0.9 V, and one finger
left MB1's drain 29 mV under M1's, which raised M1's current by 4 %. With two, MB1's drain
is within 1 mV of M1's at code 4 and within 12 mV at codes 0 and 7} 240 -300 0 0 0.2 0.2 {}
T {MB1: one 10 um finger of M1's cell, diode-connected under MB2,
so M1 carries 70 times the DAC's current. Drawn at the end of
the M1 row at the same pitch, with a dummy cell on each side} 240 50 0 0 0.2 0.2 {}
T {RDEG: 75 ohm rppd, 10 um wide. 70 times the series loss of Ls,
so MB1 sees M1's source drop} 240 220 0 0 0.2 0.2 {}
T {RB1: 8 kohm rppd. At least 8 kohm for noise,
and RB1 (10 pF + Cgs1) is about 88 ns, under 90 ns} -640 170 0 0 0.2 0.2 {}
T {MSTART: start switch across RB1, 40 um in eight fingers. It is on for a short
time after en rises, so that g1 and the board block charge from vb1 and not
through RB1's 88 ns. At ss_cold its gate has only about 0.5 V of drive, and at
10 um g1 still lagged vb1 by 20 mV when the pulse ended. In use its gate sits
about 0.5 V below both ends, so it adds about 40 fF to g1 and no noise} -640 470 0 0 0.2 0.2 {}
T {RB2: 2 kohm rppd, with CB2 it filters vb2 (8 ns)} -640 -270 0 0 0.2 0.2 {}
T {CB2: 4 pF cmim, 52 x 52 um. AC ground on M2's gate,
about seven times Cgs2} 840 -230 0 0 0.2 0.2 {}
T {CDD: 5 pF cmim, 58 x 58 um, local vdd decoupling} 840 70 0 0 0.2 0.2 {}
C {iopin.sym} -600 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -590 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=g1}
C {iopin.sym} -600 -530 0 0 {name=p4 lab=s1}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=d2}
C {ipin.sym} -600 -470 0 0 {name=p6 lab=vb1}
C {ipin.sym} -600 -440 0 0 {name=p7 lab=vb2}
C {ipin.sym} -600 -410 0 0 {name=p8 lab=start}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -200 0 0 {name=M2[1:10]
l=0.13u
w=60u
ng=6
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
ad=14.4p
pd=82.88u
as=11.4p
ps=62.28u
pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout"
}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=d2}
C {lab_pin.sym} -180 -170 0 1 {name=l2 lab=d1_[1..10]}
C {lab_pin.sym} -220 -200 0 0 {name=l3 lab=g2}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 100 0 0 {name=M1[1:10]
l=0.13u
w=70u
ng=7
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
ad=14.8p
pd=82.96u
as=14.8p
ps=82.96u
pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout"
}
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=d1_[1..10]}
C {lab_pin.sym} -180 130 0 1 {name=l6 lab=s1}
C {lab_pin.sym} -220 100 0 0 {name=l7 lab=g1}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 -200 0 0 {name=MB2
l=0.13u
w=20u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
ad=6.8p
pd=41.36u
as=3.8p
ps=20.76u
pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout"
}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=vb1}
C {lab_pin.sym} 220 -170 0 1 {name=l10 lab=mirror_mid}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=vb2}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 100 0 0 {name=MB1
l=0.13u
w=10u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
ad=3.4p
pd=20.68u
as=3.4p
ps=20.68u
pre_layout=0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout"
}
C {lab_pin.sym} 220 70 0 1 {name=l13 lab=mirror_mid}
C {lab_pin.sym} 220 130 0 1 {name=l14 lab=mirror_source}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=vb1}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=RDEG
w=10e-6
l=2.625e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 210 0 0 {name=l17 lab=mirror_source}
C {lab_pin.sym} 200 270 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} -460 100 0 0 {name=RB1
w=0.5e-6
l=15.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -460 70 0 0 {name=l19 lab=vb1}
C {lab_pin.sym} -460 130 0 0 {name=l20 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 400 0 0 {name=MSTART
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -440 370 0 1 {name=l21 lab=vb1}
C {lab_pin.sym} -440 430 0 1 {name=l22 lab=g1}
C {lab_pin.sym} -480 400 0 0 {name=l23 lab=start}
C {lab_pin.sym} -440 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} -460 -200 0 0 {name=RB2
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -460 -230 0 0 {name=l25 lab=vb2}
C {lab_pin.sym} -460 -170 0 0 {name=l26 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CB2
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 800 -170 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CDD
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l30 lab=vss}
