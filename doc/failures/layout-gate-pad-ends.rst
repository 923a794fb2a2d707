Unused gate pads of the kit's MOS
=================================

The kit's Magic generator for sg13_lv_nmos and sg13_lv_pmos draws a gate contact with its own
Metal1 and Metal2 pad at both ends of every finger. The first replica joined MREP1's gates at
the lower end only. Each upper pad was then a lone Metal2 island of about 0.06 um2, under the
0.144 um2 of M2.d, and neighbouring Metal1 pads stood 0.08 um apart (M1.b). The same happened
at the lower end of MREP2 and at RDIODE's irep end, where the resistor's own pad is 0.13 um2.

Fix: the replica and the detector join the pads at both ends with Metal1 and Metal2 bars, and
every resistor end that takes a via gets a larger Metal2 pad.
