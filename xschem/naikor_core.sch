v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_core: inductively degenerated cascode} -600 -720 0 0 0.4 0.4 {}
T {Typed out by scripts/gen_schematics.py (make schematics): edit the script, not this file} -600 -660 0 0 0.2 0.2 {}
T {M1: 10 cells of 7 x 10 um at L = 0.13 um (700 um). Eq. 8 with the gate
resistance is flat from 560 to 980 um, and ten cells put about 4 ohm of gate
resistance in series with the source (make sweep-cells)} -200 330 0 0 0.2 0.2 {}
T {M2: 10 cells of 6 x 10 um (600 um), one over each M1 cell so that
every d1 strap is short. Best Eq. 16 intercept inside vb2's headroom (make sweep-w2)} -200 -420 0 0 0.2 0.2 {}
T {RB1: 8 kohm rppd. At least 8 kohm for noise,
and RB1 (10 pF + Cgs1) = about 88 ns stays under 90 ns} -640 170 0 0 0.2 0.2 {}
T {MSTART: start switch across RB1, 40 um in eight fingers. It is on for a short time after
en rises, so that g1 and the board block charge from vb1 and not through RB1's 88 ns.
At ss_cold its gate has only about 0.5 V of drive, and at 10 um g1 still lagged vb1 by
20 mV when the pulse ended. Off in use its gate is at vss about 0.5 V below both ends,
so it adds only about 40 fF of junction and overlap to g1 and no noise} -640 470 0 0 0.2 0.2 {}
T {RB2: 2 kohm rppd, with CB2 it filters vb2 (8 ns)} -640 -270 0 0 0.2 0.2 {}
T {CB2: 4 pF cmim, 52 x 52 um. AC ground on M2's gate,
about seven times Cgs2} 1540 -230 0 0 0.2 0.2 {}
T {CDD: 5 pF cmim, 58 x 58 um, local vdd decoupling} 1540 70 0 0 0.2 0.2 {}
T {Devices as drawn: junctions of layout/naikor_core.tcl and pre_layout=0. No wire loads,
since sign-off's LVS refuses cparasitic in a drawn cell, and its extracted runs
simulate the wiring} -200 560 0 0 0.2 0.2 {}
C {iopin.sym} -600 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -590 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=g1}
C {iopin.sym} -600 -530 0 0 {name=p4 lab=s1}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=d2}
C {ipin.sym} -600 -470 0 0 {name=p6 lab=vb1}
C {ipin.sym} -600 -440 0 0 {name=p7 lab=vb2}
C {ipin.sym} -600 -410 0 0 {name=p8 lab=start}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -200 0 0 {name=M2_1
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
C {lab_pin.sym} -180 -170 0 1 {name=l2 lab=d1_1}
C {lab_pin.sym} -220 -200 0 0 {name=l3 lab=g2}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 100 0 0 {name=M1_1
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
C {lab_pin.sym} -180 70 0 1 {name=l5 lab=d1_1}
C {lab_pin.sym} -180 130 0 1 {name=l6 lab=s1}
C {lab_pin.sym} -220 100 0 0 {name=l7 lab=g1}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -40 -200 0 0 {name=M2_2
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
C {lab_pin.sym} -20 -230 0 1 {name=l9 lab=d2}
C {lab_pin.sym} -20 -170 0 1 {name=l10 lab=d1_2}
C {lab_pin.sym} -60 -200 0 0 {name=l11 lab=g2}
C {lab_pin.sym} -20 -200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -40 100 0 0 {name=M1_2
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
C {lab_pin.sym} -20 70 0 1 {name=l13 lab=d1_2}
C {lab_pin.sym} -20 130 0 1 {name=l14 lab=s1}
C {lab_pin.sym} -60 100 0 0 {name=l15 lab=g1}
C {lab_pin.sym} -20 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 120 -200 0 0 {name=M2_3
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
C {lab_pin.sym} 140 -230 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 140 -170 0 1 {name=l18 lab=d1_3}
C {lab_pin.sym} 100 -200 0 0 {name=l19 lab=g2}
C {lab_pin.sym} 140 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 120 100 0 0 {name=M1_3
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
C {lab_pin.sym} 140 70 0 1 {name=l21 lab=d1_3}
C {lab_pin.sym} 140 130 0 1 {name=l22 lab=s1}
C {lab_pin.sym} 100 100 0 0 {name=l23 lab=g1}
C {lab_pin.sym} 140 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 280 -200 0 0 {name=M2_4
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
C {lab_pin.sym} 300 -230 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 300 -170 0 1 {name=l26 lab=d1_4}
C {lab_pin.sym} 260 -200 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 300 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 280 100 0 0 {name=M1_4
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
C {lab_pin.sym} 300 70 0 1 {name=l29 lab=d1_4}
C {lab_pin.sym} 300 130 0 1 {name=l30 lab=s1}
C {lab_pin.sym} 260 100 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 300 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 440 -200 0 0 {name=M2_5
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
C {lab_pin.sym} 460 -230 0 1 {name=l33 lab=d2}
C {lab_pin.sym} 460 -170 0 1 {name=l34 lab=d1_5}
C {lab_pin.sym} 420 -200 0 0 {name=l35 lab=g2}
C {lab_pin.sym} 460 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 440 100 0 0 {name=M1_5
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
C {lab_pin.sym} 460 70 0 1 {name=l37 lab=d1_5}
C {lab_pin.sym} 460 130 0 1 {name=l38 lab=s1}
C {lab_pin.sym} 420 100 0 0 {name=l39 lab=g1}
C {lab_pin.sym} 460 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -200 0 0 {name=M2_6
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
C {lab_pin.sym} 620 -230 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 620 -170 0 1 {name=l42 lab=d1_6}
C {lab_pin.sym} 580 -200 0 0 {name=l43 lab=g2}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 100 0 0 {name=M1_6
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
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=d1_6}
C {lab_pin.sym} 620 130 0 1 {name=l46 lab=s1}
C {lab_pin.sym} 580 100 0 0 {name=l47 lab=g1}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 -200 0 0 {name=M2_7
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
C {lab_pin.sym} 780 -230 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 780 -170 0 1 {name=l50 lab=d1_7}
C {lab_pin.sym} 740 -200 0 0 {name=l51 lab=g2}
C {lab_pin.sym} 780 -200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 100 0 0 {name=M1_7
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
C {lab_pin.sym} 780 70 0 1 {name=l53 lab=d1_7}
C {lab_pin.sym} 780 130 0 1 {name=l54 lab=s1}
C {lab_pin.sym} 740 100 0 0 {name=l55 lab=g1}
C {lab_pin.sym} 780 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 -200 0 0 {name=M2_8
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
C {lab_pin.sym} 940 -230 0 1 {name=l57 lab=d2}
C {lab_pin.sym} 940 -170 0 1 {name=l58 lab=d1_8}
C {lab_pin.sym} 900 -200 0 0 {name=l59 lab=g2}
C {lab_pin.sym} 940 -200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 100 0 0 {name=M1_8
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
C {lab_pin.sym} 940 70 0 1 {name=l61 lab=d1_8}
C {lab_pin.sym} 940 130 0 1 {name=l62 lab=s1}
C {lab_pin.sym} 900 100 0 0 {name=l63 lab=g1}
C {lab_pin.sym} 940 100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1080 -200 0 0 {name=M2_9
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
C {lab_pin.sym} 1100 -230 0 1 {name=l65 lab=d2}
C {lab_pin.sym} 1100 -170 0 1 {name=l66 lab=d1_9}
C {lab_pin.sym} 1060 -200 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 1100 -200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1080 100 0 0 {name=M1_9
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
C {lab_pin.sym} 1100 70 0 1 {name=l69 lab=d1_9}
C {lab_pin.sym} 1100 130 0 1 {name=l70 lab=s1}
C {lab_pin.sym} 1060 100 0 0 {name=l71 lab=g1}
C {lab_pin.sym} 1100 100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1240 -200 0 0 {name=M2_10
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
C {lab_pin.sym} 1260 -230 0 1 {name=l73 lab=d2}
C {lab_pin.sym} 1260 -170 0 1 {name=l74 lab=d1_10}
C {lab_pin.sym} 1220 -200 0 0 {name=l75 lab=g2}
C {lab_pin.sym} 1260 -200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1240 100 0 0 {name=M1_10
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
C {lab_pin.sym} 1260 70 0 1 {name=l77 lab=d1_10}
C {lab_pin.sym} 1260 130 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 1220 100 0 0 {name=l79 lab=g1}
C {lab_pin.sym} 1260 100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} -460 100 0 0 {name=RB1
w=0.5e-6
l=15.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -460 70 0 0 {name=l81 lab=vb1}
C {lab_pin.sym} -460 130 0 0 {name=l82 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 400 0 0 {name=MSTART
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -440 370 0 1 {name=l83 lab=vb1}
C {lab_pin.sym} -440 430 0 1 {name=l84 lab=g1}
C {lab_pin.sym} -480 400 0 0 {name=l85 lab=start}
C {lab_pin.sym} -440 400 0 1 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} -460 -200 0 0 {name=RB2
w=0.5e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -460 -230 0 0 {name=l87 lab=vb2}
C {lab_pin.sym} -460 -170 0 0 {name=l88 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CB2
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -230 0 0 {name=l89 lab=g2}
C {lab_pin.sym} 1500 -170 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CDD
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 70 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1500 130 0 0 {name=l92 lab=vss}
