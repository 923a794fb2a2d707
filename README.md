# Naikor

Naikor is a 1.9 GHz low-noise amplifier on IHP SG13G2, the receive input of a wireless
microcontroller. It runs from 1.08 to 1.32 V over -40 to 125 C. The amplifier is an inductively
degenerated cascode (M1, M2) with a tuned load, a gain-setting shunt and a source follower into the
mixer. A 3-bit code sets M1's bias current, and a test mode drives a peak detector onto the chip's
analog test pin, so that a DC meter can screen the gain from the step between code 0 and code 7.
A small sequencer, naikor_sequencer, steps the codes for that screen, and a real-number model,
naikor_model, stands in for the amplifier in the chip's own simulations. The datasheet is
doc/datasheet.rst.

```
                                   vdd
                                    |
                              Ld || shunt
                                    |                 naikor_follower
 rf_in --[10 pF board]-- Lg -- g1 [ M1, M2 ] d2 ------[ AC-coupled ]------+---> rf_out
                                |   naikor_core          ^ vbf            |
                                Ls      ^ vb1  ^ vb2     |                v
                                |       |      |         |        naikor_detector --> test_pin
                               vss      |  naikor_cascode_bias    ^ vbd  ^ test_en, test_clear
                                        |      ^ irep    |        |
 iref, code[2:0], test_en ---> naikor_bias_dac ----------+--------+
```

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | RF input on the board side of Lg, behind the board's 10 pF DC block |
| rf_out | output | to the mixer input |
| iref | input | 10 uA reference current, drawn out of the pin; cut from the reference diode while en is low |
| code0, code1, code2 | input | bias code, M1 current I4 (1 + code) / 5, code 4 for normal use |
| test_en | input | test mode: detector biased and switched onto test_pin |
| test_clear | input | discharges the detector's hold node and test_pin at test entry |
| test_pin | analog | the chip's analog test pin, read by the tester's DC meter |
| en | input | enable, high in use; low powers the IP down (beyond the specification) |

The sequencer's ports (clk, rst_n, start, hold[23:0], code_in[2:0] in; code[2:0], test_en,
test_clear, done out) and the model's are in the datasheet.

## Modes

| mode | en | test_en | what the IP does |
|---|---|---|---|
| normal | high | low | amplifies, the detector is off and test_pin is left to the rest of the chip |
| test | high | high | the detector drives test_pin through its transmission gate |
| power-down | low | either | no bias current, rf_out quiet, test_pin left to the rest of the chip |

With en low, the enable cell (naikor_enable) opens the iref pin from the reference diode, holds
the mirror gates at vdd and pulls vb1, vb2 and vbf to vss, and test_en reaches neither the DAC
nor the detector. The follower's gate is pulled to vss and a switch under its tail opens, so
rf_out rests near vss. When en rises, a one-shot in the enable cell pulls the mirror's gate line
and the bias nodes to their levels and closes a start switch across RB1 in the core for about
120 ns, so the gain is back within 200 ns at tt, ss_hot and ff_cold. At ss_cold the gain is
still about 0.5 dB low when the switch opens and creeps up as the mirror's gate line settles on
the generator's current, so the wake-up there depends on the generator and fails 200 ns with an
ideal 10 uA generator (design notes, section "Wake-up"). The sequencer needs no change, since
the tester holds en high through a screen. The wake-up and the asleep current are in the
results below and in the design notes (section "Power-down").

## Results

Every leaf block is drawn, and every locked row is judged with all six extracted: the core and
the follower with each RF cell's fingers folded back into one kit device (`make fold`), the bias
DAC, the replica, the detector and the enable cell as the sign-off extracts them. The figures
come from the sign-off in a CI run on a clean clone of commit d01bd02 on two cores on
2026-12-26 (`env -u HOME CI=true bash .ci/run` under `taskset -c 0,1`, with the lock beside
it), at tt (1.2 V, 25 C, code 4) and at the worst of the four locked corners. Every spec row was
met, every planted fault was caught, and all seven configurations ended in SIGNOFF PASS. The
transistor figures are those of the eight-core run of 1cee6e1 to the digits printed, and the
model's rows moved with its noise, which is now drawn every step.

