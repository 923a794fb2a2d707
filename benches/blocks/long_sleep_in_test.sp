naikor long sleep in test mode: en rises after a sleep long enough for test_pin to drain, -25 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.options method=gear reltol=1e-4

* The run starts from the operating point with en low and test_en high, which is where a sleep
* much longer than the tester's 0.5 ms ends: test_pin has drained to vss. A second run from the
* operating point with en high gives the settled level. A transient through en's fall stalls at
* 25 C (failure note "Power-down bench stalled after en falls"), so no run drops en.
.param t_wake=0.1u t_stop=1.6u t_awake=0.6u
.csparam t_wake={t_wake}
.csparam t_stop={t_stop}
.csparam t_awake={t_awake}
.csparam supply={vdd}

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
vctlpower ctlpower 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 100p} 0)

.control
set num_threads=1
save v(test_pin) v(en)
tran 20p $&t_stop 0 20p
set wake_plot = $curplot

* awake in test mode, the settled level
alter @vctlpower[pwl] = [ 0 0 1 0 ]
tran 20p $&t_awake 0 20p
let settle_from = t_awake - 100n
let settled = -1
meas tran settled avg v(test_pin) from=$&settle_from to=$&t_awake
set settled_level = "$&settled"

setplot $wake_plot
let band_low = $settled_level - 1m
let band_high = $settled_level + 1m
let pin_start = -1
let last_low = -1
let last_high = -1
meas tran pin_start avg v(test_pin) from=0 to=$&t_wake
meas tran last_low when v(test_pin)=$&band_low cross=last
meas tran last_high when v(test_pin)=$&band_high cross=last
let settled_mv = $settled_level*1e3
let pin_asleep_mv = pin_start*1e3
let recovery_1mv_ns = (max(last_low, last_high) - t_wake)*1e9
echo "test_pin_settled_mv = $&settled_mv"
echo "test_pin_asleep_mv = $&pin_asleep_mv"
echo "recovery_1mv_ns = $&recovery_1mv_ns"
wrdata long_sleep.txt v(test_pin) v(en)
.endc
.end
