* naikor powerdown: the IP's own supply current awake and asleep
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

* code 4, test mode off; en high from the supply ramp
xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctlpower ctlpower 0 0
.csparam supply={vdd}

* KLU with a pivot threshold of 0.1. With every block extracted the default solver found no
* asleep operating point at ss_cold (gmin and source stepping failed on MB2's source, which floats
* between two off devices asleep) and ran past the time-out. At tt, ss_hot, ff_cold and ff_cold at
* 125 C this gives the default solver's figures to the printed digits.
.options method=gear reltol=1e-4 klu pivrel=0.1
.control
set num_threads=1
save i(vmeter) v(iref) v(rf_out) v(en)

* awake after five of the bias chain's slowest constants, as in the power bench
tran 2n 2.5u
let awake = -1
meas tran awake avg i(vmeter) from=1.5u to=2.5u
set awake_value = "$&awake"

* Asleep from the operating point with en low, where a long sleep ends. A transient through
* en's fall stalls at 25 C and below once MF's gate is pulled down: the RF model's
* non-quasi-static charges in deep cut-off drive the step under 1 ps, with gear or trap alike.
* The two halves of the window must agree, so a run that did not start settled fails
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter vctlpower dc = $&supply
tran 2n 1u
let asleep = -1
let early = -1
let pin = -1
meas tran early avg i(vmeter) from=0 to=0.5u
meas tran asleep avg i(vmeter) from=0.5u to=1u
meas tran pin avg v(iref) from=0.5u to=1u
let awake = $awake_value
let awake_ma = awake*1e3
let asleep_ua = asleep*1e6
let drift_ua = (early - asleep)*1e6
let iref_pin_asleep_mv = pin*1e3
if awake gt 0 and asleep gt -1 and abs(early - asleep) lt 0.02*abs(asleep) + 1e-9
  let asleep_share_pct = 100*asleep/awake
  echo "awake_ma = $&awake_ma"
  echo "asleep_ua = $&asleep_ua"
  echo "asleep_share_pct = $&asleep_share_pct"
  echo "iref_pin_asleep_mv = $&iref_pin_asleep_mv"
else
  echo "asleep current drifts by $&drift_ua uA across the window"
  echo "awake_ma = failed"
  echo "asleep_ua = failed"
  echo "asleep_share_pct = failed"
end
.endc
.end
