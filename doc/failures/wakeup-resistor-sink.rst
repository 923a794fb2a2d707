Wake-up assist fed from a resistor
==================================

The first wake-up assist pulled ref through a bank of MREF copies with rppd from the bank to
vss. The bank sits at the level where its units share the pulled current, so that current must
be the bank's size times 10 uA. In a scratch deck of the whole IP without a tone (folded core
with a copy of MSTART, ``scripts/blocksim.py`` on 2026-12-25, twelve units and 5 kohm) ref
ended the pulse 3.5 mV low at tt, 13 mV high at ss_hot, 17 mV high at ss_cold and 18 mV low at
ff_cold. The current follows ref's own level, which runs from 0.44 V at ss_cold to 0.78 V at
ff_cold, and the kit's rppd corners add to it. The rest then settled with MREF's constant, and
M1's current stayed more than 10 % off for 235 to 335 ns at the three corners.

Fix: the bank is fed with thirteen times the generator's own current, copied from a probe
device that takes the pin during the pulse. The resistor now serves only the short hard pull,
whose error the bank removes.
