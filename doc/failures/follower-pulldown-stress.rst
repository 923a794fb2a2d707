Follower gate pull-down over its oxide rating in test mode
==========================================================

The per-stress rating of the present circuit (``python3 scripts/strong_input.py run test
ff_cold``, commit c2db849, 2026-12-26) found a new limiting device. MGATEOFF, the NMOS that pulls
the follower's gate to vss while asleep, has its gate at vss in use and its drain on gate_ac,
which rests at vdd through RG and carries the d2 swing through CC. At ff_cold in test mode its
drain-gate voltage is 1.43 V at -30 dBm, 1.68 V at -20 dBm (over the 1.65 V oxide bound) and
2.24 V at -10 dBm, where its drain-source voltage off (2.24 V) also passes the 2.0 V breakdown
of sg13_lv. Before the pull-down was added, test mode was rated at -10 dBm for breakdown, with
M2 as the first device over.

Cause: a single switch from an RF node that rests at the supply to vss takes the whole supply
plus the swing across its oxide and its channel.

Fix: the pull-down is stacked. MGATECASCODE (0.5 x 0.13 um, gate on vdd) sits between gate_ac
and MGATEOFF, whose gate stays on en_n. In use the middle node (gate_stack) rests near vdd less a
threshold, so the cascode sees only the swing from drain to gate and MGATEOFF under 1 V. Asleep
both are on and pull the gate to vss as before. The same strong run on the stacked schematic
(``python3 scripts/strong_input.py run test ff_cold --core build/folded/naikor_core.spice -- -20
-10``, 2026-12-26, 832 CPU s) puts neither device among the worst: the largest drain-gate
voltage is MGATEFEED's 1.37 V at -20 dBm and 1.45 V at -10 dBm, the largest off drain-source
voltage is 1.32 V, and test mode is again rated at -10 dBm for breakdown. M2's on-state
drain-source voltage (1.320 V at -20 dBm) still limits the operating rating to -30 dBm, as it
did before the pull-down. The drawn follower's loss row is unchanged to four digits.
