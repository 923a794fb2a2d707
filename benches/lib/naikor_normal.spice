* naikor in normal mode at code 4, with its board and bench loads

vdd vdd 0 {vdd}
xdut vdd 0 rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en naikor
xiref iref 0 iref_source
xload rf_out 0 mixer_load
xtester test_pin 0 tester

* code 4 and test mode off, each bit from a kit inverter
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbiten test_en ctlen vdd 0 register_bit
xbitclr test_clear ctlclr vdd 0 register_bit
xbitpower en ctlpower vdd 0 register_bit
vctl0 ctl0 0 {vdd}
vctl1 ctl1 0 {vdd}
vctl2 ctl2 0 0
vctlen ctlen 0 {vdd}
vctlclr ctlclr 0 {vdd}
* en high: the IP is awake
vctlpower ctlpower 0 0
