Follower coupling capacitor lost 11 % of the d2 swing
=====================================================

The first follower had a 2 pF coupling capacitor (CC) and a 19 kohm gate bias resistor.
An AC run of the follower on its bench loads gave 0.89 from d2 to the far side of CC
and 0.70 from d2 to rf_out, against the 0.8 we had assumed.

The capacitances that the operating-point printout gave for the 400 um follower
(about 90 fF of gate capacitance) are far too small. Driving the gate in an AC run
with the source held shows about 450 fF, which is close to 1.1 fF per um of width,
the same as M1. Bootstrapped by the follower, the gate still loads CC with about 220 fF.

CC is now 5 pF (58 x 58 um) and the bias resistor 7.9 kohm, which keeps the
high-pass time constant at 40 ns. The loss across CC is 4.5 % and the gain from d2 to
rf_out is 0.745 at tt. The shunt was raised from 95 to 103 ohm on the block bench, and later trimmed in the
whole amplifier (see the note on the gain shortfall).
Gate capacitances for sizing are now taken from AC runs, never from the operating-point printout.