| figure | tt | worst corner | limit | status |
|---|---|---|---|---|
| gain at 1.9 GHz | 18.11 dB | 17.64 dB (ff_cold) | at least 10 dB | met |
| gain over 30 mismatch samples at tt | | 17.65 dB | at least 10 dB | met |
| noise figure at 1.9 GHz | 2.15 dB | 2.76 dB (ss_hot) | at most 4.5 dB (stretch 3 dB at tt) | met, stretch met |
| noise figure at tt against the budget (beyond the specification) | 2.15 dB | (tt only) | at most 2.4 dB | met |
| largest S11, 1.85 to 1.95 GHz | -16.1 dB | -14.4 dB (ss_hot) | at most -7 dB | met |
| smallest Rollett K, 0.1 to 10 GHz | 39.5 | 34.1 (ss_cold) | at least 1 | met |
| largest abs(Delta), 0.1 to 10 GHz | 0.680 | 0.713 (ss_hot) | at most 1 | met |
| detector step, code 7 less code 0, -25 dBm | 51.6 mV | 47.4 mV (ff_cold) | at least 15 mV | met |
| M1 current at code 0 | 0.724 mA | 0.694 mA (ss_cold) | at least 0.1 mA | met |
| supply power, normal mode, code 4 | 7.04 mW | (tt only) | at most 15 mW | met |
| transient gain of the whole circuit | 17.84 dB | 17.38 dB (ff_cold) | at least 10 dB | met |
| IIP3 of the real-number model | -3.16 dBm | -7.01 dBm (ss_cold) | at least -12 dBm (stretch -5 dBm at tt) | met, stretch met |
| model gain less the circuit's, worst of codes 0, 4, 7 | -0.055 dB | -0.055 dB (tt) | within 0.5 dB | met |
| model intercept less the circuit's two-tone at -40 dBm (beyond the specification) | 0.69 dB | 0.70 dB (ss_cold) | within 1 dB | met |
| sequencer testbench failures / unknown outputs after reset | 0 / 0 | (RTL) | 0 / 0 | met |
| flow: worst slack slow / fast | 0.275 / 0.112 ns | (slow and fast libraries) | at least 0 ns | met |
| supply current with en low (beyond the specification) | 0.012 uA | 2.84 uA (ff, 1.32 V, 125 C) | at most 1 uA at tt, 3 uA at ff, 1.32 V, 125 C | met |
| asleep current as a share of the normal-mode current (beyond the specification) | 0.0002 % | 0.0034 % (ss_hot) | at most 1 % | met |
| wake-up, en to the gain within 0.5 dB (beyond the specification) | 131.1 ns | 164.2 ns (ss_cold) with the bench's mirror generator, 165.3 ns at ss_hot | at most 200 ns | met with the bench's mirror generator, fails 200 ns at ss_cold with an ideal 10 uA generator |

The `sequence` bench (the whole circuit with the sequencer in d_cosim, tt) read every held code
in order with the restore in the same CI run: level_errors 0, code 0 at 397.3 mV and code 7 at
451.1 mV, a step of 53.8 mV. Its 13-clock holds are 1.6 to 2.7 of M1's bias constants, so
these levels are not settled values. The flow's route violations were 0.

The model's intercept now comes from two-tone runs of the core block and the follower block at
-40 dBm a tone, and the model bench checks it against the whole circuit's two-tone run at the
same level (the design notes, section "The real-number model"). The rows marked beyond the
specification are rows of the project's own configuration, signoff/naikor.toml. The
largest input is rated per stress on every sg13_lv device (gate oxide, drain-source conducting
and off, junctions) against the SG13G2 process specification's limits, in normal, test and
power-down modes (datasheet, section "Largest input", `make strong`). At ff_cold_wcs, before the
follower's sleep switches, normal mode held every operating limit to -22.5 dBm and reached no
breakdown to -7.5 dBm, test mode -22.5 and -10 dBm, and power-down -2.5 dBm and 0 dBm or more.
The follower's gate pull-down, which took the RF swing on top of the supply in test mode, is now
a stack under a device with its gate on vdd, and test mode at ff_cold again reaches no breakdown
to -10 dBm (failure note "Follower gate pull-down over its oxide rating in test mode"). Asleep, the present circuit is rated -10 dBm for the operating limits and
-2.5 dBm for breakdown at ff_cold and ff_cold_wcs, set by the start switch's junction on g1 and
MOFFVB1's oxide.

