* naikor core noise: noise figure at 1.9 GHz of the core alone, 50 ohm source referred to 290 K
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include build/netlist/naikor_follower.spice

vdd vdd 0 {vdd}

* the source resistor is noiseless, so all output noise belongs to the core and its load
vemf emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
cblock src rf_in 10p

* the amplifier's Lg, Ls, Ld and wires (spice/naikor.spice; tests/test_bench_copies.py holds them equal)
xlg rf_in lg_end naikor_inductor l=7.5n
xls ls_end 0 naikor_inductor l=0.9n
xwg lg_end g1 0 naikor_wire r=0.79 c=18.6f
xws s1 ls_end 0 naikor_wire r=0.35 c=13.5f
xld vdd d2 naikor_inductor l=8n
xcore vdd 0 g1 s1 d2 vb1 vb2 0 naikor_core

* the DAC's code 4 current (3.5 mA / 70) into the core's own cascoded diode at vb1
ivb1 vdd vb1 dc 50u
rvb1 vdd vb1 10meg
cvb1 vdd vb1 1p

* vb2 from the replica at code 4: naikor_cascode_bias's MREP2, MREP1 and RDIODE
irep vdd irep dc 60u
rrep vdd irep 10meg
crep vdd irep 1p
xmrep2 irep vb2 replica_mid 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xmrep1 replica_mid vb1 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xrdiode irep vb2 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0

* d2 loaded as in the amplifier: the shunt and follower, and the mixer behind it;
* MFOL and MFOLON are naikor_bias_dac's diode for the follower's tail and its switch copy;
* en_n low and en high, as in use
ivbf vdd vbf dc 20u
rvbf vdd vbf 10meg
cvbf vdd vbf 1p
xmfol vbf vbf follower_source 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmfolon follower_source vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfollow vdd 0 d2 vbf rf_out 0 vdd naikor_follower
xload rf_out 0 mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(d2) vemf lin 5 1.8e9 2e9
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
