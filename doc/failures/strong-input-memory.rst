Strong-input run killed for memory
==================================

The first ``benches/strong.sp`` run at ff_cold (``scripts/blocksim.py benches/strong.sp ff_cold``
with the extracted core, 2026-12-25) kept every node of the circuit, since its control section
had a ``wrdata`` but no ``save``. At a 5 ps step over 1.1 us that grew to 18.9 GB, and the kernel
killed ngspice at 677 ns of simulated time, after 50 min of CPU, with no figure printed.

Fix: the deck saves only the 20 nodes that scripts/strong_input.py reads. It also runs on KLU
with a 10 ps largest step, which still gives 52 points a period for the peaks.
