Naikor datasheet
================

Naikor is a 1.9 GHz low-noise amplifier for IHP SG13G2, the receive input of a wireless
microcontroller. It is an inductively degenerated cascode with a tuned, shunted load and a
source follower into the mixer, and it runs from 1.08 to 1.32 V over -40 to 125 C. A 3-bit code
sets the input device's bias current. In test mode a peak detector drives the chip's analog test
pin, so that a production tester can screen the gain with a DC meter, and a small sequencer
(naikor_sequencer) steps the codes for it. A real-number model (naikor_model) stands in for the
amplifier in the chip's own simulations.

Block diagram
-------------

::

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
                                        ^
              naikor_sequencer: code[2:0], test_en, test_clear  (clk, rst_n, start, hold, code_in)

M1 is sized for the lowest noise figure at a 50 ohm match, and M2 has its own width and gate
bias, set from the cascaded intercept of the two stages. The gain is set by the rppd shunt
across Ld. M1, M2 and the follower are the kit's RF MOS, drawn as rows of small cells, each
one ng-finger kit device, so that M1's gate resistance is about 4.5 ohm against the 40 ohm that
the kit's model adds to a single instance. Lg, Ls and Ld are lumped inductors outside the drawn
core, with a Q of 10 at 1.9 GHz.

Pins
----

Amplifier (naikor):

========== ========= =================================================================
pin        direction use
========== ========= =================================================================
vdd, vss   supply    1.08 to 1.32 V
rf_in      input     RF input on the board side of Lg, behind the board's 10 pF DC block
rf_out     output    to the mixer input (about 300 fF beside 2 kohm behind 5 pF)
iref       input     10 uA reference current, drawn out of the pin
code0..2   input     bias code, M1 current I4 (1 + code) / 5; code 4 in normal use
test_en    input     test mode: the detector is biased and switched onto test_pin
test_clear input     discharges the detector's hold node and the test pin at test entry
test_pin   analog    the chip's analog test pin, read by the tester's DC meter
en         input     enable, high in use; low powers the IP down (beyond the specification)
========== ========= =================================================================

Sequencer (naikor_sequencer):

========== ========= =================================================================
pin        direction use
========== ========= =================================================================
clk        input     50 MHz clock
rst_n      input     asynchronous reset, active low
start      input     a rising edge begins a screen
hold[23:0] input     clocks that each code is held, set by the tester (0 acts as 1)
code_in    input     the register's bias code, passed to the IP outside a screen
code[2:0]  output    to the IP's code0..2
test_en    output    to the IP's test_en
test_clear output    to the IP's test_clear
done       output    high from the end of a screen until the next start
========== ========= =================================================================

Operating conditions
--------------------

================================= =====================================================
supply                            1.08 to 1.32 V
temperature                       -40 to 125 C
process corners                   tt, ss and ff transistors with bcs and wcs passives
source                            50 ohm, through the board's 10 pF DC block
load                              the mixer input on rf_out, about 300 fF beside 2 kohm
reference current                 10 uA drawn out of iref
sequencer clock                   50 MHz
test tone for the gain screen     -25 dBm available at 1.9 GHz
================================= =====================================================

The specification's rows hold at four locked corners: tt (1.2 V, 25 C), ss_hot (ss, 1.08 V,
125 C, wcs passives), ss_cold (ss, 1.08 V, -40 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs).
The crossings between them were run once outside CI, and the worst of them for the intercept
(ff transistors with wcs passives at 1.32 V and -40 C) is in the design notes.

Electrical characteristics
--------------------------

