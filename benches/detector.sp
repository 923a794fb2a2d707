* naikor detector: test pin step from code 0 to code 7 with a -25 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
* tester's precharge relay: another test on the shared pin left it at vdd, and it
* follows the supply up until test entry (make detector-start runs it from 0 V)
.param from_vdd=1
srelayhigh test_pin vdd relayhigh 0 relay
srelaylow test_pin 0 relaylow 0 relay
vrelayhigh relayhigh 0 pwl(0 {from_vdd} 0.6u {from_vdd} 0.6001u 0)
vrelaylow relaylow 0 pwl(0 {1 - from_vdd} 0.6u {1 - from_vdd} 0.6001u 0)
* closed, 100 ohm with the tester's 50 pF is a 5 ns constant; open, 1 Tohm passes at most 1.3 pA
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

* -25 dBm available from 50 ohm is 35.6 mV of EMF, from test entry on
vemf emf 0 dc 0 sin(0 35.6m 1.9e9 0.6u)
rsrc emf src 50
cblock src rf_in 10p

* code 4 in normal mode; test entry at 0.6 us with code 0 and a 200 ns clear; code 7 at 1.3 us
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctl0 ctl0 0 pwl(0 0 100n {vdd} 1.3u {vdd} 1.3001u 0)
vctl1 ctl1 0 pwl(0 0 100n {vdd} 1.3u {vdd} 1.3001u 0)
vctl2 ctl2 0 pwl(0 0 0.6u 0 0.6001u {vdd} 1.3u {vdd} 1.3001u 0)
vctlen ctlen 0 pwl(0 0 100n {vdd} 0.6u {vdd} 0.6001u 0)
vctlclr ctlclr 0 pwl(0 0 100n {vdd} 0.6u {vdd} 0.6001u 0 0.8u 0 0.8001u {vdd})
* en high: the IP is awake
vctlpower ctlpower 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(test_pin) v(rf_out)
tran 20p 1.85u 0 20p

* windows open 0.4 us after the clear and 0.45 us after the code step: five detector
* constants with the tester's 50 pF (76 ns at 125 C), and five of RB1 with the board block
meas tran entry find v(test_pin) at=0.59u
meas tran level0 avg v(test_pin) from=1.2u to=1.3u
meas tran level7 avg v(test_pin) from=1.75u to=1.85u
meas tran rest avg v(rf_out) from=1.75u to=1.85u
meas tran trough min v(rf_out) from=1.75u to=1.85u
let step_mv = (level7 - level0)*1e3
let pin_at_entry_mv = entry*1e3
let code0_level_mv = level0*1e3
let code7_level_mv = level7*1e3
let rf_out_rest_mv = rest*1e3
let tail_least_vds_mv = trough*1e3
echo "step_mv = $&step_mv"
echo "pin_at_entry_mv = $&pin_at_entry_mv"
echo "code0_level_mv = $&code0_level_mv"
echo "code7_level_mv = $&code7_level_mv"
echo "rf_out_rest_mv = $&rf_out_rest_mv"
echo "tail_least_vds_mv = $&tail_least_vds_mv"
.endc
.end
