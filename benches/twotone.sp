* naikor twotone: two -30 dBm tones 10 MHz apart at 1.9 GHz, for the intercept
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester

* each tone -30 dBm available, 20 mV of EMF, from 0.5 us on
vtone1 emf mid dc 0 sin(0 20m 1.895e9 0.5u)
vtone2 mid 0 dc 0 sin(0 20m 1.905e9 0.5u)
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

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rf_out)
tran 10p 1.3u 0 10p
wrdata twotone.txt v(rf_out)
.endc
.end
