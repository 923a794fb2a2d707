Power-down bench stalled after en falls
=======================================

Once the follower's gate was pulled to vss while asleep, the ``powerdown`` bench stopped
finishing at tt. signoff's 5-minute time-out ended the run, while the same deck at 125 C took
9 s. Copies of the deck cut at later and later stop times placed the stall 30 to 40 ns after en
falls, where the time step shrank below 1 ps while MF's gate passed about 0.18 V with rf_out
still held at 0.69 V on the mixer's 5 pF. The same copy with MF's five devices set to rfmode=0
ran through in 3.3 s, so the RF model's non-quasi-static charges in deep cut-off are the cause.
At 125 C the leakage keeps those nodes tied and the solver copes. KLU, trtol=1, gmin=1e-15,
maxord=2 and rshunt=1e12 each stalled the same way. Trapezoidal integration got through at tt
but stalled at ss_cold, about 0.5 us after en falls, once MF's gate had reached vss.

Fix: the bench takes the asleep current from a transient that starts at the operating point
with en low, as the ``wakeup`` bench starts, and the awake current from the supply ramp as
before. Nothing moves in the asleep run, so the solver takes long steps. The run fails unless
the current over its first and second halves agrees within 2 % (plus 1 nA), so a run that did
not start settled can't pass. The figure is now the settled leakage, with none of the creep of
rf_out that the old 4 us wait still carried.
