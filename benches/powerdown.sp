* naikor powerdown: the IP's own supply current awake and asleep, from one transient
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

* the meter carries the IP's supply alone; the register bits and loads draw from vdd
vdd vdd 0 pwl(0 0 100n {vdd})
vmeter vdd vdd_ip 0
xdut vdd_ip 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
rsrc rf_in src 50
cblock src 0 10p

* code 4, test mode off; en high from the supply ramp and low from 2.5 us
xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctlpower ctlpower 0 pwl(0 0 2.5u 0 2.5001u {vdd})

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vmeter) v(iref) v(rf_out) v(en)
tran 2n 7.5u

* awake after five of the bias chain's slowest constants, as in the power bench.
* Asleep from 4 us after en falls: rf_out still creeps up on the mixer's 5 pF through
* MF below threshold, and that current falls off as 1/t (about 50 nA at 4 us)
let awake = -1
let asleep = -1
let pin = -1
meas tran awake avg i(vmeter) from=1.5u to=2.5u
meas tran asleep avg i(vmeter) from=6.5u to=7.5u
meas tran pin avg v(iref) from=6.5u to=7.5u
let awake_ma = awake*1e3
let asleep_ua = asleep*1e6
let iref_pin_asleep_mv = pin*1e3
if awake gt 0 and asleep gt -1
  let asleep_share_pct = 100*asleep/awake
  echo "awake_ma = $&awake_ma"
  echo "asleep_ua = $&asleep_ua"
  echo "asleep_share_pct = $&asleep_share_pct"
  echo "iref_pin_asleep_mv = $&iref_pin_asleep_mv"
else
  echo "awake_ma = failed"
  echo "asleep_ua = failed"
  echo "asleep_share_pct = failed"
end
.endc
.end
