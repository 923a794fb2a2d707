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
(``signoff run signoff/naikor.toml``) in the CI run of commit 97435a0 on a clean clone on
eight cores on 2026-12-25. RF rows are at code 4 with the drawn core extracted, its RF fingers
folded into the kit's ng-finger devices, and the other blocks as schematics. "least" and "greatest" span the corners (for the mismatch row, 30 fixed-seed
samples at tt), and "worst" is the side that the limit bounds. The model's rows come from its
block runs at each corner, the sequence row from the whole circuit with the sequencer in
d_cosim at tt, and the logic and flow rows from the sequencer's RTL and layout. Every spec row
of that run was met (24 of 24). With the schematic core the gain is within 0.16 dB of these
figures and the noise figure within 0.06 dB, while S11 reads 5 to 7 dB worse (-8.0 dB at
ss_hot), because the layout's wiring capacitance is not in the schematic (design notes,
section "The schematic core as drawn").

.. include:: datasheet_characteristics.rst

.. image:: plots/gain_nf_corners.png

.. image:: plots/s11_corners.png

.. image:: plots/twotone_tt.png

The two-tone spectrum is from ``make twotone`` at tt with signoff's finger-by-finger extraction
(2026-12-24), -30 dBm a tone, and was not redrawn after the wires to g1 and s1, the fold and the
re-trim of Lg came in. The curves above it are from ``python3 scripts/plots.py -j 6`` on
2026-12-25 at commit 97435a0, at code 4 with the folded extracted core.

Stretch rows
~~~~~~~~~~~~

The specification adds two stretch rows at tt, which are printed by the sign-off and gate
nothing. Both are met in the CI run of commit 97435a0 (2026-12-25): the noise figure is 2.16 dB
against a stretch of 3 dB, and the model's intercept is -0.84 dBm against a stretch of -5 dBm.
The whole circuit's own two-tone run at -40 dBm a tone gives -0.40 dBm there.

Power-down
~~~~~~~~~~

With en low the IP draws almost nothing from vdd, and with en high it wakes up within 1 us.
The figures are from the same CI run, at the four locked corners with the extracted core.
These rows go beyond the specification and are held by the project's own configuration.

===================================== ======== ======== ======== ======== ===============
figure                                tt       ss_hot   ss_cold  ff_cold  limit
===================================== ======== ======== ======== ======== ===============
supply current, en high (mA)          5.850    5.686    5.493    6.067
supply current, en low (uA)           0.088    0.845    0.039    0.048    1 at tt
en low as a share of en high (%)      0.0015   0.0149   0.0007   0.0008   at most 1
wake-up, en to gain within 0.5 dB (ns) 658.4   719.5    741.1    582.6    at most 1000
rf_out isolation, en low (dB)         45.2     46.1     46.9     44.0
===================================== ======== ======== ======== ======== ===============

The wake-up is set by the reference mirror's gate line, which the 10 uA from iref must pull
down by about 0.55 V, and then by M1's gate through RB1. A tester that drops and raises en in
test mode should wait about 1 us before reading test_pin (design notes, section "Power-down").

.. image:: plots/wakeup_corners.png

The curves are from the ``wakeup`` bench at the four locked corners in the CI run of 97435a0,
drawn by ``python3 scripts/plots.py --corners --wakeup ...`` from its wakeup.txt files.

Largest input
~~~~~~~~~~~~~

A 1.9 GHz tone was held at each level for 33.7 ns from the operating point and then dropped to
-30 dBm, in normal mode at code 4 with the extracted core. The table is at ff_cold_wcs (ff
transistors, wcs passives, 1.32 V, -40 C), the corner run that swings most, with the highest
supply and 1.5 dB more gain than ff_cold. It gives the largest drain-source, gate-source and
drain-gate voltage that any sg13_lv device of the IP reached in the run, with the device, and
the gain of the -30 dBm tone 200 ns after the strong tone ends against its settled gain
(18.533 dB, from a run at -30 dBm alone). "logic" is the bias DAC's code inverter, which holds
the full supply at every level. The -35 dBm run stays at -35 dBm throughout, so it has no
recovery figure.

========== ============== ============== ============== ==============
level      peak vds (V)   peak vgs (V)   peak vdg (V)   gain change
(dBm)                                                   (dB)
========== ============== ============== ============== ==============
-35        1.320 logic    1.320 logic    1.320 logic
-30        1.320 logic    1.320 logic    1.332 MD       settled
-25        1.320 logic    1.320 logic    1.394 MD       +0.000
-20        1.342 M2       1.320 logic    1.502 MD       +0.000
-15        1.558 M2       1.320 logic    1.641 MD       +0.001
-10        1.785 M2       1.320 logic    1.685 MD       +0.001
-5         1.950 M2       1.320 logic    1.711 MD       +0.004
-2.5       2.016 M2       1.321 logic    1.771 M2       +0.006
0          2.094 M2       1.321 logic    1.850 M2       +0.008
+5         2.311 M2       1.644 M1       2.063 M2       +0.004
========== ============== ============== ============== ==============

