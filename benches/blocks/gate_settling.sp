* naikor gate settling: M1's gate after a code step, with no tone, from the operating point
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 dc {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
vemf emf 0 dc 0
rsrc emf src 50
cblock src rf_in 10p

* test mode as in the detector bench; code 4, then 0 from 50 ns and 7 from 1.55 us
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en 0 vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
vctl0 ctl0 0 pwl(0 {vdd} 1.55u {vdd} 1.5501u 0)
vctl1 ctl1 0 pwl(0 {vdd} 1.55u {vdd} 1.5501u 0)
vctl2 ctl2 0 pwl(0 0 50n 0 50.1n {vdd} 1.55u {vdd} 1.5501u 0)

.options method=gear reltol=1e-3 klu
.control
set num_threads=1
save v(xdut.g1) l.xdut.xls.l1#branch
tran 1n 3.05u 0 2n

* Each constant comes from the gate's distance to its final value 200 and 400 ns after the
* step, the final value being read 1.45 us after it (ten constants of the slowest).
let k = 0
while k < 2
  if k eq 0
    let t_step = 50n
  else
    let t_step = 1.55u
  end
  let t1 = t_step + 200n
  let t2 = t_step + 400n
  let tf = t_step + 1.45u
  let v1 = -1e9
  let v2 = -1e9
  let v_final = -1e9
  let i1 = -1e9
  let i2 = -1e9
  let i_final = -1e9
  meas tran v1 find v(xdut.g1) at=$&t1
  meas tran v2 find v(xdut.g1) at=$&t2
  meas tran v_final find v(xdut.g1) at=$&tf
  meas tran i1 find l.xdut.xls.l1#branch at=$&t1
  meas tran i2 find l.xdut.xls.l1#branch at=$&t2
  meas tran i_final find l.xdut.xls.l1#branch at=$&tf
  let code = 7*k
  if v1 gt -1e8 and v2 gt -1e8 and v_final gt -1e8 and (v1 - v_final)/(v2 - v_final) gt 1
    let tau_ns = 200/ln((v1 - v_final)/(v2 - v_final))
    echo "gate_tau_code{$&code}_ns = $&tau_ns"
  else
    echo "gate_tau_code{$&code}_ns = failed"
  end
  if i1 gt -1e8 and i2 gt -1e8 and i_final gt -1e8 and (i1 - i_final)/(i2 - i_final) gt 1
    let tau_ns = 200/ln((i1 - i_final)/(i2 - i_final))
    echo "m1_current_tau_code{$&code}_ns = $&tau_ns"
  else
    echo "m1_current_tau_code{$&code}_ns = failed"
  end
  let k = k + 1
end
.endc
.end
