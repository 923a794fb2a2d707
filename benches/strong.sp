* naikor strong input: every sg13_lv device's stresses under a stepped 1.9 GHz tone, then the recovery
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester

* register bits; their control levels, the mode and the tone's amplitude steps come from
* schedule.spice in the run folder, which scripts/strong_input.py writes
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit

* tone
bemf emf 0 v = v(amp)*sin(2*3.14159265358979*1.9e9*time)
rsrc emf src 50
cblock src rf_in 10p

* reltol 1e-3 cuts the points of a 0 dBm level fivefold against 1e-4 and moved its largest
* peak by 6 mV and the gain after it by 0.002 dB
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* A count of points rather than a time limit, so that the outcome does not depend on the
* machine's load. A run that stops short is reported as not finished.
stop after 4000000
tran 10p $&stop 0 10p
let points = length(time)
let last = time[points - 1]
echo "points = $&points"
echo "last = $&last"
wrdata strong.txt v(rf_out)
.endc

.include schedule.spice
.end
