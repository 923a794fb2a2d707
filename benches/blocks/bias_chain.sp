bias_chain: bias DAC and replica driving the core at codes 0, 4 and 7
.include ../../../benches/lib/naikor_bench.spice
.options method=gear reltol=1e-4

.param tedge = 100p

* supply, with the bias cells on their own meter
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0
vbiasmeter vdd vdd_bias 0

xcore vdd vss g1 s1 d2 vb1 vb2 vss naikor_core
xld vdd d2 naikor_inductor l=10n
xls s1 vss naikor_inductor l=0.55n
xdac vdd_bias vss iref code0 code1 code2 test_en vb1 irep vbf vbd naikor_bias_dac
xrep vdd_bias vss vb1 irep vb2 naikor_cascode_bias
xiref iref vss iref_source

* register bits
* code 0, then 4 from 2 us and 7 from 3.5 us, test_en high from 5 us
xbit0 code0 ctl0 vdd vss register_bit
xbit1 code1 ctl1 vdd vss register_bit
xbit2 code2 ctl2 vdd vss register_bit
xbittest test_en ctl_test vdd vss register_bit
vctl0 ctl0 vss pwl(0 0 100n {vdd} 3.5u {vdd} {3.5u+tedge} 0)
vctl1 ctl1 vss pwl(0 0 100n {vdd} 3.5u {vdd} {3.5u+tedge} 0)
vctl2 ctl2 vss pwl(0 0 100n {vdd} 2u {vdd} {2u+tedge} 0)
vctltest ctl_test vss pwl(0 0 100n {vdd} 5u {vdd} {5u+tedge} 0)

.control
set num_threads=1
save v(vdd) v(s1) v(vb1) v(vb2) v(irep) v(xcore.d1) v(xdac.rep4) v(vbf) v(vbd) i(vbiasmeter)
save @n.xcore.xm1.nsg13_lv_nmos[vdss]
tran 1n 6u

let vdss1 = @n.xcore.xm1.nsg13_lv_nmos[vdss]
* M1 current from the DC drop on Ls, whose series loss is w0 L / 10
let rls = 2 * 3.14159265 * 1.9e9 * 0.55e-9 / 10
let m1_ma = v(s1) / rls * 1e3
let m1_vds = v(xcore.d1) - v(s1)
let vb2_head = v(vdd) - v(vb2)
let irep_vds = v(vdd) - v(xdac.rep4)
let irep_base_vds = v(vdd) - v(irep)
let bias_ua = i(vbiasmeter) * 1e6

* averages over the last 200 ns of each step
meas tran m1_code0_ma avg m1_ma from=1.8u to=2u
meas tran vb1_code0 avg v(vb1) from=1.8u to=2u
meas tran vb2_code0 avg v(vb2) from=1.8u to=2u
meas tran vb2_head_code0 avg vb2_head from=1.8u to=2u
meas tran m1_vds_code0 avg m1_vds from=1.8u to=2u
meas tran m1_vdsat_code0 avg vdss1 from=1.8u to=2u
meas tran irep_vds_code0 avg irep_base_vds from=1.8u to=2u
meas tran bias_code0_ua avg bias_ua from=1.8u to=2u

meas tran m1_code4_ma avg m1_ma from=3.3u to=3.5u
meas tran vb1_code4 avg v(vb1) from=3.3u to=3.5u
meas tran vb2_code4 avg v(vb2) from=3.3u to=3.5u
meas tran vb2_head_code4 avg vb2_head from=3.3u to=3.5u
meas tran m1_vds_code4 avg m1_vds from=3.3u to=3.5u
meas tran m1_vdsat_code4 avg vdss1 from=3.3u to=3.5u
meas tran irep_vds_code4 avg irep_vds from=3.3u to=3.5u
meas tran bias_code4_ua avg bias_ua from=3.3u to=3.5u

