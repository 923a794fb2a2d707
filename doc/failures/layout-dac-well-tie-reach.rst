DAC units out of reach of a well tie
====================================

The DAC's unit sources were first drawn as single 40 um fingers in one row, with the n-well tie
along the row's lower edge. KLayout's deck flagged 41 places against LU.a, which asks for every
part of P+ in an n-well to lie within 20 um of a well tie. The middle of a 40 um finger is 20 um
from either end, so no tie outside the device can reach it, and the small PMOS beside the row
were over 20 um from the lower tie as well.

Each unit is now two 20 um fingers with its drain in the middle (w=40u ng=2 in the schematic),
and a tie ring runs inside the well's edge, so the farthest P+ is about 11 um from a tie. The
units stay exact copies of each other and of MREF, so the mirror ratios do not move.
