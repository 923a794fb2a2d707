DAC bit-2 fault hidden by the extracted DAC
===========================================

The planted fault tests/cases/dac_bit2_swap.patch swapped the gate labels of the DAC's weight-4
pair in the schematic, and naikor.toml rebuilt the DAC's netlist to plant it. Once the DAC was
drawn and given its layout key, the models configuration simulates its extraction, so a slip in
the schematic alone no longer reaches any bench and the noise row would stay met.

The same slip is now drawn in the layout: MSTEER4's gate drops onto the code2 track and MDUMP4's
onto code2_n, and the fault rebuilds with ``make layout``. On a patched copy, ``signoff sim
signoff/naikor.toml noise --corner ss_hot`` gave 5.19 dB against the 4.5 dB limit (2.80 dB
without the patch), so the noise row still catches it. The whole faults phase of naikor.toml
was not run.
