Input match missed with the hand-sized inductors
================================================

The first whole-amplifier S-parameter run at tt, with Lg = 8.44 nH and Ls = 0.54 nH from
the Eq. 8 sweep, gave S11 of -9.3 dB at 1.95 GHz. The input resonated near 1.67 GHz and
its real part was 36 ohm.

The sweep took Cgs1 from an AC run of M1 alone with its drain held (0.78 pF). In the
amplifier the gate also sees the degenerated source, the gate wire load, RB1 and the
10 pF board block in series, which together act as about 1.05 pF. The real part falls
short because wT Ls with that capacitance is about 25 ohm, not 40.

Lg and Ls were trimmed in the sparam bench to 6.5 nH and 0.9 nH. S11 is now -17.9 dB at
worst across 1.85 to 1.95 GHz at tt and -15.6 dB at ss_hot. RDEG in the bias DAC follows
Ls and was recomputed.
