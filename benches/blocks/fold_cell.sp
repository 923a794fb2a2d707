* one M1 cell's gate at 1.9 GHz, as signoff's fingers, folded into one device, and the schematic's
* Each gate is fed 1 V AC from its own source over a DC bias that the diode of one folded cell sets
* at 350 uA, M1's current a cell at code 4. Drains sit at 0.4 V and sources at vss, both AC
* grounds, so the input impedance holds the gate resistance, Cgs, Cgd and the bulk network alone.

* gate bias
iref vdd_rail bias dc 350u
vrail vdd_rail 0 dc 1.2
xref bias bias 0 0 sg13_lv_nmos w=70u l=0.13u ng=7 ad=14.8p pd=82.96u as=14.8p ps=82.96u pre_layout=0 rfmode=1
vgref gate_dc bias dc 0
cgref gate_dc 0 1n

* signoff's seven 10 um fingers of one cell, with Magic's split junctions
vd_fingers d_fingers 0 dc 0.4
vfingers g_fingers gate_dc dc 0 ac 1
xf1 d_fingers g_fingers 0 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=3.4p ps=20.68u pre_layout=0 rfmode=1
xf2 0 g_fingers d_fingers 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0 rfmode=1
xf3 d_fingers g_fingers 0 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0 rfmode=1
xf4 0 g_fingers d_fingers 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0 rfmode=1
xf5 d_fingers g_fingers 0 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0 rfmode=1
xf6 0 g_fingers d_fingers 0 sg13_lv_nmos w=10u l=0.13u ad=1.9p pd=10.38u as=1.9p ps=10.38u pre_layout=0 rfmode=1
xf7 d_fingers g_fingers 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p pd=20.68u as=1.9p ps=10.38u pre_layout=0 rfmode=1

* the same cell folded, as scripts/fold_rf.py writes it
vd_folded d_folded 0 dc 0.4
vfolded g_folded gate_dc dc 0 ac 1
xfolded d_folded g_folded 0 0 sg13_lv_nmos w=70u l=0.13u ng=7 ad=14.8p pd=82.96u as=14.8p ps=82.96u pre_layout=0 rfmode=1

* the schematic's instance
vd_schematic d_schematic 0 dc 0.4
vschematic g_schematic gate_dc dc 0 ac 1
xschematic d_schematic g_schematic 0 0 sg13_lv_nmos w=70u l=0.13u ng=7 m=1 rfmode=1

* six fingers as three ng=2 and as two ng=3 devices, either side of the kit's ng<3 step in dlq
vd_twos d_twos 0 dc 0.4
vd_threes d_threes 0 dc 0.4
vtwos g_twos gate_dc dc 0 ac 1
xtwo1 d_twos g_twos 0 0 sg13_lv_nmos w=20u l=0.13u ng=2 pre_layout=0 rfmode=1
xtwo2 d_twos g_twos 0 0 sg13_lv_nmos w=20u l=0.13u ng=2 pre_layout=0 rfmode=1
xtwo3 d_twos g_twos 0 0 sg13_lv_nmos w=20u l=0.13u ng=2 pre_layout=0 rfmode=1
vthrees g_threes gate_dc dc 0 ac 1
xthree1 d_threes g_threes 0 0 sg13_lv_nmos w=30u l=0.13u ng=3 pre_layout=0 rfmode=1
xthree2 d_threes g_threes 0 0 sg13_lv_nmos w=30u l=0.13u ng=3 pre_layout=0 rfmode=1

.control
set num_threads=1
op
print v(bias)
foreach case fingers folded schematic twos threes
  let id_$case = -i(vd_$case)
  print id_$case
end
ac lin 1 1.9e9 1.9e9
let omega = 2 * pi * 1.9e9
foreach case vfingers vfolded vschematic vtwos vthrees
  let zin = -1 / i($case)
  let rin = real(zin)
  let cin = -1 / (omega * imag(zin))
  echo "$case"
  print rin cin
end
.endc
.end