The table gives each row of the specification at the four locked corners, from the sign-off
(``signoff run signoff/naikor.toml``) in the CI run of commit d01bd02 on a clean clone on two
cores on 2026-12-26. Its transistor figures equal those of the eight-core run of 1cee6e1 to the
digits printed, and only the model's rows moved, with its noise now drawn every step. RF rows
are at code 4 with every block drawn and extracted, the core's and the follower's RF fingers
folded into the kit's ng-finger devices; the kit inverters that stand for the chip's register
outputs in the benches are simulated from their SPICE netlist. "least" and "greatest" span the
corners (for the mismatch row, 30 fixed-seed samples at tt), and "worst" is the side that the
limit bounds. The model's rows come from its block runs at each corner, the sequence row from
the whole circuit with the sequencer in d_cosim at tt, and the logic and flow rows from the
sequencer's RTL and layout. Every spec row of that run was met. With every block as its
schematic (``--schematic``) the gain at tt is 18.27 dB and the noise figure 2.19 dB, against
18.06 and 2.16 dB with the core and the follower extracted and the other blocks still schematics
(``signoff sim`` at tt on 2026-12-26); the ``--schematic`` runs were not repeated with every
block extracted. Earlier, the schematic core's S11 read 5 to 7 dB worse than the drawn core's,
because the layout's wiring capacitance is not in the schematic (design notes, section "The
schematic core as drawn").

.. include:: datasheet_characteristics.rst

.. image:: plots/gain_nf_corners.png

.. image:: plots/s11_corners.png

.. image:: plots/twotone_tt.png

The two-tone spectrum is from ``make twotone`` at tt with signoff's finger-by-finger extraction
(2026-12-24), -30 dBm a tone, and was not redrawn after the wires to g1 and s1, the fold and the
re-trim of Lg came in. The curves above it are from ``python3 scripts/plots.py -j 6`` on
2026-12-25 at commit 97435a0, at code 4 with the folded extracted core, before the start switch
(about 30 fF on g1, 0.07 dB less gain at tt) and were not redrawn after it.

Stretch rows
~~~~~~~~~~~~

The specification adds two stretch rows at tt, which are printed by the sign-off and gate
nothing. Both are met in the CI run of commit d01bd02 (2026-12-26): the noise figure is 2.15 dB
against a stretch of 3 dB, and the model's intercept is -3.16 dBm against a stretch of -5 dBm.
The whole circuit's own two-tone run at -40 dBm a tone lies 0.69 dB under the model there.

Power-down
~~~~~~~~~~

With en low the IP draws almost nothing from vdd, and with en high its gain is within 0.5 dB of
its settled value within 200 ns at tt, ss_hot and ff_cold. At ss_cold the wake-up depends on the
reference generator and fails 200 ns with an ideal 10 uA generator. The figures are from the CI
run of commit 1cee6e1 on eight cores (2026-12-26), at the four locked corners and at ff, 1.32 V
and 125 C (the ff_cold corner run at 125 C), with every block extracted. These rows go beyond
the specification and are held by the project's own configuration.

===================================== ======== ======== =========== ======== ========== ===============
figure                                tt       ss_hot   ss_cold     ff_cold  ff, 1.32 V limit
                                                                             125 C
===================================== ======== ======== =========== ======== ========== ===============
supply current, en high (mA)          5.869    5.724    5.575       6.062    6.159
supply current, en low (uA)           0.012    0.194    0.0002      0.008    2.843      1 at tt, 3 at
                                                                                        ff, 1.32 V,
                                                                                        125 C
en low as a share of en high (%)      0.0002   0.0034   0.000004    0.0001   0.046      at most 1
wake-up, en to gain within 0.5 dB     131.1    165.3    164.2, over 156.3               at most 200
(ns)                                                    200 with an
                                                        ideal 10 uA
                                                        generator
rf_out isolation, en low (dB)         50.1     50.6     50.7        48.1
===================================== ======== ======== =========== ======== ========== ===============

The ss_cold and ff_cold wake-up figures were taken with the bench's cascoded-mirror generator
and depend on the generator by tens of ns, because the gain is still about 0.5 dB from its
settled value when the start switch opens.

