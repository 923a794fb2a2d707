* naikor ac: voltage gain at 1.9 GHz from half the source EMF to the mixer input
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include benches/lib/naikor_normal.spice

* 50 ohm source and the board's 10 pF DC block
vemf emf 0 dc 0 ac 1
rsrc emf src 50
cblock src rf_in 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rf_out) v(emf)
ac lin 21 1.8e9 2e9
let gain = db(v(rf_out)/(0.5*v(emf)))
meas ac gain_db find gain at=1.9e9
meas ac gain_low_db find gain at=1.85e9
meas ac gain_high_db find gain at=1.95e9
.endc
.end
