* naikor detector settling: test pin after the clear, at a settled code, with a -25 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

* code7 is 0 or 1, given with blocksim's -p code7=1
.csparam code7={code7}

vdd vdd 0 dc {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
vemf emf 0 dc 0 sin(0 35.6m 1.9e9 0)
rsrc emf src 50
cblock src rf_in 10p

* test mode from the operating point with the clear on; the clear lifts at 20 ns
xbit0 code0 ctlcode vdd 0 register_bit
xbit1 code1 ctlcode vdd 0 register_bit
xbit2 code2 ctlcode vdd 0 register_bit
xbiten test_en 0 vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
vctlcode ctlcode 0 dc {vdd*(1 - code7)}
vctlclr ctlclr 0 pwl(0 0 20n 0 20.1n {vdd})

.options method=gear reltol=1e-3 klu
.control
set num_threads=1
save v(test_pin)
tran 20p 0.98u 0 20p

* Levels are averages over ten periods of the tone. The constant comes from the distance to the
* final level 150 and 300 ns after the clear, the final level being read 0.85 us after it.
let period = 1/1.9e9
let t1 = 170n
let t2 = 320n
let tf = 870n
let t1_end = t1 + 10*period
let t2_end = t2 + 10*period
let tf_end = tf + 10*period
let l1 = -1e9
let l2 = -1e9
let lf = -1e9
meas tran l1 avg v(test_pin) from=$&t1 to=$&t1_end
meas tran l2 avg v(test_pin) from=$&t2 to=$&t2_end
meas tran lf avg v(test_pin) from=$&tf to=$&tf_end
let code = 7*code7
if lf gt -1e8
  let settled_mv = lf*1e3
  echo "settled_level_code{$&code}_mv = $&settled_mv"
else
  echo "settled_level_code{$&code}_mv = failed"
end
if l1 gt -1e8 and l2 gt -1e8 and lf gt -1e8 and (lf - l1)/(lf - l2) gt 1
  let tau_ns = 150/ln((lf - l1)/(lf - l2))
  echo "detector_tau_code{$&code}_ns = $&tau_ns"
else
  echo "detector_tau_code{$&code}_ns = failed"
end
.endc
.end
