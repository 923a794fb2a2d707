Asleep operating point at ss_cold with every block extracted
=============================================================

With every block drawn and extracted, the ``powerdown`` bench at ss_cold (1.08 V, -40 C) ran
past its time-out in the CI run of commit d1221e8 on six cores (2026-12-26), and the
``powerdown_share`` row had no value there. Its second run, which starts asleep from the
operating point, found none: dynamic gmin stepping, true gmin stepping and source stepping all
failed, and the transient then crawled. MB2's source in the core, now an RF cell beside M1,
floats asleep between MB1 and MB2 with both gates at vss and sees little more than gmin. The
same node had stopped the wake-up deck on KLU at its default pivot threshold (failure note
"Wake-up deck stopped by KLU on a small pivot").

Fix: the deck runs on KLU with a pivot threshold of 0.1. At ss_cold it then took 31 s of CPU
and gave 0.00021 uA asleep. At tt, ss_hot, ff_cold and ff_cold at 125 C (``signoff sim
signoff/naikor.toml powerdown`` on a copy of commit c4e143b with the new options, 27 s of CPU a
corner) it gave the default solver's figures of the CI run to the printed digits: 0.012116,
0.19448, 0.0079404 and 2.8431 uA asleep against 0.0121155, 0.194483, 0.00794041 and 2.84307 uA,
with the same normal-mode currents.
