Wake-up deck stopped by KLU on a small pivot
============================================

The wake-up deck had stopped on KLU at its first step after the operating point since MB1 and
MB2 became RF cells in the core, and again with the enable cell extracted, whatever the gmin
(failures "Wake-up deck stopped by KLU once the mirror was in the core" and "Wake-up deck
stopped by KLU with the enable cell extracted"). A copy of the tt deck run to 3 ns
(2026-12-26) showed the chain. KLU warned of a singular matrix at the core's mirror_source,
MB2's source node, which floats asleep between two devices that are off and sees little more
than gmin. KLU took that node's near-zero pivot at its default relative threshold of 1e-3, and
the first step then failed on vmeter's branch ("Timestep too small; time = 2e-13 ... trouble
with node vmeter#branch"). The default solver, which picks its pivots differently, gave no
warning.

Copies of the 3 ns deck with other settings:

================================== ====================================================
options after ``klu``              first step
================================== ====================================================
gmin=1e-12                         stopped (vmeter's branch)
method=trap                        stopped
abstol=1e-11                       stopped
abstol=1e-10                       ran, singular warning stays
itl4=100                           stopped
pivtol=1e-10                       stopped
reltol=1e-3                        ran, singular warning stays
pivrel=0.1                         ran, no singular warning
================================== ====================================================

Fix: the deck runs with ``klu pivrel=0.1``, which only changes how KLU chooses its pivots. At
tt on the same netlists it gave the default solver's figures to the last digit printed (wake_ns
142.63, asleep 0.011474 uA) at 322 against 374 CPU s.

That was still well over the 180 s that KLU took before the RF mirror cells, so the deck runs
at reltol 1e-3 as well, where the 20 ps step limit sets most steps. Against the default solver
at tt on the same netlists (2026-12-26) it gave the same wake_ns (131.05 ns), the bias
constants within 0.002 ns, the settled gain 0.048 dB lower, the isolation 0.13 dB lower and
0.0123 against 0.0115 uA asleep, at 227 against 372 CPU s. reltol 3e-4 gave the same wake_ns at
tt and ss_cold and read the asleep current closer (0.0110 uA at tt), but took 926 CPU s at
ss_cold, so it was not kept. At ss_cold, where the true asleep current is a few tenths of a nA,
the deck at 1e-3 reads -0.0006 uA against 0.0002 uA at 3e-4. The asleep current row belongs to
the powerdown bench, which has no tone and averages over 0.5 us.
