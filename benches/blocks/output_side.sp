naikor output side: follower and detector with the tester on test_pin
.include ../../../benches/lib/naikor_bench.spice
.options method=gear reltol=1e-4

* d2 peak amplitudes standing for codes 0, 4 and 7 at a -25 dBm tone
.param f0=1.9e9
.param a0=0.08 a4=0.18 a7=0.30
* share of the source EMF that reaches d2 behind 100 ohm
.param share=0.47
.param t_on=0.25u t_test=0.6u t_clear=0.65u t_clear_end=0.75u t_code7=1.3u

vsupply vdd 0 {vdd}
vdetect vdd vdd_detect 0

* core output stand-in: DC sink of M1 and M2, tone behind 100 ohm
xld vdd d2 naikor_inductor l=10n
icore d2 0 3.5m
vamp amp 0 pwl(0 0 {t_on} 0 {t_on+5n} {a4/share} {t_test} {a4/share} {t_test+5n} {a0/share}
+ {t_code7} {a0/share} {t_code7+5n} {a7/share})
bsource emf 0 v = v(amp) * sin(2 * pi * f0 * time)
rsource emf emf_r 100
csource emf_r d2 100p

* bias DAC stand-ins
ifollow vdd vbf 20u
xmbf vbf vbf follower_source 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmbfon follower_source vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
idetect vdd vbd pwl(0 0 {t_test} 0 {t_test+20n} 20u)
xmbd vbd vbd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* registers
xen test_en en_ctl vdd 0 register_bit
ven en_ctl 0 pwl(0 {vdd} {t_test} {vdd} {t_test+100p} 0)
xclear test_clear clear_ctl vdd 0 register_bit
vclear clear_ctl 0 pwl(0 {vdd} {t_clear} {vdd} {t_clear+100p} 0 {t_clear_end} 0 {t_clear_end+100p} {vdd})

* en_n low and en high, as in use
xfollow vdd 0 d2 vbf rf_out 0 vdd naikor_follower
xdetect vdd_detect 0 rf_out vbd test_en test_clear test_pin vdd_detect naikor_detector
xmix rf_out 0 mixer_load
xtest test_pin 0 tester

* another test left the shared pin high
.ic v(test_pin)={vdd}

.control
set num_threads=1
save v(d2) v(rf_out) v(test_pin) i(vdetect) @n.xfollow.xmt.nsg13_lv_nmos[ids] v(xfollow.tail_source)
tran 5p 1.85u
let tail_vds = v(rf_out) - v(xfollow.tail_source)

* windows open five detector time constants (76 ns at 125 C) after each step

* rest level before the tone
meas tran rf_out_rest_v avg v(rf_out) from=0.2u to=0.25u

* normal mode at code 4
meas tran follower_ma avg @n.xfollow.xmt.nsg13_lv_nmos[ids] from=0.45u to=0.6u
meas tran tail_vds_min_code4_v min tail_vds from=0.45u to=0.6u
meas tran detector_normal_ua avg i(vdetect) from=0.45u to=0.6u
meas tran detector_idle_ua avg i(vdetect) from=0.2u to=0.25u
let follower_ma = follower_ma * 1e3
let detector_normal_ua = detector_normal_ua * 1e6
let detector_idle_ua = detector_idle_ua * 1e6

* test mode at codes 0 and 7
meas tran test_pin_cleared_v find v(test_pin) at=0.75u
meas tran test_pin_code0_v avg v(test_pin) from=1.15u to=1.3u
meas tran test_pin_code0_start_v avg v(test_pin) from=1.15u to=1.16u
meas tran test_pin_code7_v avg v(test_pin) from=1.7u to=1.85u
meas tran test_pin_code7_start_v avg v(test_pin) from=1.7u to=1.71u
meas tran tail_vds_min_code7_v min tail_vds from=1.7u to=1.85u
meas tran detector_test_ua avg i(vdetect) from=1.7u to=1.85u
let detector_test_ua = detector_test_ua * 1e6
let step_mv = (test_pin_code7_v - test_pin_code0_v) * 1e3
let drift0_mv = (test_pin_code0_v - test_pin_code0_start_v) * 1e3
let drift7_mv = (test_pin_code7_v - test_pin_code7_start_v) * 1e3

echo "rf_out_rest_v = $&rf_out_rest_v"
echo "tail_vds_min_code4_v = $&tail_vds_min_code4_v"
echo "tail_vds_min_code7_v = $&tail_vds_min_code7_v"
echo "follower_ma = $&follower_ma"
echo "test_pin_cleared_v = $&test_pin_cleared_v"
echo "test_pin_code0_v = $&test_pin_code0_v"
echo "test_pin_code7_v = $&test_pin_code7_v"
echo "step_mv = $&step_mv"
echo "drift_code0_mv = $&drift0_mv"
echo "drift_code7_mv = $&drift7_mv"
echo "detector_idle_ua = $&detector_idle_ua"
echo "detector_normal_ua = $&detector_normal_ua"
echo "detector_test_ua = $&detector_test_ua"

* fundamental at 1.9 GHz over whole cycles of each window
linearize v(d2) v(rf_out)
let w = 2 * pi * 1.9e9
let n4a = floor(0.45u / 5p)
let n4b = floor(0.6u / 5p) - 1
let n0a = floor(1.15u / 5p)
let n0b = floor(1.3u / 5p) - 1
let n7a = floor(1.7u / 5p)
let n7b = floor(1.85u / 5p) - 1
let t = time
let s = sin(w * t)
let c = cos(w * t)
let x = v(d2) * s
let y = v(d2) * c
let d2_code4_v = 2 * sqrt(mean(x[n4a,n4b])^2 + mean(y[n4a,n4b])^2)
let d2_code0_v = 2 * sqrt(mean(x[n0a,n0b])^2 + mean(y[n0a,n0b])^2)
let d2_code7_v = 2 * sqrt(mean(x[n7a,n7b])^2 + mean(y[n7a,n7b])^2)
let x = v(rf_out) * s
let y = v(rf_out) * c
let out_code4_v = 2 * sqrt(mean(x[n4a,n4b])^2 + mean(y[n4a,n4b])^2)
let out_code0_v = 2 * sqrt(mean(x[n0a,n0b])^2 + mean(y[n0a,n0b])^2)
let out_code7_v = 2 * sqrt(mean(x[n7a,n7b])^2 + mean(y[n7a,n7b])^2)
let follower_gain = out_code4_v / d2_code4_v
let follower_gain_db = 20 * log10(follower_gain)
let follower_gain_code7 = out_code7_v / d2_code7_v

echo "follower_gain = $&follower_gain"
echo "follower_gain_db = $&follower_gain_db"
echo "follower_gain_code7 = $&follower_gain_code7"
echo "d2_code0_v = $&d2_code0_v"
echo "d2_code4_v = $&d2_code4_v"
echo "d2_code7_v = $&d2_code7_v"
echo "rf_out_code0_v = $&out_code0_v"
echo "rf_out_code4_v = $&out_code4_v"
echo "rf_out_code7_v = $&out_code7_v"
.endc
.end
