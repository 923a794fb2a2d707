* naikor bias: M1's current and headroom at codes 4, 0 and 7, from a transient
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
rsrc rf_in src 50
cblock src 0 10p

* code 4 until 2 us, code 0 until 3.2 us, then code 7; inputs are inverted by the bits
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctl0 ctl0 0 pwl(0 0 100n {vdd} 3.2u {vdd} 3.2001u 0)
vctl1 ctl1 0 pwl(0 0 100n {vdd} 3.2u {vdd} 3.2001u 0)
vctl2 ctl2 0 pwl(0 0 2u 0 2.0001u {vdd} 3.2u {vdd} 3.2001u 0)
* en high: the IP is awake
vctlpower ctlpower 0 0

* M1's VDSAT from a copy of one M1 cell at the same bias, since the extracted core's
* devices are renumbered and can't be probed; the copy sits outside the IP
esenseg sense_g 0 xdut.g1 0 1
esenses sense_s 0 xdut.s1 0 1
esensed sense_d 0 xdut.xcore.d1_5 0 1
xsense sense_d sense_g sense_s 0 sg13_lv_nmos w=70u l=0.13u ng=7 m=1 rfmode=1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.s1) v(xdut.xcore.d1_5) v(xdut.vb1) v(xdut.vb2) v(xdut.d2)
save @n.xsense.nsg13_lv_nmos[vdss] v(xdut.xdac.rep4) l.xdut.xls.l1#branch
tran 2n 4.4u
* M1's current is all that flows in Ls
let im1 = l.xdut.xls.l1#branch
let vds1 = v(xdut.xcore.d1_5) - v(xdut.s1)
let margin1 = vds1 - @n.xsense.nsg13_lv_nmos[vdss]
let below = v(vdd) - v(xdut.vb2)

* The code 4 window opens 1.5 us after the supply ramp, and the code 0 and code 7 windows
* 0.9 us after their steps, 5.5 and 7.9 of M1's gate constants at ss_hot (164 and 114 ns).
meas tran i4 avg im1 from=1.6u to=2u
meas tran i0 avg im1 from=2.9u to=3.2u
meas tran i7 avg im1 from=4.1u to=4.4u
meas tran m4 avg margin1 from=1.6u to=2u
meas tran m0 avg margin1 from=2.9u to=3.2u
meas tran m7 avg margin1 from=4.1u to=4.4u
meas tran b4 avg below from=1.6u to=2u
meas tran b0 avg below from=2.9u to=3.2u
meas tran b7 avg below from=4.1u to=4.4u
* the weight-4 irep unit has the least headroom, at code 7
let irep_vds = v(vdd) - v(xdut.xdac.rep4)
meas tran r7 avg irep_vds from=4.1u to=4.4u

let m1_code0_ma = i0*1e3
let m1_code4_ma = i4*1e3
let m1_code7_ma = i7*1e3
* I(code) = I4 (1 + code) / 5, so code 0 is a fifth and code 7 is 1.6 times code 4
let code0_vs_rule = i0/(i4/5)
let code7_vs_rule = i7/(i4*8/5)
let m1_margin_code0_mv = m0*1e3
let m1_margin_code4_mv = m4*1e3
let m1_margin_code7_mv = m7*1e3
let vb2_below_vdd_code0_mv = b0*1e3
let vb2_below_vdd_code4_mv = b4*1e3
let vb2_below_vdd_code7_mv = b7*1e3
let irep_source_vds_code7_mv = r7*1e3
echo "m1_code0_ma = $&m1_code0_ma"
echo "m1_code4_ma = $&m1_code4_ma"
echo "m1_code7_ma = $&m1_code7_ma"
echo "code0_vs_rule = $&code0_vs_rule"
echo "code7_vs_rule = $&code7_vs_rule"
echo "m1_margin_code0_mv = $&m1_margin_code0_mv"
echo "m1_margin_code4_mv = $&m1_margin_code4_mv"
echo "m1_margin_code7_mv = $&m1_margin_code7_mv"
echo "vb2_below_vdd_code0_mv = $&vb2_below_vdd_code0_mv"
echo "vb2_below_vdd_code4_mv = $&vb2_below_vdd_code4_mv"
echo "vb2_below_vdd_code7_mv = $&vb2_below_vdd_code7_mv"
echo "irep_source_vds_code7_mv = $&irep_source_vds_code7_mv"
.endc
.end
