Input match moved by the folded core
====================================

Lg (7.0 nH) and Ls (0.9 nH) were trimmed on signoff's finger-by-finger netlist of the core.
When both configurations moved to the folded core, whose cells are kit devices of 6 and 7
fingers, M1's input capacitance fell by a fifth and its gate resistance rose from about 1.3 to
4.5 ohm. S11 at tt went from -15.6 to -13.0 dB, and at ss_hot, the worst locked corner, from
-13.9 to -11.5 dB. The limit of -7 dB still held, but the match now centred above the band.

We ran ``sparam``, ``noise`` and ``ac`` at tt for Lg from 6.5 to 8.5 nH on the folded core and
from 6.0 to 8.0 nH finger by finger, and for Ls from 0.8 to 1.0 nH on the folded core. Lg = 7.5 nH gives both netlists about -15.5 dB at tt, -13.6 dB (folded) and
-14.3 dB (finger by finger) at their worst corners, for 0.02 dB more noise figure on the folded
core. Ls and the shunt stay as they were. The figures and runs are in the design notes,
section "The folded core".
