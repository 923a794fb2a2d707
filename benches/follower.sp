* naikor follower: loss from d2 to rf_out into the mixer load at 1.9 GHz
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 {vdd}

* core output stand-in: M1's DC current through Ld, and the tone behind 100 ohm
xld vdd d2 naikor_inductor l=8n
icore d2 0 3.5m
vemf emf 0 dc 0 ac 1
rsource emf emf_r 100
csource emf_r d2 100p

* vbf from naikor_bias_dac's MFOL and MFOLON, 20 uA from iref
ivbf vdd vbf dc 20u
xmfol vbf vbf follower_source 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmfolon follower_source vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* en_n low and en high, as in use
xfollow vdd 0 d2 vbf rf_out 0 vdd naikor_follower
xload rf_out 0 mixer_load

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(d2) v(rf_out)
op
let rf_out_dc = v(rf_out)
echo "rf_out_dc_v = $&rf_out_dc"
ac lin 3 1.8e9 2e9
let loss = -db(v(rf_out) / v(d2))
meas ac loss_db find loss at=1.9e9
.endc
.end
