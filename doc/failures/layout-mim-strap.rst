TopMetal1 strap beside the hold capacitor
=========================================

The first strap from the hold node to CH's top plate came down on TopMetal1 just left of the
capacitor and turned into the plate. Its vertical part ran 0.2 um from the MIM edge, under the
0.6 um of MIM.e, and left a 0.6 um notch against the top plate, under the 1.64 um of TM1.b.

Fix: the strap now comes straight down into the plate across its upper edge, as the core's
strap to CB2 crosses its plate's edge.
