Wake-up bank switched on its drains
===================================

The bank of MREF copies first had its gates on ref and its drains joined to ref through a
transmission gate. When the gate opened, the drains floated up to vdd, every unit left
saturation and its channel charge grew, and the gates pulled ref up by about 20 mV within
10 ns (scratch deck with ``scripts/blocksim.py`` at tt, 2026-12-25). That is about a third of
the unit current, left to settle with MREF's 117 ns.

Fix: the bank is diode-connected on its own node and only that node is joined to ref, through
MBANKTGN and MBANKTGP. The bank keeps its charge when the gate opens. The gate is 40 um wide,
since at 8 um ref lagged the bank by 13 mV at ss_cold. A copy of the sink mirror with its
switch on the sources lost 20 mV of VGS in the switch at ss_cold and cut the ratio by about
40 %, so the switch sits on the drains (MSINKSW).
