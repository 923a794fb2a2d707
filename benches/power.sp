* naikor power: supply power in normal mode at code 4, from a transient
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

* supply ramps up in 100 ns, so the bias chain starts as it does on the chip
vdd vdd 0 pwl(0 0 100n {vdd})
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester
rsrc rf_in src 50
cblock src 0 10p

* code 4, test mode off; the inverters' inputs follow the supply
xbit0 code0 vdd vdd 0 register_bit
xbit1 code1 vdd vdd 0 register_bit
xbit2 code2 0 vdd 0 register_bit
xbiten test_en vdd vdd 0 register_bit
xbitclr test_clear vdd vdd 0 register_bit

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vdd)
tran 2n 2.5u
let supply = -v(vdd)*i(vdd)
* window after five of the slowest settling constants of the bias chain
meas tran power_w avg supply from=1.5u to=2.5u
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