![Gain and noise figure at the locked corners](doc/plots/gain_nf_corners.png)
![S11 at the locked corners](doc/plots/s11_corners.png)

The curves are from `python3 scripts/plots.py -j 6` (the `ac`, `noise` and `sparam` benches
with their sweeps widened, folded extracted core) at commit 97435a0 on 2026-12-25. The datasheet has the test_pin levels, the
two-tone spectrum and the sequencer's layout as well.

Every leaf block is drawn by its own Magic Tcl script from the kit's generators (`make layout`),
and each has its own sign-off configuration, `signoff run signoff/CELL.toml`, which checks DRC,
LVS, the capacitance extraction, one row that the block alone sets and a planted layout fault.
In the CI runs of commit 1cee6e1 on eight cores and d01bd02 on two (2026-12-26) all six ended in
SIGNOFF PASS with these figures:

| block | area | extracted wiring | own row, worst corner |
|---|---|---|---|
| naikor_core | 13,703 um^2 | 875 fF | noise figure of the core alone 2.47 dB at ss_hot (at most 4.5 dB) |
| naikor_bias_dac | 8,584 um^2 | 748 fF | largest code error 0.128 LSB at ss_cold (at most 0.25 LSB) |
| naikor_cascode_bias | 244 um^2 | 18 fF | irep source margin at code 7, 79.2 mV at ss_hot (at least 0) |
| naikor_follower | 8,487 um^2 | 418 fF | loss d2 to rf_out 2.77 dB at ss_hot (at most 3.2 dB) |
| naikor_detector | 6,681 um^2 | 218 fF | test_pin rise, 50 to 250 mV at rf_out, 103.0 mV at ss_hot (at least 15 mV) |
| naikor_enable | 54,804 um^2 | 1,366 fF | bias-node leakage awake 0.234 % at ff, 1.32 V, 125 C (at most 1 %) |
| total | 92,503 um^2 | 3,643 fF | |

![The drawn core](doc/plots/naikor_core_layout.png)

The core, 84.5 x 162.3 um: ten M1 cells in the bottom row with their M2 cells above them, the
mirror's reference MB1 under MB2 at the left end between dummy cells, the start switch MSTART
below RB1, CB2 and CDD on top, and a ring of substrate ties round it. The other blocks
(`make layout-png`):

![The bias DAC](doc/plots/naikor_bias_dac_layout.png)
![The replica](doc/plots/naikor_cascode_bias_layout.png)
![The follower](doc/plots/naikor_follower_layout.png)
![The detector](doc/plots/naikor_detector_layout.png)
![The enable cell](doc/plots/naikor_enable_layout.png)

The enable cell is the largest because its one-shot's long rppd resistors are drawn straight.
The top level, with Lg, Ls and Ld lumped and the wires between the blocks estimated, stays
hand-written SPICE.

signoff's own extraction gives each RF finger a device of its own, and the kit's RF model adds
its 40 ohm gate resistance and its substrate network once an instance and more gate charge to
devices of fewer than three fingers. Folded into ten 7-finger and ten 6-finger devices, as the
layout draws them, the core runs at about a third of the CPU, with 0.5 to 0.8 dB more gain and
0.03 to 0.12 dB more noise figure than finger by finger. Lg was re-trimmed to 7.5 nH so that
both netlists keep S11 near -15.5 dB at tt. `make signoff-netlist` runs the RF benches at the
four corners and the detector, function and model benches at tt on signoff's own extraction.
Its run at commit 7f32dfa (15.9 min with six jobs) met every row, with a gain of 17.66 dB, a
noise figure of 2.09 dB, S11 of -15.4 dB, a detector step of 51.1 mV and a model intercept of
+0.02 dBm at tt. The schematic core carries the drawn
junctions and pre_layout=0 and tracks the folded core's gain within 0.16 dB at every corner
(design notes, sections "The folded core" and "The schematic core as drawn").

The figures at every locked corner on both netlists, the sizing sweeps, Eq. 8 and Eq. 15 against
simulation at the locked corners, the two-tone runs, the crossings outside the locked corners,
the mismatch runs, the model and the sequencer are in doc/design_notes.rst. The reviews' findings
and what covers each are in doc/design_review.rst, and each design failure met on the way has a
note in doc/failures/.

## Set-up and use

