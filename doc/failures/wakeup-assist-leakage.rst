Wake-up assist leaked past the asleep budget
============================================

With the wake-up assist in the enable cell the IP drew 3.35 uA asleep at ff, 1.32 V and
125 C, against the 3 uA row (powerdown bench, ``--at temp=125``, 2026-12-26). Without the
assist it had drawn 2.69 uA. An operating point of the bench with en low, reading every
enable-cell device's drain current, put the extra 0.64 uA in three groups. The logic's
off pull-ups leaked about 0.22 uA. MBANKTIE and MPROBETIE each held a node at vdd with a
wide minimum-length NMOS path below it (the sink switch and MPULLREF from the bank, the 8 um
pin switch from the probe to the pin near 0 V), about 0.35 uA together. The vb1 and vb2
pull-ups added 0.08 uA.

Note that a longer L does not help the NMOS here. A 1 um NMOS at VGS = 0 leaks 7 nA at
L = 0.13 um and 46 nA at L = 0.5 um in this corner, while the PMOS falls from 15 nA to
1.4 nA. Two NMOS in series leak about a fifth of one.

Fix: the sink switch, MPULLREF and the NMOS of the pin switch to the probe are each two NMOS
in series, and that pin switch is otherwise the size of MREFN and MREFP. The vb1 and vb2
pull-ups use L = 0.26 um at twice the width, the NOR gates' PMOS use L = 0.5 um and the delay
buffers' PMOS L = 0.26 um. MDELAYB2 keeps 2 um, because it drives the 43 kohm third stage
and a weaker pull-up stretched the start pulse by 15 ns at ss_cold. The IP now draws
2.84 uA asleep in that corner.
