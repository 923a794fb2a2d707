* naikor strong input: device peaks under one level of a 1.9 GHz tone, then the gain of a -30 dBm tone after it
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include benches/lib/naikor_normal.spice

* The level in dBm comes from the command line (-p level=-10), and the EMF for P dBm available
* from 50 ohm is 2 sqrt(2 * 50 * 1 mW * 10^(P/10)). The strong tone is held for 64 periods,
* then -30 dBm follows for 200 ns and a 20-period gain window; scripts/strong_input.py keeps the
* same timing, and the steps fall on zero crossings of the sine. Below -30 dBm the whole run
* stays at the level, so that the weak tone does not set the peaks.
.param hold_periods=64 recovery=200n gain_periods=20
.param hold={hold_periods/1.9e9} stop={hold + recovery + gain_periods/1.9e9}
.param strong={2*sqrt(0.1*10**(level/10))} weak={2*sqrt(0.1*10**(min(level, -30)/10))}
.csparam stop={stop}
vamp amp 0 pwl(0 {strong} {hold} {strong} {hold + 1p} {weak} {stop} {weak})
bemf emf 0 v = v(amp)*sin(2*3.14159265358979*1.9e9*time)
rsrc emf src 50
cblock src rf_in 10p

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* A run that needs more points than this stops short, and strong_input.py reports it unfinished.
stop after 1000000
tran 10p $&stop 0 10p
let points = length(time)
let last = time[points - 1]
echo "points = $&points"
echo "last = $&last"
wrdata strong.txt v(rf_out)
.endc

* the save list and the peak measurements of every sg13_lv device, from strong_input.py include
.include build/strong/peaks.spice
.end
