MB1's upper gate bar under the Metal2 minimum area
==================================================

The RF MOS generator puts a Metal2 gate bar at each end of its gate ring, as wide as the cell's
fingers. On a one-finger cell the bar is 0.51 x 0.29 um, and KLayout's deck flagged MB1's upper
bar, which nothing else touches, against the 0.144 um2 of M2.d. The lower bar is part of vb1's
strap. The layout script lengthens the upper bar to 0.475 um, and the dummies' bars lie under
their own Metal2 plates.
