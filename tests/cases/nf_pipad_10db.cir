* Naikor NF test: 10 dB 50 ohm pi pad between a noiseless 50 ohm source and load
* A matched pad at T0 = 290 K has F = its loss: expect nf_db = 10.000
.temp 16.85
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in 0 96.247530
r2 in out 71.151247
r3 out 0 96.247530
rl out 0 50 noisy=0
.control
noise v(out) vs lin 21 1e9 3e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
