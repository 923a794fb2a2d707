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

Fix, not made in this revision: stack the pull-down, with the upper device's gate tied to vdd
and the lower one's on en_n. In use the middle node sits near vdd less a threshold, so the upper
device sees only the swing from drain to gate and the lower one under 1 V. Asleep both are on
and pull the gate to vss as now. The asleep current, the wake-up and the ratings must be run
again with it.
