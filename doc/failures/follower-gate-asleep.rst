Follower left on its gate bias while asleep
===========================================

With en low the IP drew 11.30 uA at ff, 1.32 V and 125 C with the folded core
(``signoff sim signoff/naikor.toml powerdown --corner ff_cold --at temp=125``, commit 1fb4a69),
against 0.85 uA at ss_hot, the worst locked corner. The power-down switches cut every bias
current but left the follower's gate on vdd through RG. MF stayed on as a follower of its own
gate, rf_out floated up to about 1.1 V, and the tail MT, with vbf at vss, put its whole off-state
leakage on the supply. Split by block supply (``scripts/asleep_split.py``), the follower drew
9.05 uA of the 11.30 uA.

Pulling the gate down alone was not enough. MGATEOFF (gate_ac to vss on en_n) and MGATEFEED (a
PMOS in series with RG's top, so the pull-down draws no vdd/RG) turn MF off and park rf_out at
35 mV, but MF and MT then leak as a two-device stack, 2.3 uA at that crossing 5 us after en
falls, and the IP drew 4.63 uA. Both devices sit near threshold at ff and 125 C. MT alone leaks
9.7 uA with its gate at vss and 1.32 V across it, and one 80 um MF cell 1.1 uA.

Fix: MTAILON, a 100 um NMOS switch under MT that is on while en is high, makes the stack three
devices deep. MFOL, the tail's reference diode in the DAC, sits on MFOLON, an always-on 1 um
copy of the switch, so the tail current moves by 0.4 %. Settled, the IP now draws 2.69 uA at
ff, 1.32 V and 125 C, of which the follower's supply carries 0.46 uA. The tail pays about 15 mV
of headroom (the detector bench's tail_least_vds_mv at ss_cold went from 301.9 to 287.0 mV).
