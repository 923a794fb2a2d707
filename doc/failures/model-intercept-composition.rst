Model's intercept 6.6 dB under the circuit
==========================================

The first model took its third-order term from Eq. 15 through M1 with its Ls feedback, M2
as a current stage and the follower, with each device's Taylor coefficients from DC sweeps
of the blocks. Its intercept at code 4 was -6.88 dBm at tt and -7.36 dBm at ss_cold, while
the whole circuit's two-tone runs gave about -0.2 dBm at tt and -4.6 dBm at ss_cold at
-40 dBm a tone, so the model was 2.8 to 6.6 dB low and put the corners in the wrong order
(Design review of the Naikor plan, R4).

The composition gave the Ls feedback one real strength at every frequency, while the
second-order products that it returns to M1's gate sit at 10 MHz and 3.8 GHz, where the
loop's impedance is far from its 1.9 GHz value. M1's sweep moved its source with the bulk
at vss, so its coefficients carried the body effect. The review found 2.6 dB left at tt
with both of those corrected. Our own block runs then showed two more terms of the same
size that a DC sweep can't see: the core's IM3 current more than doubles when d2 swings
(M2's drain and the wiring from d2 to d1), and the core's products at 3.8 GHz mix in the
follower with the tones.

The third-order term at code 4 now comes from two-tone runs of the core and the follower
in turn, each fed with the other's waveform at d2, and the model bench checks it against
the whole circuit's two-tone run at every corner (row iip3_error). The two-tone runs hold
their step at 2.5 ps, because with the step left to the error control the whole circuit's
intercept moved by up to 2 dB between tolerances (design notes, section "The real-number
model").
