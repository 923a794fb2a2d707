Start switch too weak at ss_cold
================================

At ss_cold (1.08 V, -40 C) the wake-up took 254 ns against the 200 ns row. Probing the run
showed two causes. First, MSTART (10 um) had only about 0.5 V of gate drive, so it was
barely stronger than RB1. g1 lagged vb1 by 20 to 25 mV through the whole start pulse, and
when the pulse ended g1 was still 20 mV low and relaxed through RB1's 88 ns. Second, boost
came from a NOR fed straight from the second RC node and fell over 25 ns. While it fell, the
pin fed neither the probe nor MREF, the sink lost its current and ref rose 9 mV just as the
bank let go. ref then took 160 ns to return within 5 mV.

Fix: MSTART is 40 um in eight fingers, and pull and boost read the squared taps of their
stages (delay1_b, delay2_b). g1 now follows vb1 within 3 mV while start is high, ref settles
in 58 ns and the wake-up takes 180 ns at ss_cold.

Note that the wide switch ties the RF input to vb1 firmly, so the gain stays about 1 dB low
until start falls. A start pulse stretched by a weak delay buffer (MDELAYB2 at 1 um and
L = 0.5 um) moved the wake-up at ss_hot from 160 to 174 ns.
