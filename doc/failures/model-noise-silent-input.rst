Model noise frozen with a silent input
======================================

The model drew its noise in the block that recomputes rf_out on a change of rf_in, code or
en. Writing a real the value that it already holds raises no event, so with rf_in held at
0.0 that block ran once and rf_out kept one noise sample for the whole run. A chip testbench
of the receiver's noise floor with no signal would have seen no LNA noise at all. The model's
own testbench and the sequencer's testbench always drove a tone, so no run had shown it.

The check in tests/test_naikor_model.py drives rf_in every 10 ps at code 4 (gain 8, c3 -400,
a 3 dB noise figure) and compares the mean square of rf_out over 200 ns with
gain^2 (F - 1) k T0 R / (2 x 10 ps). On the old model (``python3 -m pytest
tests/test_naikor_model.py -k noise``, 2026-12-26) it read 30.3 % with rf_in held at 0.0,
one sample squared, and 99.7 % with a 0.1 uV tone. The check also takes the mean square of
the step-to-step change, which is twice the power when every step has a fresh sample. With
the tone it read 1.22 times the power on the old model: a draw came only where the time since
the last draw reached 0.01 ns, and the difference of two real times in ns fell short of it by
rounding at 38.6 % of the steps, so samples were held over about 1.6 steps.

Fix: the noise has a clock of its own, which draws a fresh sample every SAMPLE_STEP_NS while
en is high and the code is known, and recomputes rf_out with it. Changes of rf_in recompute
rf_out with the present sample. The same check then read a power of 100.6 % in both cases and
a step-to-step change of 1.99 times the power.

At tt (``signoff sim signoff/naikor.toml model logic --corner tt``, 2026-12-26, every block
extracted) the model's intercept then read -3.16 dBm against its block passes' -3.19 dBm and
the circuit's -3.85 dBm, an error of 0.69 dB (0.52 dB in the CI run of 1cee6e1, where the
reading lay under the block passes), and its gain error -0.055 dB. The sequencer's testbench
gave 0 failures and the reset test 0 unknowns. The noise clock raised the sequencer
testbench's CPU at tt from 11.5 to 28.8 s, and the logic bench and its planted fault each run
it once.
