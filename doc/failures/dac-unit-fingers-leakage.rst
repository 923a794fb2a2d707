Two-finger DAC units leaked past the asleep limit
=================================================

With every DAC unit drawn as two 20 um fingers (w=40u ng=2 in the schematic), ``signoff sim
signoff/naikor.toml powerdown --corner ff_cold --at temp=125`` (2026-12-26) gave 3.03 uA asleep
against the 3 uA of the powerdown_current_hot row, where the base commit gave 2.85 uA. A copy of
the run split by block (scripts/asleep_split.py) put the rise in the DAC's own supply, 360 nA
against 179 nA. The same deck with the DAC's schematic netlist in place of its extraction, still
at ng=2, gave 361 nA, so the change of fingers caused it and not the wiring.

Fix: the units are single 40 um fingers again, with well-tie columns in the row for LU.a
(failure note layout-dac-well-tie-reach). The same run then gave 2.846 uA.
