* naikor detector: test_pin level against the tone amplitude at rf_out, in test mode
.include benches/lib/naikor_bench.spice
.include build/netlist/naikor_bias_dac.spice
.include build/netlist/naikor_cascode_bias.spice

vdd vdd 0 dc {vdd}
xiref iref 0 iref_source
xdac vdd 0 iref code0 code1 code2 test_en vb1 irep vbf vbd naikor_bias_dac
xrep vdd 0 vb1 irep vb2 naikor_cascode_bias
xdetect vdd 0 rf_out vbd test_en test_clear test_pin en naikor_detector
xtester test_pin 0 tester

* test mode at code 4, clear off, awake
xbit0 code0 ctllow vdd 0 register_bit
xbit1 code1 ctllow vdd 0 register_bit
xbit2 code2 ctlhigh vdd 0 register_bit
xbittest test_en ctlhigh vdd 0 register_bit
xbitclear test_clear ctllow vdd 0 register_bit
xbiten en ctlhigh vdd 0 register_bit
vctlhigh ctlhigh 0 dc 0
vctllow ctllow 0 dc {vdd}

* The tone drives rf_out directly, so its amplitude is exactly the one the row names, on a rest
* level near the follower's. 50 and 250 mV are about what codes 0 and 7 put on rf_out with the
* -25 dBm test tone. The second source starts a whole number of periods late, in phase.
.param rest=0.5 t_step=500n
.csparam t_step={t_step}
vtone rf_out tone_mid dc {rest} sin(0 50m 1.9e9 0)
vtonestep tone_mid 0 dc 0 sin(0 200m 1.9e9 {t_step})

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(test_pin)
let t_stop = 2 * t_step
tran 20p $&t_stop 0 20p

* The no-tone level comes from the operating point and each tone level from the last 50 ns
* of its step. The 250 mV step is the slower one to settle, and at ss_hot it still reads
* about 1 mV under its final level, 1 % of the rise.
let level0 = -1e9
let level50 = -1e9
let level250 = -1e9
let end50 = t_step
let begin50 = t_step - 50n
let begin250 = t_stop - 50n
meas tran level0 find v(test_pin) at=0
meas tran level50 avg v(test_pin) from=$&begin50 to=$&end50
meas tran level250 avg v(test_pin) from=$&begin250 to=$&t_stop
if level0 gt -1e8 and level50 gt -1e8 and level250 gt -1e8
  let level0_mv = level0 * 1e3
  let level50_mv = level50 * 1e3
  let level250_mv = level250 * 1e3
  let rise_mv = level250_mv - level50_mv
  echo "level_0mv_mv = $&level0_mv"
  echo "level_50mv_mv = $&level50_mv"
  echo "level_250mv_mv = $&level250_mv"
  echo "rise_mv = $&rise_mv"
else
  echo "rise_mv = failed"
end
.endc
.end
