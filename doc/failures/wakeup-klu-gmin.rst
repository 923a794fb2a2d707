Wake-up deck stopped by KLU at ss_cold again
============================================

With the wake-up assist in the enable cell, ``signoff sim signoff/naikor.toml wakeup --corner
ss_cold --schematic`` (2026-12-25) stopped at its first step after the operating point with
"Timestep too small; time = 2e-13" on vmeter's branch, as the deck did before it had a gmin
(failures/wakeup-klu-first-step.rst). A copy of that run's deck with ``gmin=1e-12`` in place of
1e-15 ran past 0.28 us in its first minute.

Fix: the deck runs with ``klu gmin=1e-12``. A gmin of 1 pS puts about 1 pA on each node at vdd,
against the 60 nA that the asleep reading shows. A copy of the deck without KLU and gmin at tt
on the folded core (``scripts/blocksim.py``, 2026-12-25, 185.7 s of CPU against about 164 s)
gave the same wake-up, 124.74 ns, the bias constants within 0.001 ns, and 0.0612 uA asleep
against 0.0617 uA.
