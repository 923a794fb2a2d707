Start switch junction forward biased asleep
===========================================

The power-down rating of the present circuit (``python3 scripts/strong_input.py run powerdown
ff_cold`` and ``ff_cold_wcs``, commit c2db849, 2026-12-26) fell from 0 dBm or more to -10 dBm
for the operating limits and -2.5 dBm for breakdown. With en low the input is unmatched and M1
is off, so g1 swings about vss with the full tone. The start switch MSTART, added in the core
for the wake-up, puts an N+ diffusion on g1, and from -5 dBm its junction to the substrate is
forward biased by 0.52 V on each negative peak, against the 0.4 V taken as the operating limit.
At 0 dBm MOFFVB1, which holds vb1 at vss through RB1's far end, has 1.80 V from drain to gate,
over the 1.65 V oxide bound.

Cause: a device on the RF input that is off while asleep still brings its junction to a node
that swings below vss, and the bias pull-down sees the swing through RB1 and MSTART.

Fix, not made in this revision: weigh the junction against the clamp that the datasheet costs
(an antiparallel pair at g1 limits the swing for both), or move MSTART's g1 side into a device
whose junction sits on vb1's side. The ratings must be run again with it.