The worst asleep current over the crossings is at ff, 1.32 V and 125 C, where the wide RF
devices leak near threshold. Over the other crossings that were run (``signoff sim`` with
``--at``, commit 0bc21f5, before the wake-up assist, which adds about 0.14 uA there) it was
2.55 uA at ff, 1.08 V, 125 C, 0.78 uA at tt, 1.32 V, 125 C and 0.20 uA at ss, 1.32 V, 125 C,
and test_en high changes it by under 0.01 uA.

At wake a one-shot in the IP pulls the reference mirror's gate line and the bias nodes to their
levels and closes a start switch across M1's gate resistor for about 120 ns, so that most of the
gate line's swing no longer waits on the generator's 10 uA (design notes, section "Wake-up"). A
tester that drops and raises en in test mode should wait about 1 us before reading test_pin.
After a sleep long enough for the pin to drain on the tester, test_pin was within 1 mV of its
level 650 ns after en rose (tt, design notes, section "Mode changes").

.. image:: plots/wakeup_corners.png

The curves are from the ``wakeup`` bench at the four locked corners in the CI run of commit
1cee6e1 on eight cores (2026-12-26), drawn by ``python3 scripts/plots.py --corners --wakeup ...`` from its
wakeup.txt files. The gain sits about 1 dB low while the start switch holds g1 on vb1, and
steps to its settled value when the switch opens at tt and ss_hot. At ss_cold and ff_cold it
steps to about 0.5 dB from it and creeps the rest as ref settles.

Reference generator
~~~~~~~~~~~~~~~~~~~

The IP draws 10 uA out of iref. With en low it opens the pin, and at wake it copies the
generator's current into its mirror within the first 100 ns or so, so the generator must meet
these conditions:

=================== ============================================ =====================================
requirement         value                                        why
=================== ============================================ =====================================
compliance          10 uA with the pin down to 0.35 V            the pin settles at 0.40 V at ss_cold,
                                                                 0.47 V at ss_hot, 0.60 V at tt and
                                                                 0.77 V at ff_cold, code 4
pin capacitance     at most 2 pF, the generator's own included   2 pF gave the same wake-up at tt as
                                                                 1 pF
recovery            within 1 % of its final current 30 ns after  the IP copies the current from the
                    en rises, from an open pin with its output   end of the pull phase (30 to 35 ns)
                    at vss                                       onwards
=================== ============================================ =====================================

A generator that needs longer sets the wake-up itself: one whose current came back as
1 - exp(-t / 1 us) from en's edge gave 2288 ns at tt. The compliance figures are operating
points of the whole IP, and the capacitance and recovery runs are deck copies at tt with the
10 um start switch (``scripts/blocksim.py``, 2026-12-25). The recovery figure follows from the
assist's timing and was not swept.

Largest input
~~~~~~~~~~~~~

The largest input is rated on the voltages across each sg13_lv device of the IP, each against its
own limit, in each mode. A 1.9 GHz tone is stepped upwards from -30 dBm in one run from the
operating point, and each level is held for five of the slowest constant of the mode, which is
M1's gate through RB1 in every mode (650 ns in normal mode, 500 ns in test mode at code 7, 550 ns
asleep). The tone then drops to -30 dBm and the gain is read again. The runs are at ff_cold_wcs
(ff transistors, wcs passives, 1.32 V, -40 C), the crossing with the highest supply and the
highest gain, so the largest swing.

The limits are from the SG13G2 process specification, section "Process Control Parameters",
where it gives one:

========================================== ============ ============ ==========================
stress                                     operating    breakdown    from
========================================== ============ ============ ==========================
gate oxide, abs(vgs) and abs(vgd)          1.65 V       1.65 V       VGS bound of the MOS tables
drain-source, conducting (drive > 0.3 V)   1.32 V       2.0 V        highest supply, BVDSS
drain-source, off                          2.0 V        2.0 V        BVDSS at 10 x 0.13 um
junction, reverse                          12 V         12 V         BVNPW, BVPNW
junction, forward                          0.4 V                     no figure
========================================== ============ ============ ==========================

