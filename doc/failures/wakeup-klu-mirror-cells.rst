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

With the extracted DAC as well, the deck on the default solver gave these figures
(``signoff sim signoff/naikor.toml wakeup --corner C``, 2026-12-26), beside the base commit's
KLU runs. The wake-up differs by 2.6 ns at most, at ff_cold, where the netlists differ in the
DAC as well as in the solver.

======== ================ ================ ================ =================
corner   wake_ns base     wake_ns now      CPU s base       CPU s now
======== ================ ================ ================ =================
tt       128.42           128.42           180              251
ss_hot   160.53           160.53           199              242
ss_cold  178.95           177.89           196              244
ff_cold  159.47           156.84           201              239
======== ================ ================ ================ =================
