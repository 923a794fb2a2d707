Follower two-tone run read before it settled
============================================

When the model's two-tone runs moved to 100 ns windows, every block run was first read from
50 ns on, since the whole circuit's intercept read from 50, 100 and 200 ns agreed within 0.04
dB. ``make model CORNER=tt`` (2026-12-25) then gave a model intercept of -1.34 dBm against the
circuit's +0.13 dBm, an error of -1.47 dB, outside the 1 dB of the iip3_error row. The follower
run is fed with sine currents that start at full size, and its tt runs made 300 ns long gave
-1.76, -1.33 and -1.32 dBm for pass 0 and -1.15, -0.34 and -0.07 dBm for pass 1, read from 50,
100 and 150 ns.

Fix: the follower runs are 250 ns long and read from 150 ns on, and the core and whole-circuit
runs keep 50 ns. The model then gave -0.30 dBm at tt (error -0.43 dB) and -4.38 dBm at ss_cold
(error -0.10 dB), and the CI run of b1d7db6 gave errors of -0.10 to -0.43 dB at the four
corners.
