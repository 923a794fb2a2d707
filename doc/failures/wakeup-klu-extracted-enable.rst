Wake-up deck stopped by KLU with the enable cell extracted
=========================================================

With the drawn enable cell given its layout key in signoff/naikor.toml, ``signoff sim
signoff/naikor.toml wakeup --corner tt`` (2026-12-26) stopped at its first step after the
operating point with "Timestep too small; time = 2e-13 ... trouble with node vmeter#branch", as
the deck had done at ss_cold before it had a gmin (failures/wakeup-klu-gmin.rst). A gmin of
10 pS in place of 1 pS stopped the same way, and so did a copy whose floating nets in the
enable's extraction (each rppd body, which Magic leaves floating) were tied down through 1 Gohm.
The cause was not found.

On the default solver the deck ran through: 142.11 ns at tt (329.7 CPU s) and 178.95 ns at
ss_hot (508.0 CPU s), against 128.4 and 160.5 ns with the enable cell's schematic, but it had
not finished at ss_cold after the bench's 15 minutes (903.9 CPU s). ff_cold was not run.

Fix, for now: the enable cell is drawn, extracted and signed off in its own configuration, and
the whole amplifier keeps simulating its schematic, with the wakeup deck on KLU as before. Two
things must be settled before its layout key goes into signoff/naikor.toml: a solver setting
that starts the deck at every corner within its time, and the 14 to 18 ns that the drawn cell
adds to the wake-up. The delay nodes' wiring (41 to 54 fF beside each 0.5 pF MIM) is the first
suspect for the latter, but it was not confirmed.

Both were settled later. KLU stopped on a near-zero pivot at MB2's source node (failure
"Wake-up deck stopped by KLU on a small pivot"), and the wiring on the delay nodes did stretch
the start pulse (failure "Start pulse stretched by the enable cell's wiring"). The enable cell's
layout key is back in signoff/naikor.toml.
