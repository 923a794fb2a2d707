* naikor sparam: S-parameters from 0.1 to 10 GHz, port 1 at the board, port 2 beside the mixer
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include benches/lib/naikor_normal.spice

* port 1 behind the board's 10 pF DC block
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 rf_in 10p
* port 2 AC-coupled, since its z0 would load the operating point
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cport2 p2 rf_out 100p

.options method=gear reltol=1e-4
.control
set num_threads=1
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p naikor.s2p
.endc
.end
