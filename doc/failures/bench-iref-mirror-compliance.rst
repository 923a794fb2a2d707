Bench reference mirror off by 10 %
==================================

The power-down mode cuts the iref pin from the reference diode, so the bench's ideal 10 uA
source would drive the pin far below vss. We first gave the bench generator a plain NMOS mirror,
20 x 5 um, fed from the ideal reference. ``signoff sim signoff/naikor.toml ac bias --corner tt``
on a copy of commit bbea12d with only that change (2026-12-25) gave M1 3.886 mA at code 4
against 3.516 mA with the ideal source, and a gain of 18.31 dB against 17.99 dB. The diode sat
at 0.27 V in weak inversion while the pin sat near 0.6 V, and a DC sweep of the generator alone
showed its output moving about 3 % for each 0.1 V at the pin, long channel or not.

Fix: a cascoded mirror (four 20 x 5 um devices), which holds the mirror's drain at its diode's
voltage. The generator then gives 9.99 to 10.10 uA from 0.4 to 0.8 V at the pin at the four
locked corners (DC sweep with ``scripts/blocksim.py``, 2026-12-25), the 10 Mohm's share
included, and the same ``signoff sim`` run gave 3.517 mA and 17.99 dB.
