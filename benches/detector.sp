* naikor detector: test pin at code 0 and at code 7 with a -25 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 dc {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
* Two runs, one at code 0 and one at code 7, each from the operating point in normal mode at its
* own code, so that M1's gate has settled before entry and the function bench covers the
* start-up. Test entry comes at t_entry with a 200 ns clear, and each window is the last
* 100 ns of its run.
.param t_entry=50n t_clear=200n t_window=100n
* Each window opens five of the detector's own constants after the clear lifts, at the slowest
* corner (ss_hot): 85 ns at code 0 and 100 ns at code 7, from the clear lifted at a settled code.
.param t_open0=430n t_open7=500n
.param t_stop0={t_entry + t_clear + t_open0 + t_window}
.param t_stop7={t_entry + t_clear + t_open7 + t_window}
.csparam t_entry={t_entry}
.csparam t_stop0={t_stop0}
.csparam t_stop7={t_stop7}
.csparam t_window={t_window}

* tester's precharge relay: another test on the shared pin left it at vdd, and it
* holds the pin there until test entry (make detector-start runs it from 0 V)
.param from_vdd=1
srelayhigh test_pin vdd relayhigh 0 relay
srelaylow test_pin 0 relaylow 0 relay
vrelayhigh relayhigh 0 pwl(0 {from_vdd} {t_entry} {from_vdd} {t_entry + 0.1n} 0)
vrelaylow relaylow 0 pwl(0 {1 - from_vdd} {t_entry} {1 - from_vdd} {t_entry + 0.1n} 0)
* closed, 100 ohm with the tester's 50 pF is a 5 ns constant; open, 1 Tohm passes at most 1.3 pA
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

* -25 dBm available from 50 ohm is 35.6 mV of EMF, from test entry on
vemf emf 0 dc 0 sin(0 35.6m 1.9e9 {t_entry})
rsrc emf src 50
cblock src rf_in 10p

* register inputs, inverted by the bits; the code is set between the runs
xbit0 code0 ctlcode vdd 0 register_bit
xbit1 code1 ctlcode vdd 0 register_bit
xbit2 code2 ctlcode vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctlcode ctlcode 0 dc {vdd}
vctlen ctlen 0 pwl(0 {vdd} {t_entry} {vdd} {t_entry + 0.1n} 0)
vctlclr ctlclr 0 pwl(0 {vdd} {t_entry} {vdd} {t_entry + 0.1n} 0 {t_entry + t_clear} 0 {t_entry + t_clear + 0.1n} {vdd})
* en high: the IP is awake
vctlpower ctlpower 0 0

* KLU at reltol 1e-4, whose figures agree with the default solver's within 0.01 mV at the four
* corners; the step must agree within 0.5 mV and the levels within 1 mV. KLU at reltol 1e-3
* moved the step by up to 0.55 mV and the code 7 level by up to 0.76 mV, so it is not used.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(test_pin) v(rf_out) v(xdut.g1) v(xdut.xfollow.tail_source)
let t_before = t_entry - 10n
let t0_begin = t_stop0 - t_window
let t7_begin = t_stop7 - t_window

* code 0
tran 20p $&t_stop0 0 20p
let g1_start = -1e9
let g1_entry = -1e9
let entry = -1e9
let level = -1e9
meas tran g1_start find v(xdut.g1) at=0
meas tran g1_entry find v(xdut.g1) at=$&t_before
meas tran entry find v(test_pin) at=$&t_before
meas tran level avg v(test_pin) from=$&t0_begin to=$&t_stop0
let moved = 1
if g1_start gt -1e8 and g1_entry gt -1e8
  let moved = abs(g1_entry - g1_start)
end
set g1_moved0 = "$&moved"
set pin_entry = "$&entry"
set level0_v = "$&level"

* code 7
alter vctlcode dc = 0
tran 20p $&t_stop7 0 20p
let g1_start = -1e9
let g1_entry = -1e9
let level = -1e9
let rest = -1e9
let trough = -1e9
meas tran g1_start find v(xdut.g1) at=0
meas tran g1_entry find v(xdut.g1) at=$&t_before
meas tran level avg v(test_pin) from=$&t7_begin to=$&t_stop7
meas tran rest avg v(rf_out) from=$&t7_begin to=$&t_stop7
* the tail's own VDS, above its switch MTAILON
let tail_vds = v(rf_out) - v(xdut.xfollow.tail_source)
meas tran trough min tail_vds from=$&t7_begin to=$&t_stop7
let moved = 1
if g1_start gt -1e8 and g1_entry gt -1e8
  let moved = abs(g1_entry - g1_start)
end
let moved0 = $g1_moved0
let entry = $pin_entry
let level0 = $level0_v
let level7 = level

* A failed operating point would turn into a transient start. M1's gate must then move
* before entry, which voids the step.
let start_ok = 0
if moved0 lt 1m and moved lt 1m
  let start_ok = 1
else
  echo "the gate of M1 moved before entry, so a run did not start from an operating point"
end
if level0 gt -1e8 and level7 gt -1e8 and start_ok gt 0
  let step_mv = (level7 - level0)*1e3
  let code0_level_mv = level0*1e3
  let code7_level_mv = level7*1e3
  echo "step_mv = $&step_mv"
  echo "code0_level_mv = $&code0_level_mv"
  echo "code7_level_mv = $&code7_level_mv"
else
  echo "step_mv = failed"
  echo "code0_level_mv = failed"
  echo "code7_level_mv = failed"
end
if entry gt -1e8
  let pin_at_entry_mv = entry*1e3
  echo "pin_at_entry_mv = $&pin_at_entry_mv"
else
  echo "pin_at_entry_mv = failed"
end
if rest gt -1e8 and trough gt -1e8
  let rf_out_rest_mv = rest*1e3
  let tail_least_vds_mv = trough*1e3
  echo "rf_out_rest_mv = $&rf_out_rest_mv"
  echo "tail_least_vds_mv = $&tail_least_vds_mv"
else
  echo "rf_out_rest_mv = failed"
  echo "tail_least_vds_mv = failed"
end
.endc
.end
