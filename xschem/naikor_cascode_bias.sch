v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_cascode_bias: replica that sets vb2} -600 -620 0 0 0.4 0.4 {}
T {MREP2: copy of M2 narrowed to 1.3 um, diode-connected through RDIODE.
On irep = 10 uA (2 + code) it runs at 7 to 12 times M2's current density,
and its extra VGS puts M1's drain about 100 mV above VDSAT} -120 -280 0 0 0.2 0.2 {}
T {MREP1: four 10 um M1 fingers with the gate on vb1. Wider than its share of
irep needs, so it sits in triode at 10 to 30 mV at every code} -120 40 0 0 0.2 0.2 {}
T {RDIODE: 1 kohm rppd closing the diode. It carries no DC current and keeps
irep and vb2 apart as nets. CB2's 4 pF on vb2 keeps the loop well damped} 260 -230 0 0 0.2 0.2 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -500 0 0 {name=p3 lab=vb1}
C {ipin.sym} -600 -470 0 0 {name=p4 lab=irep}
C {opin.sym} -600 -440 0 0 {name=p5 lab=vb2}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MREP2
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=irep}
C {lab_pin.sym} -180 -170 0 1 {name=l2 lab=replica_mid}
C {lab_pin.sym} -220 -200 0 0 {name=l3 lab=vb2}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 50 0 0 {name=MREP1
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 20 0 1 {name=l5 lab=replica_mid}
C {lab_pin.sym} -180 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -220 50 0 0 {name=l7 lab=vb1}
C {lab_pin.sym} -180 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RDIODE
w=0.5e-6
l=1.67e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=irep}
C {lab_pin.sym} 200 -170 0 0 {name=l10 lab=vb2}
