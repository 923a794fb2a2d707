Sequence bench shortened below its window
=========================================

To try the ``sequence`` bench's plumbing quickly, we first ran it with a hold of 2 clocks
(a development copy of the sequencer compiled with HOLD = 2, and
``signoff sim signoff/naikor.toml sequence --corner tt --schematic --at hold_clocks=2`` on
2026-12-24, 6.5 min of CPU). The bench reads each code in a window of the last 2 clocks of
its hold, so every window spanned the whole hold and caught the step from the code before.
All eight codes were counted missing (level_errors = 8). The levels were also not the
detector's, since 40 ns is well short of its settling after the clear: code 0 read 264 mV,
against about 400 mV in the ``detector`` bench.

Fix: the bench holds each code for 13 clocks (260 ns), which leaves the 2-clock window 11
clocks after the code step, and a shortened run must keep at least 3 clocks a hold. The
check itself was right to fail, because a window that holds a code step is not a reading of
one code.
