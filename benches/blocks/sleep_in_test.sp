naikor sleep in test mode: en dropped and raised while test_en is high, -25 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.options method=gear reltol=1e-4


* test mode from the operating point with the tone on; en low from 0.6 to 1.6 us
vdd vdd 0 {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
vemf emf 0 dc 0 sin(0 35.6m 1.9e9 0)
rsrc emf src 50
cblock src rf_in 10p

xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en 0 vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctlpower ctlpower 0 pwl(0 0 0.6u 0 0.6001u {vdd} 1.6u {vdd} 1.6001u 0)

.control
set num_threads=1
save v(test_pin) v(en)
tran 20p 2.6u 0 20p
meas tran held avg v(test_pin) from=0.5u to=0.6u
meas tran asleep_low min v(test_pin) from=0.6u to=1.6u
meas tran asleep_high max v(test_pin) from=0.6u to=1.6u
meas tran asleep_end avg v(test_pin) from=1.5u to=1.6u
meas tran back avg v(test_pin) from=2.5u to=2.6u
meas tran wake_low min v(test_pin) from=1.6u to=2.6u
meas tran wake_high max v(test_pin) from=1.6u to=2.6u
let kick_down_mv = (held - asleep_low)*1e3
let kick_up_mv = (asleep_high - held)*1e3
let drift_asleep_mv = (asleep_end - held)*1e3
let back_less_held_mv = (back - held)*1e3
let test_pin_held_mv = held*1e3
echo "test_pin_held_mv = $&test_pin_held_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "drift_asleep_mv = $&drift_asleep_mv"
echo "back_less_held_mv = $&back_less_held_mv"
echo "wake_low = $&wake_low"
echo "wake_high = $&wake_high"
.endc
.end
