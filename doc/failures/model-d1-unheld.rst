Model's Taylor cascade read with d2 swinging
============================================

The first parameter run took M1's gate swing and the voltage at its drains (d1) from the
core block's ac run with the source driving and only Ld on d2. The composition then gave
a Taylor-cascade gain 1.8 dB above the ac gain at code 4, and C1, the capacitance at d1,
came out negative at codes 1 to 7 (down to -2.1 pF at code 7), at tt on the extracted core
(``python3 model/params.py --corner tt``, 2026-12-24).

With only Ld there, d2 swings about three times as far as in the amplifier, and it reaches
d1 through M2 and the extracted wiring (about 19 fF from each d1 strap to d2). That swing
is not M1's current, so the current split at d1 read from it was wrong in both size and
phase.

The Taylor stages drive a shorted d2, so the run now also records the gate and d1 in the
probe run (current into d2, source silent) and subtracts the share that d2's own swing
puts there. At tt the cascade's gain then lies 0.5 dB above the ac gain at code 4, C1 is
1.6 to 2.9 pF over the codes, and the Eq. 15 intercept at code 4 moved from -7.2 to
-6.7 dBm. The model's gain is taken from the ac composition, not the cascade, and is
within 0.02 dB of the whole circuit at codes 0, 4 and 7.
