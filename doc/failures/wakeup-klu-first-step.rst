Wake-up deck stopped by KLU at its first step
=============================================

The ``wakeup`` deck first ran with ``.options klu``, since KLU had halved the CPU of a slice of
the whole circuit. ``signoff sim signoff/naikor.toml wakeup --corner tt`` (extracted core,
2026-12-25) ran through and gave 651.6 ns. The same deck at ss_cold, ss_hot and ff_cold on the
schematic core (``--schematic``, 2026-12-25) ran at ss_hot but stopped at ss_cold and ff_cold at
its first step after the operating point, with "Timestep too small; time = 2e-13" on the
detector's bias node (bias_gate) at ss_cold and on rf_in at ff_cold. The operating point had
needed dynamic gmin stepping, with a singular-matrix warning on the series switch's PMOS.

Fix: the deck first went back to the default solver, and a copy without the KLU line ran
through at ss_cold on the schematic core (``python3 scripts/blocksim.py`` on 2026-12-25, wake_ns
748.4). The same first-step stop met the model's core two-tone deck at ss_cold, on the bench
generator's cascode gate, and there a gmin of 1 fS (``.options gmin=1e-15``) let KLU start.
With ``klu gmin=1e-15`` the wake-up deck started and ran through at the four corners on the
extracted core (``signoff sim signoff/naikor.toml wakeup --corner C``, 2026-12-25), and every
figure it prints agreed with the default solver's run of CI at 4ad6a1e within 0.01 ns and
0.001 uA, at about half the CPU (8.4 min a corner against 15 to 16). The deck now runs on KLU
with that gmin.
