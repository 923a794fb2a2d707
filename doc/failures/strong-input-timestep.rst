Strong-input runs stopped by a timestep too small
=================================================

The first runs of the stepped form (``scripts/strong_input.py run``, ff_cold_wcs, folded
extracted core, 2026-12-25) stopped with "timestep too small" at the strongest levels. The
power-down run at commit b1f2724 stopped at 3301 ns, 1 ps into the step from -2.5 to 0 dBm, at
rf_in, after 971 CPU s. The same levels again at commit 4ef1335, with each step ramped over one
period, stopped 1.2 ns into 0 dBm at g1. Four 50 ns runs of -2.5 then 0 dBm asleep showed the
cause to be reltol 1e-3 asleep: it stopped within 1.4 ns of 0 dBm with KLU, without KLU, without
gmin 1e-15 and with itl4 = 100, and ran through at reltol 1e-4.

Fix: the power-down mode keeps reltol 1e-4 (the awake modes keep 1e-3, qualified against 1e-4
in the design notes, section "Strong input"), the steps are ramped over one period, and a run
that stops short is rated on the levels it completed, with the table saying where it stopped.

Open: the normal-mode run at commit b1f2724 ran through 0 dBm and stopped 35 ns into +5 dBm at
the follower's gate, after 2985 CPU s. Above 0 dBm awake has no figure of the new form.
