Wake-up deck stopped by KLU at its first step
=============================================

The ``wakeup`` deck first ran with ``.options klu``, since KLU had halved the CPU of a slice of
the whole circuit. ``signoff sim signoff/naikor.toml wakeup --corner tt`` (extracted core,
2026-12-25) ran through and gave 651.6 ns. The same deck at ss_cold, ss_hot and ff_cold on the
schematic core (``--schematic``, 2026-12-25) ran at ss_hot but stopped at ss_cold and ff_cold at
its first step after the operating point, with "Timestep too small; time = 2e-13" on the
detector's bias node (bias_gate) at ss_cold and on rf_in at ff_cold. The operating point had
needed dynamic gmin stepping, with a singular-matrix warning on the series switch's PMOS.

Fix: the deck runs on the default solver. A copy without the KLU line ran through at ss_cold on
the schematic core (``python3 scripts/blocksim.py`` on 2026-12-25, wake_ns 748.4). We did not
find which element KLU trips on, so KLU stays out of the decks that start from an operating
point with en low until it has been qualified there.
