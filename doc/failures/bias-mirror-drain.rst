M1 ran 8 % above its code at code 0
===================================

With MB2 as the plain 70:1 copy of M2 (8 um against 560 um), M1 carried 0.756 mA at
code 0 instead of 0.7 mA at tt, 1.5 % high at code 4 and 1.3 % low at code 7. These
figures come from operating-point runs of the core on the cascoded diode, with ideal
currents in place of the DAC and the replica. MB1's drain sat 44 mV under M1's at code 0.

MB2 works at 0.2 to 0.3 V of VDS because its drain is vb1, while M2 sees about 0.9 V.
DIBL gives MB2 the larger VGS, so its source, and MB1's drain, sit lower than M1's.
Near weak inversion at code 0 that difference is worth 8 % of current. A second error
runs the other way. The model of Ls keeps its 0.66 ohm series loss at DC, and the 2.3 mV
it drops at code 4 degenerates M1 by about 4 %, which MB1 did not see. Widening MB2
alone (12 um) fixed code 0 and left code 7 at -4.7 %.

MB2 is now 16 um, twice the plain copy, and an rppd (RDEG, 70 times the loss of Ls)
sits under MB1. With Ls at 0.55 nH RDEG was 46 ohm, and the bias_chain testbench gave
+3.1, -0.1 and -0.9 % at codes 0, 4 and 7 at tt, within 4.4 % at the other three
corners. The input match later moved Ls to 0.9 nH, so RDEG is now 75 ohm (the schematic
script computes it from Ls). The signoff run of the whole circuit's bias bench gives
+4.0 % at code 0 and -0.9 % at code 7 at tt, within 4.6 % at every locked corner.
