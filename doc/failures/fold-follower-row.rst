Follower row folded into one device
===================================

The follower's MF is five RF cells of eight fingers on the same three nets (vdd, gate,
rf_out). Magic extracts all 40 fingers with the same nets and does not say which cell a finger
came from, so scripts/fold_rf.py grouped them as one device and stopped: "X2 and its 7 other
fingers: junctions 2.12e-11 m2 ... against the kit's 1.82e-11 m2" (2026-12-26). A first split
into chunks of eight in netlist order failed the same check, because each cell's two end
diffusions landed in arbitrary chunks. One 40-finger device would also have carried the kit's
40 ohm gate resistance once instead of five times in parallel.

Fix: the fold now splits a group into the fewest equal cells whose summed junctions match the
kit's, and gives each folded device an equal share of the group's junctions. The follower
folds into five devices of w = 80 um, ng = 8, and the core's netlist folds as before
(tests/test_fold_rf.py holds a two-cell case).
