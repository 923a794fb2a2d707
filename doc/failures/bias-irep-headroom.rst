irep units short of headroom at ss_cold
=======================================

With the core's earlier 280 um M2, a replica sized for a 100 mV margin on M1's VDSAT put
vb2 at 0.89 to 0.90 V at ss_cold and code 7. Operating-point runs with ideal currents
left 0.17 to 0.19 V between vdd and vb2, so the irep units would have had less than the
0.2 V they need, before the drop in their steering switches.

vb2 is VGS2 plus M1's VDS, and at -40 C with ss devices and 1.08 V, VGS2 of the narrow
M2 was 0.66 V at 5.6 mA. No replica sizing recovers that, short of giving up margin.

The core's M2 is now 560 um and its VGS2 is about 55 mV lower. The irep steering
switches were also widened to 4 um per unit, which halves their drop to about 13 mV.
The bias_chain testbench at ss_cold and code 7 gives vb2 0.239 V under vdd and 0.226 V
across the irep units. If M2 is narrowed again, this check must be rerun first.
