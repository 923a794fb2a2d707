* naikor replica: vb2 against the headroom of the DAC's irep sources, DC at codes 0, 4 and 7
.include benches/lib/naikor_bench.spice
.include build/netlist/naikor_bias_dac.spice
.include build/netlist/naikor_core.spice

vdd vdd 0 dc {vdd}
xiref iref 0 iref_source
xdac vdd 0 iref code0 code1 code2 test_en vb1 irep vbf vbd naikor_bias_dac
xrep vdd 0 vb1 irep vb2 naikor_cascode_bias

* the core holds vb1's diode (MB1 under MB2); Ls and Ld are shorts at DC
xcore vdd 0 g1 0 vdd vb1 vb2 0 naikor_core

* register inputs through kit inverters, normal mode
xbit0 code0 ctl0 vdd 0 register_bit
xbit1 code1 ctl1 vdd 0 register_bit
xbit2 code2 ctl2 vdd 0 register_bit
xbittest test_en ctltest vdd 0 register_bit
vctl0 ctl0 0 dc {vdd}
vctl1 ctl1 0 dc {vdd}
vctl2 ctl2 0 dc {vdd}
vctltest ctltest 0 dc {vdd}

* a copy of one rep4 unit at that unit's terminal voltages, for its VDSAT; the units are an
* instance array, whose bracketed names ngspice's device probes can't reach
xunit unit_drain iref vdd vdd sg13_lv_pmos w=40u l=2u ng=1 m=1
eunit unit_drain 0 xdac.rep4 0 1

.csparam supply={vdd}
.options method=gear reltol=1e-4
.control
set num_threads=1

* codes 0 and 4
alter vctl0 dc = $&supply
alter vctl1 dc = $&supply
alter vctl2 dc = $&supply
op
let vb2_code0_mv = v(vb2) * 1e3
let vb2_head_code0_mv = (v(vdd) - v(vb2)) * 1e3
echo "vb2_code0_mv = $&vb2_code0_mv"
echo "vb2_head_code0_mv = $&vb2_head_code0_mv"

alter vctl2 dc = 0
op
let vb2_code4_mv = v(vb2) * 1e3
let vb2_head_code4_mv = (v(vdd) - v(vb2)) * 1e3
echo "vb2_code4_mv = $&vb2_code4_mv"
echo "vb2_head_code4_mv = $&vb2_head_code4_mv"

* code 7
* The rep4 units sit behind the widest steering switch and carry most of irep, so they
* leave saturation first. The margin is their VDS less their own VDSAT.
alter vctl0 dc = 0
alter vctl1 dc = 0
op
let vb2_code7_mv = v(vb2) * 1e3
let vb2_head_code7_mv = (v(vdd) - v(vb2)) * 1e3
let irep_source_vds_mv = (v(vdd) - v(xdac.rep4)) * 1e3
let irep_source_vdsat_mv = abs(@n.xunit.nsg13_lv_pmos[vdss]) * 1e3
let irep_source_margin_mv = irep_source_vds_mv - irep_source_vdsat_mv
echo "vb2_code7_mv = $&vb2_code7_mv"
echo "vb2_head_code7_mv = $&vb2_head_code7_mv"
echo "irep_source_vds_mv = $&irep_source_vds_mv"
echo "irep_source_vdsat_mv = $&irep_source_vdsat_mv"
echo "irep_source_margin_mv = $&irep_source_margin_mv"
.endc
.end
