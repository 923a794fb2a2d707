Wake-up deck stopped by KLU once the mirror was in the core
===========================================================

With MB1 and MB2 drawn as RF cells in the core, ``signoff sim signoff/naikor.toml wakeup --corner
tt`` (2026-12-26) stopped at its first step after the operating point with "Timestep too small;
time = 2e-13" on rf_in, on the core alone as well as with the extracted DAC. The operating point
had warned of a singular matrix at MB2's internal source node, which floats while asleep between
two devices that are off. Copies of the failing deck with ``gmin=1e-11`` (the wake part then
stopped on Lg's inner node) and with ``rshunt=1e12`` (stopped at once) did not help.

Fix: the deck runs on the default solver. A copy of the failing run without KLU and gmin gave
wake_ns 128.42, the settled gain 17.986 dB and the bias constants within 0.003 ns of the base
commit's KLU run, and 0.0127 uA asleep against 0.0133 uA, at 221 CPU s against 180 s.
