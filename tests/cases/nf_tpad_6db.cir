* Naikor NF test: 6 dB 50 ohm T pad between a noiseless 50 ohm source and load
* A matched pad at T0 = 290 K has F = its loss: expect nf_db = 6.000
.temp 16.85
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 16.613942
r2 mid out 16.613942
r3 mid 0 66.931041
rl out 0 50 noisy=0
.control
noise v(out) vs lin 21 1e9 3e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
