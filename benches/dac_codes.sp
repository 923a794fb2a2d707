* naikor bias DAC: output currents at each code against the reference, DC
.include benches/lib/naikor_bench.spice

vdd vdd 0 {vdd}
xdac vdd 0 iref_pin code0 code1 code2 test_en vb1 irep vbf vbd naikor_bias_dac
xiref iref 0 iref_source
viref iref_pin iref dc 0

* vb1 and irep held near their levels in the amplifier, through ammeters
vvb1 vb1 0 dc 0.5
virep irep 0 dc {vdd - 0.3}

* register bits invert, so each control is the complement of its bit
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
vctl0 ctl0 0 dc 0
vctl1 ctl1 0 dc 0
vctl2 ctl2 0 dc 0
vctlen ctlen 0 dc {vdd}

.control
set num_threads=1
* op1 finds the supply, op2 to op9 are codes 0 to 7
op
setplot const
let supply = op1.vdd
let code = 0
while code < 8
  alter vctl0 dc = supply * (1 - code % 2)
  alter vctl1 dc = supply * (1 - floor(code / 2) % 2)
  alter vctl2 dc = supply * (1 - floor(code / 4))
  op
  setplot const
  let code = code + 1
end
let unit = vector(8)
let dac = vector(8)
let rep = vector(8)
let unit[0] = op2.viref#branch
let dac[0] = op2.vvb1#branch
let rep[0] = op2.virep#branch
let unit[1] = op3.viref#branch
let dac[1] = op3.vvb1#branch
let rep[1] = op3.virep#branch
let unit[2] = op4.viref#branch
let dac[2] = op4.vvb1#branch
let rep[2] = op4.virep#branch
let unit[3] = op5.viref#branch
let dac[3] = op5.vvb1#branch
let rep[3] = op5.virep#branch
let unit[4] = op6.viref#branch
let dac[4] = op6.vvb1#branch
let rep[4] = op6.virep#branch
let unit[5] = op7.viref#branch
let dac[5] = op7.vvb1#branch
let rep[5] = op7.virep#branch
let unit[6] = op8.viref#branch
let dac[6] = op8.vvb1#branch
let rep[6] = op8.virep#branch
let unit[7] = op9.viref#branch
let dac[7] = op9.vvb1#branch
let rep[7] = op9.virep#branch

* the unit is the current that MREF draws from the pin; vb1 carries 1 + code units
* and irep 2 + code units
let ideal = vector(8) + 1
let dac_lsb = dac / unit
let dac_error = dac_lsb - ideal
let rep_error = rep / unit - ideal - 1
let dac_steps = dac_lsb[1,7] - dac_lsb[0,6]
let dac_max_error_lsb = maximum(abs(dac_error))
let dac_min_step_lsb = minimum(dac_steps)
let irep_max_error_lsb = maximum(abs(rep_error))
let dac_code0_ua = dac[0] * 1e6
let dac_code7_ua = dac[7] * 1e6
echo "dac_code0_ua = $&dac_code0_ua"
echo "dac_code7_ua = $&dac_code7_ua"
echo "dac_max_error_lsb = $&dac_max_error_lsb"
echo "dac_min_step_lsb = $&dac_min_step_lsb"
echo "irep_max_error_lsb = $&irep_max_error_lsb"
.endc
.end
