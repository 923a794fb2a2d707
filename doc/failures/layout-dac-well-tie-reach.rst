DAC units out of reach of a well tie
====================================

The DAC's unit sources were first drawn as single 40 um fingers in one row, with the n-well tie
along the row's lower edge. KLayout's deck flagged 41 places against LU.a, which asks for every
part of P+ in an n-well to lie within 20 um of a well tie. The middle of a 40 um finger is 20 um
from either end, so no tie above or below the row can reach it, and the small PMOS beside the
row were over 20 um from the lower tie as well.

We first drew each unit as two 20 um fingers (w=40u ng=2), which passed DRC but doubled the
DAC's leakage asleep (failure note dac-unit-fingers-leakage). The units are single 40 um
fingers again, and well-tie columns stand in the row at both ends and after slots 5, 11 and 17,
placed symmetrically so that the common centroid holds. A tie ring runs inside the well's edge.