meas tran m1_code7_ma avg m1_ma from=4.8u to=5u
meas tran vb1_code7 avg v(vb1) from=4.8u to=5u
meas tran vb2_code7 avg v(vb2) from=4.8u to=5u
meas tran vb2_head_code7 avg vb2_head from=4.8u to=5u
meas tran m1_vds_code7 avg m1_vds from=4.8u to=5u
meas tran m1_vdsat_code7 avg vdss1 from=4.8u to=5u
meas tran irep_vds_code7 avg irep_vds from=4.8u to=5u
meas tran bias_code7_ua avg bias_ua from=4.8u to=5u
meas tran vbf_normal avg v(vbf) from=4.8u to=5u
meas tran vbd_normal avg v(vbd) from=4.8u to=5u

meas tran bias_test_ua avg bias_ua from=5.8u to=6u
meas tran vbd_test avg v(vbd) from=5.8u to=6u

* code-step settling, 0.5 us after the step
meas tran m1_step4 find m1_ma at=2.5u
meas tran m1_step7 find m1_ma at=4u
let settle_code4_pct = (m1_step4 / m1_code4_ma - 1) * 100
let settle_code7_pct = (m1_step7 / m1_code7_ma - 1) * 100

* against I(code) = 3.5 mA (1 + code) / 5
let m1_code0_error_pct = (m1_code0_ma / 0.7 - 1) * 100
let m1_code4_error_pct = (m1_code4_ma / 3.5 - 1) * 100
let m1_code7_error_pct = (m1_code7_ma / 5.6 - 1) * 100
let m1_margin_code0 = m1_vds_code0 - m1_vdsat_code0
let m1_margin_code4 = m1_vds_code4 - m1_vdsat_code4
let m1_margin_code7 = m1_vds_code7 - m1_vdsat_code7

echo "m1_code0_ma = $&m1_code0_ma"
echo "m1_code0_error_pct = $&m1_code0_error_pct"
echo "vb1_code0 = $&vb1_code0"
echo "vb2_code0 = $&vb2_code0"
echo "vb2_head_code0 = $&vb2_head_code0"
echo "m1_vds_code0 = $&m1_vds_code0"
echo "m1_vdsat_code0 = $&m1_vdsat_code0"
echo "m1_margin_code0 = $&m1_margin_code0"
echo "irep_vds_code0 = $&irep_vds_code0"
echo "bias_code0_ua = $&bias_code0_ua"
echo "m1_code4_ma = $&m1_code4_ma"
echo "m1_code4_error_pct = $&m1_code4_error_pct"
echo "vb1_code4 = $&vb1_code4"
echo "vb2_code4 = $&vb2_code4"
echo "vb2_head_code4 = $&vb2_head_code4"
echo "m1_vds_code4 = $&m1_vds_code4"
echo "m1_vdsat_code4 = $&m1_vdsat_code4"
echo "m1_margin_code4 = $&m1_margin_code4"
echo "irep_vds_code4 = $&irep_vds_code4"
echo "bias_code4_ua = $&bias_code4_ua"
echo "m1_code7_ma = $&m1_code7_ma"
echo "m1_code7_error_pct = $&m1_code7_error_pct"
echo "vb1_code7 = $&vb1_code7"
echo "vb2_code7 = $&vb2_code7"
echo "vb2_head_code7 = $&vb2_head_code7"
echo "m1_vds_code7 = $&m1_vds_code7"
echo "m1_vdsat_code7 = $&m1_vdsat_code7"
echo "m1_margin_code7 = $&m1_margin_code7"
echo "irep_vds_code7 = $&irep_vds_code7"
echo "bias_code7_ua = $&bias_code7_ua"
echo "settle_code4_pct = $&settle_code4_pct"
echo "settle_code7_pct = $&settle_code7_pct"
echo "vbf_normal = $&vbf_normal"
echo "vbd_normal = $&vbd_normal"
echo "vbd_test = $&vbd_test"
echo "bias_test_ua = $&bias_test_ua"
.endc
.end
