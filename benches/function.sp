* naikor function: the whole IP from a supply ramp in normal mode, gain of a -30 dBm tone
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester

* -30 dBm available from 50 ohm is 20 mV of EMF. It comes on 0.2 us before the window, five
* of the follower's coupling constant (CC RG, 40 ns) and far more than the input match and Ld
* need, because only the tone's own transient lies between its start and the window.
vemf emf 0 dc 0 sin(0 20m 1.9e9 0.9u)
rsrc emf src 50
cblock src rf_in 10p

xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
* en high: the IP is awake
vctlpower ctlpower 0 0

* KLU and reltol 1e-3 give tran_gain_db within 0.05 dB and the rf_out levels within 1 mV of
* gear at reltol 1e-4 at the four corners; qualified in the design notes
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
save v(rf_out) v(emf) v(xdut.xfollow.tail_source)
tran 20p 1.2u 0 20p

* window 1 us after the supply ramp and 200 ns into the tone
let w = 2*3.14159265*1.9e9
let oc = v(rf_out)*cos(w*time)
let os = v(rf_out)*sin(w*time)
let ec = v(emf)*cos(w*time)
let es = v(emf)*sin(w*time)
meas tran oci integ oc from=1.1u to=1.2u
meas tran osi integ os from=1.1u to=1.2u
meas tran eci integ ec from=1.1u to=1.2u
meas tran esi integ es from=1.1u to=1.2u
meas tran rest avg v(rf_out) from=1.1u to=1.2u
* the tail's own VDS, above its switch MTAILON
let tail_vds = v(rf_out) - v(xdut.xfollow.tail_source)
meas tran trough min tail_vds from=1.1u to=1.2u
let tran_gain_db = db(sqrt(oci^2 + osi^2)/(0.5*sqrt(eci^2 + esi^2)))
let rf_out_rest_mv = rest*1e3
let tail_least_vds_mv = trough*1e3
echo "tran_gain_db = $&tran_gain_db"
echo "rf_out_rest_mv = $&rf_out_rest_mv"
echo "tail_least_vds_mv = $&tail_least_vds_mv"
.endc
.end