The largest input at which no device exceeds 1.32 V (the highest supply) and the largest at
which none reaches 2.0 V (the least drain-source breakdown of sg13_lv in the SG13G2 process
specification, table of MOS parameters) are, at each corner run:

============================== ============= ============= =============
rating                         ff_cold_wcs   ff_cold       ss_cold
============================== ============= ============= =============
no peak exceeds 1.32 V         -35 dBm       -30 dBm       -20 dBm
no peak reaches 2.0 V          -5 dBm        -2.5 dBm      0 dBm
============================== ============= ============= =============

The IP is rated at the least of them: -35 dBm for the supply and -5 dBm for the breakdown.
The detector's input device MD, which is idle in normal mode, is the first to exceed 1.32 V
(1.332 V at -30 dBm), and M2's drain-source voltage is the first to reach 2.0 V (2.016 V at
-2.5 dBm, settling at 2.007 V). The gain returns within 0.01 dB of its settled value 200 ns
after every level at every corner.

The ff_cold and ss_cold figures are from ``make strong JOBS=5 STRONG_CORNERS="ff_cold
ss_cold"`` at commit 8437768, the ff_cold_wcs figures from ``make strong JOBS=5
STRONG_CORNERS=ff_cold_wcs`` at commit 28c6206, and the -35 dBm runs from the same target's
command for one level at commit 8bd7863, all on 2026-12-25 (``benches/strong.sp``), on signoff's
finger-by-finger extraction with Lg at 7.0 nH, before the fold and the re-trim. They were not
rerun on the folded core. The method,
the ff_cold and ss_cold tables and the CPU of each run are in the design notes, section
"Strong input".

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
58.7 mV (``detector`` bench, folded extracted core, CI run of 97435a0), and its least over the
four locked corners is 53.4 mV at ff_cold. The levels rise with every code, as the plot below shows for the whole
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
Compile with ``iverilog -g2012 model/naikor_model.sv`` and the chip's bench. Drive rf_in at a
step of 10 ps, the step for which the noise is sized, and apply the test tone to rf_in during a
screen, because the detector's level follows the tone amplitude. The model's gain agrees with the
whole circuit within 0.02 dB at codes 0, 4 and 7, and its intercept lies 0.17 to 0.44 dB under
the whole circuit's two-tone run at -40 dBm a tone (the four locked corners in the CI run of
97435a0), so it is slightly on the pessimistic side. Its third order at codes other than 4
keeps the Eq. 15 shape and was not checked against the circuit. Its noise figure leaves out the
follower's transistors and the mixer load and reads about 0.3 dB under the circuit's. More on
each parameter is in model/README.rst.

Layout
------

.. image:: plots/naikor_core_layout.png

The drawn core (M1, M2, their bias feed resistors and the decoupling capacitors) is 64.3 x
152.7 um. Ten M1 cells sit in the bottom row with their M2 cells above them, CB2 and CDD on
top, and a ring of substrate ties round it. Its own sign-off (``signoff run
signoff/naikor_core.toml``) checks DRC, LVS, the capacitance extraction and the noise figure of
the extracted core alone. The other blocks are schematics.

.. image:: plots/naikor_sequencer_layout.png

The sequencer is placed and routed by the kit's stock OpenROAD flow, 231 cells on a die of
20,765 um^2, at the slow and fast library corners with a 5 % derate (``make flow`` on
2026-12-24). The picture is the flow's own, reduced by ``make plots``.

What is not met
---------------

Every row of the specification is met at every corner in the CI run of 97435a0, both stretch
rows are met, every planted fault is caught, and both configurations end in SIGNOFF PASS.

Not covered by any run: wiring resistance in the core (the
extraction is capacitance only; the gate loop's resistance is a hand estimate), antenna and
density rules on the core beyond the kit's DRC deck, the model at crossings outside the locked
corners and its third order at codes other than 4, the sequence run at corners other than tt,
a gate-level simulation of the routed sequencer, and KLayout DRC and LVS of the sequencer's GDS.
Noise in transient is not simulated (ngspice's devices are silent there), so the model's noise
is the .noise figure of the core block referred to its input, and it leaves out the follower's
transistors and the mixer load. Only the core is drawn; the bias DAC, the replica, the follower,
the detector and the enable cell are schematics.
