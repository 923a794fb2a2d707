naikor long sleep in test mode: en low for 10 us while test_en is high, -25 dBm tone while awake
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.options method=gear reltol=1e-4

* The tone is gated off while the IP sleeps, so that the 10 us of sleep take long steps; the
* detector is off then and rf_out is quiet, so the tone would change nothing there.
.param t_down=0.6u t_sleep=10u
.param t_up={t_down + t_sleep}
.param t_stop={t_up + 1.5u}
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_stop={t_stop}

vdd vdd 0 {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
vgate gate 0 pwl(0 1 {t_down} 1 {t_down + 1n} 0 {t_up - 1n} 0 {t_up} 1)
bemf emf 0 v = 35.6m * v(gate) * sin(2 * pi * 1.9e9 * time)
rsrc emf src 50
cblock src rf_in 10p

xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en 0 vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctlpower ctlpower 0 pwl(0 0 {t_down} 0 {t_down + 100p} {vdd} {t_up} {vdd} {t_up + 100p} 0)

.control
set num_threads=1
save v(test_pin) v(en)
tran 20p $&t_stop
let held_from = t_down - 100n
let back_from = t_stop - 100n
let asleep_from = t_up - 100n
meas tran held avg v(test_pin) from=$&held_from to=$&t_down
meas tran asleep_end avg v(test_pin) from=$&asleep_from to=$&t_up
meas tran back avg v(test_pin) from=$&back_from to=$&t_stop
let drift_asleep_mv = (asleep_end - held)*1e3
let back_less_held_mv = (back - held)*1e3
let test_pin_held_mv = held*1e3
echo "test_pin_held_mv = $&test_pin_held_mv"
echo "drift_asleep_mv = $&drift_asleep_mv"
echo "back_less_held_mv = $&back_less_held_mv"
* test_pin within 1 mV of its held level for good after en rises
let band_low = held - 1m
let band_high = held + 1m
let last_low = -1
let last_high = -1
meas tran last_low when v(test_pin)=$&band_low cross=last from=$&t_up
meas tran last_high when v(test_pin)=$&band_high cross=last from=$&t_up
let recovery_ns = (max(last_low, last_high) - t_up)*1e9
echo "recovery_1mv_ns = $&recovery_ns"
wrdata long_sleep.txt v(test_pin) v(en)
.endc
.end
