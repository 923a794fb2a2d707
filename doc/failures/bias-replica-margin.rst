Replica margin followed the code
================================

The first replica ran on irep = 5 uA (1 + code), half of MB1's current. Its M2 copy ran
at four times MB2's current density and its M1 copy was one M1 finger. Operating-point
runs at tt, with ideal currents and the core's earlier 280 um M2, put M1's VDS 44, 89
and 109 mV above its VDSAT at codes 0, 4 and 7.

The extra VGS of a narrowed copy grows with its overdrive, so it shrinks toward weak
inversion at code 0, while M1's VDSAT barely moves with code. A larger base in irep
fixes this, because the replica's current then spans a smaller range than M1's. The
first try with a base of two units kept the one-finger M1 copy, which then had to carry
MB1's full current at MB1's gate voltage at code 0. It left triode and vb2 rose to 1.04 V.

irep is now 10 uA (2 + code) from its own units. The M1 copy is four fingers (40 um),
which kept it in triode at 10 to 30 mV at every code in the same runs, and the M2 copy
is 1.3 um for the 560 um M2. The bias_chain testbench gives margins of 105, 95 and
101 mV at codes 0, 4 and 7 at tt, and 95 to 107 mV at the other three corners.