The drain-source figures are for NMOS; a PMOS is held to 2.2 V. The specification rates no
conducting drain-source voltage and no forward bias, so we take the highest supply (against hot
carriers) and 0.4 V. It gives no oxide breakdown either, so its 1.65 V stands in both columns.

The largest levels at which every device stays within its operating limits and at which none
reaches breakdown are:

=========== ================== ================== =============================================
mode        operating limits   breakdown          first level over, device and stress
=========== ================== ================== =============================================
normal      -22.5 dBm          -7.5 dBm           -20 dBm, M2 conducting at 1.366 V; -5 dBm, M2
                                                  oxide at 1.677 V (drain-source 2.053 V at 0 dBm)
test        -22.5 dBm          -10 dBm            -20 dBm, M2 conducting at 1.392 V; -7.5 dBm,
                                                  M2 oxide at 1.651 V
power-down  -2.5 dBm           0 dBm or more      0 dBm, M2 conducting at 1.594 V (d1 below vss,
                                                  so M2 conducts backwards); +2.5 and +5 dBm
                                                  were not run asleep
=========== ================== ================== =============================================

The table above is from the circuit before the follower's sleep switches. On the present
circuit (commit c2db849) test mode at ff_cold, code 7, with 500 ns holds, is rated at -22.5 dBm
for both columns (``python3 scripts/strong_input.py run test ff_cold``, 2026-12-26, 2016 s of
CPU). The follower's gate pull-down MGATEOFF sits with its gate at vss under gate_ac, which
rests at vdd and carries the d2 swing, so its drain-gate voltage is 1.43 V at -30 dBm, 1.68 V
at -20 dBm and 2.24 V at -10 dBm, where its drain-source voltage off (2.24 V) also passes
2.0 V. M2 reaches 1.32 V conducting at -20 dBm as before. The -30 dBm gain after -5 dBm is
0.012 dB under its settled value (19.04 dB) 20 ns after the drop and 0.002 dB under it at
200 ns (failure note "Follower gate pull-down over its oxide rating in test mode"). The
pull-down is now a stack, MGATECASCODE with its gate on vdd over MGATEOFF. Run again in test mode
at ff_cold at -30, -20 and -10 dBm (``python3 scripts/strong_input.py run test ff_cold -- -20
-10``, follower schematic with the stack, folded extracted core, 2026-12-26, 832 s of CPU), the
largest drain-gate voltage is 1.45 V (MGATEFEED at -10 dBm) and no device is off with more than
1.33 V, so test mode reaches no breakdown to -10 dBm again. M2 still passes 1.32 V conducting at
-20 dBm, so the operating rating stays -22.5 dBm from the earlier run. Power-down at ff_cold on the present circuit (550 ns holds, 3589 s
of CPU, 2026-12-26) keeps every operating limit to -10 dBm and reaches no breakdown to
-2.5 dBm. From -5 dBm g1 swings far enough below vss to forward-bias the start switch's g1
diffusion (0.52 V), and at 0 dBm MOFFVB1 has 1.80 V from drain to gate. The -30 dBm gain after
en rises reads 18.06 dB at 200 ns and 17.67 dB at 1000 ns, against a settled 17.50 dB at ff_cold
in the ``wakeup`` bench. At ff_cold_wcs the present circuit gives the same ratings asleep
(-10 and -2.5 dBm, 3745 s of CPU), with the gain of the -30 dBm tone at 19.42 dB 200 ns after en
rises and 19.14 dB at 1000 ns, against 19.22 dB settled. So the start switch's junction on g1
and MOFFVB1 now set the power-down rating, below the earlier 0 dBm. The normal-mode run at
ff_cold on the present circuit did not finish in time for this revision.