Two commands, from the project's root on a fresh machine:

    bash .ci/run     # installs what it uses, runs the tests, builds every netlist, every layout and the folded extractions, the flow and the d_cosim image, signs off every configuration
    make test        # installs the Python packages and runs the calculator, model and flow-script tests

The sign-off needs `signoff`, the project's sign-off command, on PATH, with ngspice (with its
ivlng library for d_cosim), xschem, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under FLOW_HOME, KLayout's Python module under `$PYTHON_EXE` and the IHP
SG13G2 kit under PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off.
CI runs seven configurations, one for each drawn block and naikor for the whole amplifier, and
prints signoff/pending after the run.
CI's budget is 150 CPU minutes, 100 minutes on two cores and 40 on eight, and with every block
extracted CI is over its CPU line. The clean-clone run of commit d01bd02 on two cores
(`env -u HOME CI=true bash .ci/run` under `taskset -c 0,1`, 2026-12-26) took 98.2 min and
185.2 CPU minutes, and that of commit 1cee6e1 on eight cores (`taskset -c 0-7`) took 49.4 min
and 190.4 CPU minutes. The eight-core length of d01bd02 was not measured. The cause is
the follower's tail, whose 110 extracted fingers are not yet folded (design notes, section
"Cost budget"), and the open lines are in signoff/pending. The longest runs are the `model`
bench (about 15 min a corner), the `sequence` bench (about 25 min at tt), the `detector` bench
(about 10 min a corner) and the `wakeup` bench (about 4 min a corner).

While working, one bench runs at one locked corner with `make sim BENCH=ac CORNER=tt`, which
calls `signoff sim`. A deck that sign-off doesn't list, or a crossing such as ff_cold_wcs, runs
with `make block BENCH=benches/ac.sp CORNER=ff_cold_wcs` (add SCHEMATIC=1 for the schematic
core). `make layout` draws every block into build/layout, `make extract` writes signoff's
extraction of the core and the follower, `make fold` folds those into the netlists that the
sign-off simulates, `make extract-blocks` extracts the other drawn blocks, and `make rules`
measures LU.b and the wide-metal spacing on every block. `make signoff-netlist` runs the RF
and tone benches on signoff's own extraction, and `make core-gap` splits the gain between the
schematic and the folded core by part. `make model
CORNER=ss_cold` runs the model's bench at one corner, `make logic` the sequencer's testbench
and reset test, `make flow` the stock OpenROAD flow on the sequencer into build/flow, and `make
sequence` the whole circuit with the sequencer in d_cosim (after `make cosim`). `make
sweep-cells`, `make sweep-m1`, `make sweep-w2`, `make eq8-corners`, `make noise-parts`, `make
twotone-corners`, `make crossings`, `make mismatch-bias`, `make mismatch-dac_codes`, `make
mismatch-detector` and `make detector-start` repeat the runs of the design notes, outside CI. The last six take from ten
minutes to three hours of CPU and run JOBS ngspice jobs side by side (4 unless set). `make
plots` redraws the datasheet's curves after a sign-off run, and `make wake-modes` runs the
power-down mode changes of the design notes (about 45 min of CPU).

| folder | contents |
|---|---|
| xschem | the six leaf cells, drawn by hand, netlisted by `make netlist` |
| layout | one Magic Tcl script a block, and the drawing procs that they share |
| spice | the top level `naikor` and the lossy inductor |
| rtl | the test sequencer naikor_sequencer |
| model | the real-number model naikor_model, its parameter script, its bench and its testbench |
| flow | the stock OpenROAD flow's configuration and SDC for the sequencer, and its run script |
| benches | ngspice decks, one per group of rows, the d_cosim wrapper and the bench-side models |
| naikor_rf | noise figure, IIP3, S-parameter and cascade calculators (numpy, scikit-rf) |
| scripts | block runs, sweeps, crossings, mismatch, plots, the datasheet's table, the layout rules and picture, the fold of the extracted core, the bench set on signoff's own extraction, the schematic-to-layout gain split and the CI cost watch |
| signoff | the sign-off configurations (the whole amplifier and each drawn block), the locked corners for the blocks, the project's copy of the limits and the pending list |
| tests | calculator, model, rules and flow-script tests, the sequencer's testbench and reset test (tests/logic), their cases and the planted faults |
| doc | the datasheet, design notes, design review, failure notes and plots |
