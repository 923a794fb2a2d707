Via areas too small for a cut
=============================

The first draw of the mirror column left RDEG's upper end apart from MB1's source, and LVS
found one net more in the layout than in the schematic. The Via2 between the Metal3 strap and
RDEG's Metal2 bar had been painted 0.19 um tall, the size of the cut itself. Magic makes a cut
only where the via area holds the cut and its 5 nm border, so no cut reached the GDS. Every via
area in the layout scripts is now at least 0.2 um on a side, and the dummies' Via1 pads are
0.26 um.