The -30 dBm gain after the strongest level run in test mode (-5 dBm, code 7) is within
0.001 dB of its settled value (20.560 dB) from 20 ns on. In normal mode, after -7.5 dBm (the
breakdown rating) held in a run of its own, it is 0.005 dB under its settled value (19.222 dB) 20 ns after the drop and
0.001 dB under it at 400 ns. After a 0 dBm tone with en low, en rising with the -30 dBm tone
gives 0.61 dB under the settled normal-mode gain (19.222 dB) 600 ns later, 0.10 dB at 800 ns and
0.02 dB at 1000 ns. That run was before the wake-up assist, when the wake-up to within 0.5 dB
took 583 ns at ff_cold; with the assist it is 159.5 ns there (table above), and it was not run
at ff_cold_wcs.
The oxide figure at -7.5 dBm in test mode passes 1.65 V by 1 mV, within the 6 mV that the
solver's tolerance moves a peak, so that rating has no margin either way.

In normal mode (code 4) the cascode M2 sets both ratings. Its drain sits on vdd through Ld and
its source near 0.2 V, so it conducts with 1.15 V across it before any signal. The detector's
input device MD, which set the earlier rating, now rests with 0.53 V from drain to gate and
reaches 0.89 V at 0 dBm. The worst device is M2 in every column below, and "logic" is the
bias DAC's code inverter, which holds the supply on its oxide at every level:

========== ============ ============ ============ ============
level      vds on       abs(vgd)     vds off      forward
(dBm)      (V)          (V)          (V)          (V)
========== ============ ============ ============ ============
-30        1.151        1.320 logic  1.320 logic  0.005 M1
-25        1.228        1.320 logic  1.320 logic  0.012 M1
-22.5      1.287        1.320 logic  1.320 logic  0.019 M1
-20        1.366        1.320 logic  1.320 logic  0.027 M1
-10        1.791        1.497        1.793        0.121 M1
-7.5       1.839        1.595        1.863        0.169 M1
-5         1.834        1.677        1.931        0.229 M1
-2.5       1.531        1.738        1.991        0.300 M1
0          2.051        1.788        2.053        0.377 M1
========== ============ ============ ============ ============

No abs(vgs) passes 1.321 V and no reverse junction voltage 2.6 V at any level. The run stopped
35 ns into +5 dBm (failure note "Strong-input runs stopped by a timestep too small"), so normal
mode has no figure above 0 dBm.

With en low the IP is rated at -2.5 dBm, so a transmitter burst of 0 dBm on rf_in takes M2 past
an operating limit. At 0 dBm asleep the input is unmatched and M1 is off, so g1 swings far enough to
pull d1 below vss, and M2 conducts backwards with 1.59 V across it, while no device comes near
breakdown (1.61 V off, 0.32 V forward at d1). A clamp at g1 costs little. In a bench copy with an
antiparallel pair of diode-connected NMOS (10 x 0.13 um each) across RB1, from g1 to vb1, the
noise figure at tt is 2.154 dB against 2.160 dB, S11 at 1.9 GHz -17.93 dB against -18.21 dB
(worst in band -15.58 against -15.56 dB) and S21 14.42 against 14.45 dB (``noise`` and
``sparam`` at tt). Whether that clamp lowers M2's stress asleep was not run.

The runs are ``make strong MODE=... CORNER=ff_cold_wcs LEVELS=...`` (``scripts/strong_input.py
run``) on the folded extracted core, on 2026-12-25, at commits b1f2724 (normal mode, and power-down up to -2.5 dBm),
4ef1335 (power-down from -2.5 dBm) and 7aa8071 (test mode, power-down at 0 dBm), with the same
circuit at all three. The method and the CPU of each
run are in the design notes, section "Strong input".

Production test
---------------

The gain is screened from the step of the test pin between code 0 and code 7, with a
-25 dBm tone at 1.9 GHz from a 50 ohm source on rf_in and the tester's DC meter (about 50 pF
and 10 Mohm) on test_pin. The sequencer runs the screen as follows:

