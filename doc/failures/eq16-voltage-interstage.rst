First Eq. 16 evaluation predicted -15 dBm
=========================================

The first W2 sweep read Eq. 16 with M1's stage output taken as M2's gate-source voltage,
M1's current divided by M2's source admittance, and vgs1 as the input. It predicted
-14 to -15 dBm at every W2, dominated by the 3 a2 b2 / (2 b1) term, while a two-tone run
of the amplifier at tt gave about +1 dBm.

Two things were wrong. M2 passes M1's current, so its own second-order term cancels at
low frequency once the inverse of its transfer is taken, and only the share lost to C1
at 1.9 GHz remains. And Ls feeds M1's current back into the series-resonant input loop,
with a loop gain wT Ls / (Rs + r) near 0.8, which the open-loop coefficients ignore.

The sweep now treats M2 as a current stage, expanded by series reversion with C1 at
1.9 GHz, and gives M1 the series-feedback coefficients. It predicts -6.6 dBm (Eq. 16,
every term positive) and -4.3 dBm (Eq. 15 with its signs) at the chosen W2, against
-1.1 dBm from the two-tone run. The design notes keep both readings.
