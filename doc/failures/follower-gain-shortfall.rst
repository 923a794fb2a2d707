Gain 3.5 dB short with the block-level shunt
============================================

With the shunt sized on the follower's block bench (103 ohm) and Ld at 10 nH, the whole
amplifier's ac bench gave 14.5 dB at tt against the 18 dB target. The gain also fell
from 1.85 to 1.95 GHz, so the tank at d2 was tuned low.

The block bench drove d2 through 100 ohm with no M2 drain, so it saw neither the core's
real output current nor M2's drain capacitance. In the amplifier, the 560 um M2 and the
follower's coupling put d2 near 0.9 pF, and the 95 ohm at d2 was too low for 18 dB.

Ld is now 8 nH, which centres the tank at 1.9 GHz, and the shunt is 197 ohm (rppd
10 x 7.3 um), trimmed in the whole amplifier to 18.05 dB at tt. The signoff run gives
17.5 to 19.3 dB over the four locked corners, inside the 16 to 20 dB window.