#. The tester sets ``hold`` and applies the tone. The meter must read one code within one
   hold, so for a meter that integrates over one 50 Hz cycle (20 ms) a hold of 1,250,000
   clocks (25 ms at 50 MHz) leaves 5 ms for settling, which is far longer than the
   settling constants of M1's bias (93 to 164 ns) and of the detector (65 to 100 ns).
#. A rising edge of start begins the screen. test_en rises on the third clock edge, and
   test_clear is held for 10 clocks with code 0, which discharges the detector's hold node
   and the pin whatever level another test left on it.
#. Code k is held from clock 13 + k hold to clock 13 + (k + 1) hold after the start edge.
   The tester reads the meter at the end of the code 0 and code 7 holds (and at the others
   if it wants the whole curve).
#. After code 7, code returns to code_in, test_en falls and done rises.

The part passes when the step, code 7 less code 0, is at least 15 mV. At tt the step is
51.6 mV (``detector`` bench, every block extracted, CI run of 1cee6e1), and its least over the
four locked corners is 47.4 mV at ff_cold. The levels rise with every code, as the plot below shows for the whole
circuit at tt and for the model.

.. image:: plots/test_pin_levels_tt.png

The levels are from the same CI run: the ``sequence`` bench (whole circuit with the sequencer in
d_cosim, 13-clock holds, folded extracted core, level_errors 0, step 61.0 mV) and the ``logic``
bench (the model at tt, 40-clock holds, step 56.2 mV). The two curves lie within 6.1 mV of each
other at every code. The ``sequence`` bench's 13-clock holds are only 1.6 to 2.7 of
M1's bias constants, so its levels are not settled values: they show the order of the codes,
and the ``detector`` bench gives the settled step.

Using the model in a chip simulation
------------------------------------

naikor_model (model/naikor_model.sv) takes rf_in as a real voltage at the matched input (half
the 50 ohm source's EMF), code[2:0], test_en and test_clear, and gives rf_out and test_pin as
reals, and follows en. rf_out is a cubic of rf_in with the gain, c2 and c3 of the present code,
plus the amplifier's own noise referred to its input. In test mode test_pin settles to the
detector's level for the tone at rf_out, and with test_en or en low it decays on the tester's
load. With en low rf_out is 0, and after en rises the gain returns with the wake-up delay and
constant of the parameter file.

The parameters for one corner come from a text file, given as ``+naikor_params=PATH``. The
``model`` bench of the sign-off writes one for each locked corner
(build/signoff/naikor/spec/model/CORNER/naikor_params.txt), and ``python3 model/params.py
--corner CORNER --out FILE`` writes one outside it. ``+naikor_seed=N`` sets the noise seed.
Compile with ``iverilog -g2012 model/naikor_model.sv`` and the chip's bench. rf_out takes a
fresh noise sample every 10 ps while en is high, whatever rf_in does, and the noise is sized for
that step, so read rf_out at it. Apply the test tone to rf_in during a screen, because the
detector's level follows the tone amplitude. The model's gain agrees with the
whole circuit within 0.06 dB at codes 0, 4 and 7, and its intercept lies 0.59 to 0.70 dB above
the whole circuit's two-tone run at -40 dBm a tone (the four locked corners in the CI run of
d01bd02, every block extracted), so it is on the optimistic side by that much. With only the
core drawn (c2db849) it lay 0.12 to 0.30 dB under. Its third order at codes other than 4
keeps the Eq. 15 shape and was not checked against the circuit. Its noise figure leaves out the
follower's transistors and the mixer load and reads about 0.3 dB under the circuit's. More on
each parameter is in model/README.rst.

Layout
------

.. image:: plots/naikor_core_layout.png

