* naikor strong input: device peaks under a 1.9 GHz tone stepped from -20 to +5 dBm, and the gain after it
.include spice/naikor.spice
.include spice/naikor_inductor.spice
.include benches/lib/naikor_bench.spice
.include benches/lib/naikor_normal.spice

* EMF amplitude for P dBm available from 50 ohm: 2 sqrt(2 * 50 * 1 mW * 10^(P/10))
.param a30={2*sqrt(0.1*10**(-3.0))} a20={2*sqrt(0.1*10**(-2.0))} a15={2*sqrt(0.1*10**(-1.5))}
.param a10={2*sqrt(0.1*10**(-1.0))} a5={2*sqrt(0.1*10**(-0.5))} a0={2*sqrt(0.1)} ap5={2*sqrt(0.1*10**(0.5))}
* -30 dBm for 200 ns, each strong level for 100 ns, then -30 dBm again for 300 ns;
* strong_input.py finds the levels from v(amp)
vamp amp 0 pwl(0 {a30} 200n {a30} 200.01n {a20} 300n {a20} 300.01n {a15} 400n {a15} 400.01n {a10}
+ 500n {a10} 500.01n {a5} 600n {a5} 600.01n {a0} 700n {a0} 700.01n {ap5} 800n {ap5} 800.01n {a30})
bemf emf 0 v = v(amp)*sin(2*3.14159265358979*1.9e9*time)
rsrc emf src 50
cblock src rf_in 10p

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(amp) v(rf_out) v(vdd) v(xdut.g1) v(xdut.s1) v(xdut.d2) v(xdut.xcore.g2) v(xdut.xcore.d1_1) v(xdut.xcore.d1_2) v(xdut.xcore.d1_3) v(xdut.xcore.d1_4) v(xdut.xcore.d1_5) v(xdut.xcore.d1_6) v(xdut.xcore.d1_7) v(xdut.xcore.d1_8) v(xdut.xcore.d1_9) v(xdut.xcore.d1_10) v(xdut.xfollow.gate) v(xdut.xdetect.detector_gate) v(xdut.xdetect.hold)
tran 10p 1.1u 0 10p
wrdata strong.txt v(amp) v(rf_out) v(vdd) v(xdut.g1) v(xdut.s1) v(xdut.d2) v(xdut.xcore.g2) v(xdut.xcore.d1_1) v(xdut.xcore.d1_2) v(xdut.xcore.d1_3) v(xdut.xcore.d1_4) v(xdut.xcore.d1_5) v(xdut.xcore.d1_6) v(xdut.xcore.d1_7) v(xdut.xcore.d1_8) v(xdut.xcore.d1_9) v(xdut.xcore.d1_10) v(xdut.xfollow.gate) v(xdut.xdetect.detector_gate) v(xdut.xdetect.hold)
.endc
.end
