* naikor wakeup: en rises after a long sleep with a -30 dBm tone on; gain against time
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

* The wake-up run starts from the operating point with en low, which is where a long sleep
* ends, and stops 0.5 us after en rises, so a wake point up to 400 ns still has the post
* step's 100 ns of hold behind it.
* A second run from the operating point with en high gives the settled gain and bias levels
* over its last 100 ns, 100 ns into the tone (2.5 of the follower's CC RG constant). The post
* step reads en's edge and the tone from wakeup.txt and the settled tone from awake.txt.
.param t_wake=0.1u t_stop=0.6u t_awake=0.2u
* -30 dBm available from 50 ohm is 20 mV of EMF; make wake-modes sets -25 dBm
.param emf=20m
* code 4; make wake-modes moves to code 7 and back while asleep
.param t_code_out=10u t_code_back=20u
.csparam t_wake={t_wake}
.csparam t_stop={t_stop}
.csparam t_awake={t_awake}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vmeter vdd vdd_ip 0
xdut vdd_ip 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester

vemf emf 0 dc 0 sin(0 {emf} 1.9e9 0)
rsrc emf src 50
cblock src rf_in 10p

xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctl0 ctl0 0 pwl(0 {vdd} {t_code_out} {vdd} {t_code_out + 100p} 0 {t_code_back} 0 {t_code_back + 100p} {vdd})
vctl1 ctl1 0 pwl(0 {vdd} {t_code_out} {vdd} {t_code_out + 100p} 0 {t_code_back} 0 {t_code_back + 100p} {vdd})
vctlpower ctlpower 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 100p} 0)

* KLU with a pivot threshold of 0.1. At its default of 1e-3 it kept a near-zero pivot on MB2's
* source node, which floats between two off devices asleep, and the first step after the
* operating point failed on vmeter's branch. reltol is 1e-3 rather than the project's 1e-4,
* so the 20 ps step limit sets most steps. ss_cold took 15 CPU minutes at 3e-4 and ran past 25
* on the default solver at 1e-4. The asleep reading is about 0.8 nA off at 1e-3, which is fine
* here because the asleep rows come from the powerdown bench.
.options method=gear reltol=1e-3 klu pivrel=0.1
.control
set num_threads=1
save v(rf_out) v(en) v(xdut.ref) v(xdut.g1) v(xdut.vb1) i(vmeter)

* wake-up
tran 20p $&t_stop 0 20p
wrdata wakeup.txt v(rf_out) v(en)
set wake_plot = $curplot
* supply current over the last 50 ns of sleep, after any code change
let t_late = t_wake - 50n
let asleep = -1
meas tran asleep avg i(vmeter) from=$&t_late to=$&t_wake

* awake at code 4, the settled reference
alter @vctlpower[pwl] = [ 0 0 1 0 ]
alter @vctl0[pwl] = [ 0 $&supply 1 $&supply ]
alter @vctl1[pwl] = [ 0 $&supply 1 $&supply ]
tran 20p $&t_awake 0 20p
wrdata awake.txt v(rf_out)
let t_end = t_awake - 100n
let ref_end = -1
let vb1_end = -1
let g1_end = -1
meas tran ref_end avg v(xdut.ref) from=$&t_end to=$&t_awake
meas tran vb1_end avg v(xdut.vb1) from=$&t_end to=$&t_awake
meas tran g1_end avg v(xdut.g1) from=$&t_end to=$&t_awake
set ref_final = "$&ref_end"
set vb1_final = "$&vb1_end"
set g1_final = "$&g1_end"

* the bias chain's own constants from en's edge: the mirror gate line (ref) and vb1
* within 5 mV of their settled levels, and g1 at 63 % of its settled level. g1 carries
* the tone, so only its first crossing means anything
setplot $wake_plot
let ref_level = $ref_final + 5m
let vb1_level = $vb1_final - 5m
let g1_63 = 0.632*$g1_final
let ref_at = -1
let vb1_at = -1
let g1_63_at = -1
meas tran ref_at when v(xdut.ref)=$&ref_level fall=last
meas tran vb1_at when v(xdut.vb1)=$&vb1_level rise=last
meas tran g1_63_at when v(xdut.g1)=$&g1_63 rise=1
if ref_at gt t_wake and vb1_at gt t_wake and g1_63_at gt t_wake and asleep gt -1 and $ref_final gt 0 and $vb1_final gt 0 and $g1_final gt 0
  let ref_settle_ns = (ref_at - t_wake)*1e9
  let vb1_settle_ns = (vb1_at - t_wake)*1e9
  let g1_63_ns = (g1_63_at - t_wake)*1e9
  let asleep_ua = asleep*1e6
  echo "ref_settle_ns = $&ref_settle_ns"
  echo "vb1_settle_ns = $&vb1_settle_ns"
  echo "g1_63_ns = $&g1_63_ns"
  echo "asleep_ua = $&asleep_ua"
else
  echo "ref_settle_ns = failed"
  echo "vb1_settle_ns = failed"
  echo "g1_63_ns = failed"
end
.endc
.end
