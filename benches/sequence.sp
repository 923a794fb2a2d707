* naikor sequence: the whole IP under the test sequencer in d_cosim, test entry, clear and eight held codes
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

* sequencer timing on the 50 MHz clock; hold_clocks and code_in must match the
* parameters of naikor_sequence_cosim, which make cosim compiles
.param tclk=20n clear_clocks=10 hold_clocks=13 code_in=4
* Holds of 13 clocks are only 1.6 to 2.7 of M1's gate constants (95 to 164 ns), so the levels
* read here are not settled values. The row checks that every code is present and above the
* one before; the detector bench reads the settled step at every corner.
* The run starts from the operating point, and the function bench covers the start-up.
* Reset is released and start raised within the first clocks.
.param t_reset=20n t_start=40n
* the run leaves the sequencer up to entry_clocks to see start, and ends after the restore
.param entry_clocks=4
.param t_stop={t_start + (entry_clocks + clear_clocks + 8*hold_clocks + 6)*tclk}
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam clear_clocks={clear_clocks}
.csparam hold_clocks={hold_clocks}
.csparam code_in={code_in}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

vdd vdd 0 dc {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
* tester's precharge relay holds the pin at vdd, as another test on the shared pin
* would leave it, and opens at start
srelay test_pin vdd relay 0 relay
vrelay relay 0 pwl(0 1 {t_start} 1 {t_start + 0.1n} 0)
.model relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

* -25 dBm available from 50 ohm is 35.6 mV of EMF, applied with start
vemf emf 0 dc 0 sin(0 35.6m 1.9e9 {t_start})
rsrc emf src 50
cblock src rf_in 10p

* tester's clock, reset and start, edges between clock edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + 100p} {vdd})
vstart start 0 pwl(0 0 {t_start} 0 {t_start + 100p} {vdd})
atester [clk rst_n start] [clk_d rst_n_d start_d] tester_bridge
.model tester_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, with a flop's clock-to-output delay
asequencer [clk_d rst_n_d start_d] [code2_d code1_d code0_d test_en_d test_clear_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/naikor_sequence.vvp"] delay=100p

* register outputs; an unknown bit comes out at mid-supply, which the pin checks reject
aregister [code2_d code1_d code0_d test_en_d test_clear_d done_d] [code2_q code1_q code0_q test_en_q test_clear_q done] register_bridge
.model register_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* each register output passes a kit inverter and then register_bit's own, so every
* pin keeps the register's polarity and sees a kit inverter's edge and drive
xbuf0 ctl0 code0_q vdd 0 sg13g2_inv_1
xbuf1 ctl1 code1_q vdd 0 sg13g2_inv_1
xbuf2 ctl2 code2_q vdd 0 sg13g2_inv_1
xbufen ctlen test_en_q vdd 0 sg13g2_inv_1
xbufclr ctlclr test_clear_q vdd 0 sg13g2_inv_1
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
* en high: the IP is awake
vctlpower ctlpower 0 0
* done drives the status register's input
xdone done_read done vdd 0 sg13g2_inv_1

* KLU at reltol 1e-4. KLU at reltol 1e-3 moved the levels by up to 1.6 mV, so it is not used.
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices and ignores a trtol in
* .options there, so xtrtol sets it. At 3 the step moved by 0.52 mV against the 0.62 mV
* allowed, and the run took 30 % less CPU. At 7 the step moved by 1.23 mV.
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set xtrtol=3
save v(test_pin) v(code0) v(code1) v(code2) v(test_en) v(test_clear) v(done)
tran 20p $&t_stop 0 20p

* pin levels: a logic level within 20 % of its rail, anything between is bad
let high = 0.8*supply
let low = 0.2*supply
let pin_code = (v(code0) gt high) + 2*(v(code1) gt high) + 4*(v(code2) gt high)
let pin_bad = (v(code0) gt low)*(v(code0) lt high) + (v(code1) gt low)*(v(code1) lt high) + (v(code2) gt low)*(v(code2) lt high)

* test entry at the IP's test_en pin anchors the windows
let entry = -1
let half = 0.5*supply
meas tran entry when v(test_en)=$&half rise=1 td=$&t_start
let entry_ns = (entry - t_start)*1e9
echo "entry_ns = $&entry_ns"

* A held code is missing when a window's measure fails, or its window lies outside the
* run, or test_en is not high, test_clear not low or the code pins not the expected
* code through the window. It is out of order when its level is not above that of
* the last code before it with a level.
let window = 2*tclk
let level_errors = 0
let last_level = 0
let have_last = 0
let code0_level = -1e9
let code7_level = -1e9
let k = 0
while k < 8
  let t_end = entry + (clear_clocks + (k + 1)*hold_clocks)*tclk - 1n
  let t_begin = t_end - window
  let missing = 0
  let measured = 0
  if entry lt t_start
    let missing = 1
  end
  if t_end gt t_stop
    let missing = 1
  end
  if missing eq 0
    let level{$&k} = -1e9
    let code_min{$&k} = -1e9
    let code_max{$&k} = -1e9
    let bad_max{$&k} = -1e9
    let enable_min{$&k} = -1e9
    let clear_max{$&k} = -1e9
    meas tran level{$&k} avg v(test_pin) from=$&t_begin to=$&t_end
    meas tran code_min{$&k} min pin_code from=$&t_begin to=$&t_end
    meas tran code_max{$&k} max pin_code from=$&t_begin to=$&t_end
    meas tran bad_max{$&k} max pin_bad from=$&t_begin to=$&t_end
    meas tran enable_min{$&k} min v(test_en) from=$&t_begin to=$&t_end
    meas tran clear_max{$&k} max v(test_clear) from=$&t_begin to=$&t_end
    let level = level{$&k}
    let code_min = code_min{$&k}
    let code_max = code_max{$&k}
    let bad_max = bad_max{$&k}
    let enable_min = enable_min{$&k}
    let clear_max = clear_max{$&k}
    if level gt -1e8
      let measured = 1
    end
    if code_min lt -1e8 or code_max lt -1e8 or bad_max lt -1e8 or enable_min lt -1e8 or clear_max lt -1e8
      let missing = 1
    end
    if code_min ne k or code_max ne k or bad_max gt 0
      echo "code $&k at the pins is not $&k through its window"
      let missing = 1
    end
    if enable_min lt high
      echo "code $&k window has test_en below its high level"
      let missing = 1
    end
    if clear_max gt low
      echo "code $&k window has test_clear above its low level"
      let missing = 1
    end
  end
  if measured eq 0
    let missing = 1
    echo "code{$&k}_level_mv = failed"
  else
    let level_mv = level*1e3
    echo "code{$&k}_level_mv = $&level_mv"
    if k eq 0
      let code0_level = level
    end
    if k eq 7
      let code7_level = level
    end
  end
  if missing gt 0
    let level_errors = level_errors + 1
  else
    if have_last gt 0 and level le last_level
      echo "code $&k level is not above the code before it"
      let level_errors = level_errors + 1
    end
    let last_level = level
    let have_last = 1
  end
  let k = k + 1
end

* restore, three to five clocks after the last hold: code_in on the pins, test_en low, done high
let t_begin = entry + (clear_clocks + 8*hold_clocks + 3)*tclk
let t_end = t_begin + window
let restore_ok = 0
if entry gt t_start and t_end lt t_stop
  let restore_code_min = -1e9
  let restore_code_max = -1e9
  let restore_bad_max = -1e9
  let restore_enable_max = -1e9
  let restore_done_min = -1e9
  meas tran restore_code_min min pin_code from=$&t_begin to=$&t_end
  meas tran restore_code_max max pin_code from=$&t_begin to=$&t_end
  meas tran restore_bad_max max pin_bad from=$&t_begin to=$&t_end
  meas tran restore_enable_max max v(test_en) from=$&t_begin to=$&t_end
  meas tran restore_done_min min v(done) from=$&t_begin to=$&t_end
  if restore_code_min eq code_in and restore_code_max eq code_in and restore_bad_max eq 0
    if restore_enable_max lt low and restore_done_min gt high
      let restore_ok = 1
    end
  end
end
echo "restore_ok = $&restore_ok"
* a failed restore counts as one more error
let level_errors = level_errors + 1 - restore_ok
echo "level_errors = $&level_errors"

if code0_level gt -1e8 and code7_level gt -1e8
  let step_mv = (code7_level - code0_level)*1e3
  echo "step_mv = $&step_mv"
else
  echo "step_mv = failed"
end
.endc
.end