The drawn core (M1, M2, the mirror's reference MB1 and MB2 with RDEG, their bias feed
resistors, the start switch across RB1 and the decoupling capacitors) is 84.5 x 162.3 um. Ten M1
cells sit in the bottom row with their M2 cells above them, MB1 under MB2 at the left end between
dummy cells, MSTART below RB1, CB2 and CDD on top, and a ring of substrate ties round it. Its own sign-off (``signoff run
signoff/naikor_core.toml``) checks DRC, LVS, the capacitance extraction and the noise figure of
the extracted core alone.

Every other leaf block is drawn as well, each with its own sign-off (``signoff run
signoff/CELL.toml``: DRC, LVS, the capacitance extraction, one row of the block alone and a
planted layout fault), and every row above is judged with all six extracted. The top level, with
Lg, Ls and Ld lumped and the wires between the blocks estimated, stays hand-written SPICE.

Areas and extracted wiring capacitance from the sign-off of each block in the CI run of commit
1cee6e1 on eight cores (2026-12-26):

============================ ========== ========== ========================================
block                        area       wiring     contents
                             (um^2)     (fF)
============================ ========== ========== ========================================
naikor_core                      13,703        875 M1, M2, MB1, MB2, RB1, RB2, MSTART, CB2, CDD
naikor_bias_dac                   8,584        748 unit sources, steering, feeds
naikor_cascode_bias                 244         18 MREP1, MREP2, RDIODE
naikor_follower                   8,487        418 MF, MT, CC, RSH, RG, RS, sleep switches
naikor_detector                   6,681        218 MD, MS, MC, CH, transmission gate, bias
naikor_enable                    54,804       1366 switches, gates, wake-up one-shot, assist
total                            92,503       3643
============================ ========== ========== ========================================

.. image:: plots/naikor_bias_dac_layout.png

The bias DAC: 22 unit sources and two end dummies in one common-centroid row, the steering
switches, code inverters and the follower and detector feeds beside it.

.. image:: plots/naikor_cascode_bias_layout.png

The replica: MREP2 above MREP1, RDIODE beside them.

.. image:: plots/naikor_follower_layout.png

The follower: MF's five RF cells in a row, the tail MT in four rows, CC, RSH, RG, RS and the
sleep switches.

.. image:: plots/naikor_detector_layout.png

The detector: one row of devices between its net tracks, the three long rppd beside it, CCD above
and CH below.

.. image:: plots/naikor_enable_layout.png

The enable cell: NMOS and PMOS rows about a channel of net tracks, the one-shot's long rppd below
and its three MIM capacitors to the right.

.. image:: plots/naikor_sequencer_layout.png

The sequencer is placed and routed by the kit's stock OpenROAD flow, 231 cells on a die of
20,765 um^2, at the slow and fast library corners with a 5 % derate (``make flow`` on
2026-12-24). The picture is the flow's own, reduced by ``make plots``.

What is not met
---------------

Every row of the specification is met at every corner with every block extracted in the CI runs
of 1cee6e1 and d01bd02, both stretch rows are met, every planted fault is caught, and all seven
configurations end in SIGNOFF PASS. CI itself is over its budget's CPU line (signoff/pending).
The wake-up, which goes beyond the specification, fails 200 ns at ss_cold with an ideal 10 uA
generator (section "Power-down").

Not covered by any run: wiring resistance in the core (the
extraction is capacitance only; the gate loop's resistance is a hand estimate), antenna and
density rules on the core beyond the kit's DRC deck, the model at crossings outside the locked
corners and its third order at codes other than 4, the sequence run at corners other than tt,
a gate-level simulation of the routed sequencer, and KLayout DRC and LVS of the sequencer's GDS.
Noise in transient is not simulated (ngspice's devices are silent there), so the model's noise
is the .noise figure of the core block referred to its input, and it leaves out the follower's
transistors and the mixer load. The strong-input runs were not repeated with the blocks drawn,
and power-down is rated at -2.5 dBm for breakdown and -10 dBm for the operating limits (section
"Largest input"), set by the start switch's junction on g1 and MOFFVB1, which are not yet
repaired.
