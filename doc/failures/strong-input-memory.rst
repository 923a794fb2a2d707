Strong-input run killed for memory
==================================

The first ``benches/strong.sp`` run at ff_cold (``scripts/blocksim.py benches/strong.sp ff_cold``
with the extracted core, 2026-12-25) kept every node of the circuit, since its control section
had a ``wrdata`` but no ``save``. At a 5 ps step over 1.1 us that grew to 18.9 GB, and the kernel
killed ngspice at 677 ns of simulated time, after 50 min of CPU, with no figure printed.

Fix: the deck saved only the 20 nodes that the reader used, on KLU with a 10 ps largest step.
That run had not finished after 126 min of CPU a corner and was stopped. The bench now runs one
level a run from the operating point, 244 ns each, saves only the 55 nodes of the device peaks
(rf_out among them), and takes the peaks with ``meas`` inside ngspice, so only rf_out is
written to a file. The method and the runs are in the design notes, section "Strong input".
