Planted Ls slip that no longer applied
======================================

The planted fault tests/cases/ls_decade_slip.patch types Ls as 9 nH in spice/naikor.spice. When
the estimated wires to g1 and s1 came in, Ls's line became ``xls ls_end vss ...`` and gained
wire lines around it, so the patch's context no longer matched. ``patch`` rejected it, and the
faults check of the clean-clone CI run of b1d7db6 (2026-12-25) failed on it ("1 out of 1 hunk
FAILED"), so naikor ended in SIGNOFF FAIL with every spec row met. The CI run of 4ad6a1e had
already stopped at the same patch, unnoticed, because that run was cut short in its faults
phase.

Fix: the patch was remade against today's top level. On a patched copy, ``signoff sim
signoff/naikor.toml ac --corner C`` at the four locked corners (2026-12-25) gave a gain of 7.13
dB at tt and 6.71 to 7.96 dB at the others, under the 10 dB limit at every corner, so the gain
row catches it. The whole CI was not rerun after the fix.
