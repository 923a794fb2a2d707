Input match moved by the extracted core
=======================================

Lg and Ls were first trimmed again on the schematic core with the RF model (6.5 nH and
0.8 nH), which gave S11 of -18.7 dB and 17.9 dB of gain at tt. With the drawn core extracted,
the same inductors gave S11 of -12.8 dB and 19.4 dB of gain (``signoff sim`` of ``sparam`` and
``ac`` at tt). Sign-off simulates extracted RF
transistors finger by finger, with about a quarter of the schematic's gate resistance, and the
extraction adds the wiring at g1, s1 and each d1. The input's real part fell to about 38 ohm
and the lower loss raised the gain.

We ran ``sparam``, ``ac`` and ``noise`` at tt on both netlists for Lg from 5.5 to 8.0 nH and Ls
from 0.7 to 1.1 nH, and took the pair whose worse S11 was good without giving up noise figure: 7.0 nH and 0.9 nH, with -16.1 dB extracted and -21.5 dB on the
schematic at tt. The shunt was then set to 168 ohm for 18.0 dB on the extracted core, the
figure that the locked rows judge. RDEG in the bias DAC follows Ls and was recomputed.
