v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {naikor_follower: gain shunt and output follower} -620 -620 0 0 0.4 0.4 {}
T {RSH: 168 ohm rppd across Ld, the shunt that sets the gain. Trimmed in the
whole amplifier's ac bench to 18.0 dB at tt with the extracted core, Ld (8 nH) tuned to d2} -560 -140 0 0 0.2 0.2 {}
T {CC: 5 pF cmim, 58 x 58 um. MF's gate loads it with about 220 fF (bootstrapped
from 450 fF), so CC loses 4.5 %. CC RG = 40 ns} -180 -290 0 0 0.2 0.2 {}
T {RG: 7.9 kohm rppd. Holds the gate at vdd in use, which buys the output
its rest level at ss_cold} 140 -360 0 0 0.2 0.2 {}
T {MGATEFEED: 1 x 0.13 um PMOS between vdd and RG, on while en is high. Asleep it
opens RG's feed, so the pull-down below draws no vdd/RG. In use it carries only MF's
gate leakage, and its few kohm in series with RG shunt the gate less, never more} 140 -520 0 0 0.2 0.2 {}
T {MGATEOFF under MGATECASCODE: 0.5 x 0.13 um NMOS each, gate_ac to vss while en is low.
MF is then off and rf_out rests near vss, since a gate left at vdd put the tail's whole leakage
on the supply at 125 C. Off they add about 1 fF beside MF's 220 fF. The cascode's gate is on
vdd, so in use gate_stack rests a threshold under vdd, the cascode sees only the d2 swing from
drain to gate and MGATEOFF stays under 1 V. A single switch took vdd plus that swing across its
oxide in test mode at ff_cold} 300 -420 0 0 0.2 0.2 {}
T {RS: 50 ohm rppd in series with the gate, damps Ld and the gate wiring} 140 -60 0 0 0.2 0.2 {}
T {MF: 5 RF cells of 8 x 10 um at L = 0.13 um (400 um). gm/ID = 15.2 at tt and 16.9 at ss_cold
at 2 mA. The width lifts rf_out to 0.46 V at ss_cold, so the tail keeps its VDSAT plus 0.15 V
at the trough of a 0.15 V peak. Five cells keep the model's gate resistance near 9 ohm} 360 -210 0 0 0.2 0.2 {}
T {MT: 100 x 2 um at L = 0.5 um, 100 times the 20 uA vbf diode for 2.0 mA} 360 130 0 0 0.2 0.2 {}
T {MTAILON: 100 x 0.13 um NMOS under MT, on while en is high. Asleep it is a third off
device in MF's stack, so the tail's source rises and its leakage falls from 2.3 uA to 0.34 uA
at ff, 1.32 V, 125 C. In use it drops about 14 mV at 2 mA. MFOL's source sits on a 1 um copy
in the DAC, so the mirror keeps its ratio and only the tail's headroom pays} 360 280 0 0 0.2 0.2 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -500 0 0 {name=p3 lab=d2}
C {ipin.sym} -600 -470 0 0 {name=p4 lab=vbf}
C {opin.sym} -600 -440 0 0 {name=p5 lab=rf_out}
C {ipin.sym} -600 -410 0 0 {name=p6 lab=en_n}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=en}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RSH
w=10e-6
l=6.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=d2}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=CC
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 -230 0 0 {name=l3 lab=d2}
C {lab_pin.sym} -100 -170 0 0 {name=l4 lab=gate_ac}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RG
w=0.5e-6
l=15.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -330 0 0 {name=l5 lab=rg_top}
C {lab_pin.sym} 100 -270 0 0 {name=l6 lab=gate_ac}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RS
w=4e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -130 0 0 {name=l7 lab=gate_ac}
C {lab_pin.sym} 100 -70 0 0 {name=l8 lab=gate}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 -100 0 0 {name=MF[1:5]
l=0.13u
w=80u
ng=8
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l201 lab=gate}
C {lab_pin.sym} 320 -70 0 1 {name=l202 lab=rf_out}
C {lab_pin.sym} 320 -100 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MT
l=0.5u
w=200u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=rf_out}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=vbf}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=tail_source}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MGATEFEED
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -450 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 80 -420 0 0 {name=l22 lab=en_n}
C {lab_pin.sym} 120 -390 0 1 {name=l23 lab=rg_top}
C {lab_pin.sym} 120 -420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -240 0 0 {name=MGATEOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -270 0 1 {name=l25 lab=gate_stack}
C {lab_pin.sym} 230 -240 0 0 {name=l26 lab=en_n}
C {lab_pin.sym} 270 -210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 270 -240 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -340 0 0 {name=MGATECASCODE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 270 -370 0 1 {name=l33 lab=gate_ac}
C {lab_pin.sym} 230 -340 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 270 -310 0 1 {name=l35 lab=gate_stack}
C {lab_pin.sym} 270 -340 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MTAILON
l=0.13u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=tail_source}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vss}
