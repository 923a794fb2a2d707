* naikor noise: noise figure at 1.9 GHz, 50 ohm source referred to 290 K
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include benches/lib/naikor_normal.spice

* the source resistor is noiseless, so all output noise belongs to the IP and its load
vemf emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
cblock src rf_in 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
* one summary a point keeps each device's sources, for the gate resistance's share
noise v(rf_out) vemf lin 5 1.8e9 2e9 1
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
set filetype=ascii
write noise_parts.raw
.endc
.end
