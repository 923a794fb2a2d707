* two RF cells as Magic writes them finger by finger: ng=3 of 2 um and ng=4 of 1 um
.subckt fold_two_cells out mid s ga gb vss
* cell a, three fingers between da and s, each net on one end
X0 da ga s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X1 s ga da vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 da ga s vss sg13_lv_nmos ad=0.68p pd=4.68u
+ as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 vb ga vss rppd l=3.6u w=0.5u
* cell b, four fingers between out and mid, mid on both ends
X4 out gb mid vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 rfmode=1
X5 mid gb out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 rfmode=1
X6 out gb mid vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 rfmode=1
X7 out gb mid vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0 rfmode=1
Cw0 da out 1.5e-15
Cw1 ga vss 2.25e-15
.ends
