Design review
=============

The findings below come from the design review of the plan, which worked concrete cases through
it before the circuit was drawn.
Each finding below has its failing case, how serious it was, the fix now in the circuit, and the
run that covers it. Figures of those runs are in the README and in the design notes.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A narrowed M1 copy in the replica carries irep only with its drain above vb1, so vb2 asks
       for about vb1 + VGS2, above vdd at ss_cold. The irep source leaves saturation, vb2 sticks
       near vdd and stops following the code.
     - serious
     - The replica's M1 copy is widened into triode and its M2 copy narrowed, so M1's drain sits
       near VDSAT1 + 0.1 V and vb2 well under vdd.
     - ``bias`` prints vb2 below vdd and M1's VDS less VDSAT at codes 0, 4 and 7, every corner
   * - 2
     - A detector bias copied from the code-steered sum moves the detector's own VGS by 35 to
       47 mV from code 0 to 7, against the RF step it must show.
     - serious
     - vbf and vbd are mirrored from iref alone. Only vb1 and irep follow the code.
     - ``detector_step`` row, every corner
   * - 3
     - With a base of four units, codes 0 and 7 differ by under 5 dB of gain, and the step is
       10 to 18 mV at ss_hot.
     - serious
     - One base unit: I(code) = I4 (1 + code) / 5, a current ratio of 8 from code 0 to 7.
     - ``detector_step`` row, every corner
   * - 4
     - At test entry the hold node and test_pin can start near vdd with the tester's 50 pF on
       the pin. The detector bias alone needs about 4 us to pull it down, so the code 0 reading
       is high.
     - serious
     - A test_clear switch on the hold node, and the detector's time constant with 50 pF under
       0.1 us. Benches start with test_pin at vdd.
     - ``detector`` bench, entered with test_pin at vdd
   * - 5
     - A DC-coupled follower rests at 0.12 to 0.39 V at ss_cold, and its tail leaves saturation
       on each trough at code 7.
     - serious
     - The follower's gate is AC-coupled and biased at vdd, its tail sized for a VDSAT near
       0.1 V.
     - ``function`` and ``detector`` print rf_out's rest level and least value, every corner
   * - 6
     - A 12 dB gain floor at ss_hot lets the shunt, follower and mixer lift the noise figure to
       4.3 to 4.7 dB.
     - serious
     - Gain window of 16 dB at ss_hot to 20 dB at ff_cold, set by an rppd shunt across Ld.
     - ``noise_figure`` row, every corner
   * - 7
     - At 24 dB of gain at ff_cold the follower and M2 terms of Eq. 16 pull IIP3 to about
       -13.6 dBm.
     - moderate
     - Gain at most 20 dB at ff_cold. W2 and vb2 come from the Eq. 16 sweep with M1, M2 and the
       follower.
     - W2 sweep and ``twotone`` run in the design notes; the ``iip3`` row waits for the model
   * - 8
     - M1's gate charges the board DC block through RB1. With 47 pF and 10 kohm a window opened
       1 us after power-up reads 3 dB low at ss_hot.
     - moderate
     - A 10 pF board block and RB1 = 8 kohm, so RB1 (C_block + Cgs1) is about 88 ns. Every window
       opens after five such constants.
     - ``function_corners`` row
   * - 9
     - wT Ls = 50 ohm ignores the 10 ohm of inductor loss in the input resistance.
     - moderate
     - wT Ls plus the losses is 50 ohm, so wT Ls is near 40 ohm.
     - ``s11`` row, every corner
   * - 10
     - A plain diode MB1 sits at VDS = vb1 while M1 sits near 0.25 V, a 10 to 20 % current error.
     - moderate
     - MB1 sits under MB2, whose gate is at vb2.
     - ``bias`` prints M1's current at codes 0, 4 and 7 against I(code)
   * - 11
     - At 2.5 ms or more a time step, the sequence run would pass the 30 minute limit of one run.
     - note
     - The sequence run is capped at 6 us. The cost of a simulated microsecond is measured from
       the ``function`` run.
     - design notes, CPU cost section

Cases from a second reading
---------------------------

A second reading of the plan and the specification, with nothing simulated, found three more
cases. Each was true of the plan. S2 was run at its crossing, and S1 and S3 are covered by the
sequencer's logic bench and the model's bench.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The hold count of the sequencer has no width. An 8-bit count holds a code for 5.1 us at
       50 MHz and 16 bits for 1.3 ms, while a DC meter that integrates over one 50 Hz cycle needs
       20 ms.
     - serious
     - The sequencer's hold count is 24 bits (0.33 s at 50 MHz), and its logic bench checks a
       hold above 1,000,000 clocks with the counter preloaded. Short counts stay for ngspice.
     - ``logic`` bench: a hold of 16,000,000 clocks (0.32 s) is loaded as each code begins,
       then the counter is preloaded near its end so that the run stays short
   * - S2
     - ff transistors with wcs passives, 1.32 V and -40 C, is the worst crossing for IIP3
       (highest gain), and no locked corner runs it.
     - moderate
     - The crossing is defined beside the locked corners in scripts/blocksim.py. ``ac``,
       ``sparam`` and ``twotone`` were run there and it held (18.8 dB, S11 -17.9 dB, K 22.5,
       IIP3 -1.2 dBm), so no size changed. With the RF model and the extracted core it was run
       again by ``make crossings`` and ``make twotone-corners`` and held (18.81 dB, S11
       -16.8 dB, K 26.4, IIP3 -1.35 dBm). The model's bench runs at the locked corners only and
       was not run at this crossing.
     - ``make crossings`` and ``make twotone-corners``, outside CI, figures in the design notes
   * - S3
     - A model with one gain per corner hides the 7 dB fall of gain at code 0, and defines no
       test_pin response for the sequencer's bench.
     - serious
     - The model takes code, test_en, test_clear and test_pin, with gain and detector level from
       block runs at all eight codes, and its gain error is the worst of codes 0, 4 and 7.
     - ``model`` bench: gain error at codes 0, 4 and 7 at every locked corner. ``logic`` bench:
       test_pin levels from the detector's table rise with every code

Review of the first landing
---------------------------

The design review of the first landing (the whole circuit on the schematic) raised the three
findings below. The table gives each failing case as the review stated it, its repair here and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - M1, M2 and MF were simulated on the plain MOS model (rfmode=0), which has no gate
       resistance, no non-quasi-static charge and no substrate network. One 70-finger M1 on the
       kit's RF model gives 4.53 dB at tt, and single instances of M1, M2 and MF give 5.04 dB
       at tt and 5.93 dB at ss_hot, against 4.5 dB.
     - serious
     - M1, M2 and MF are the kit's RF MOS (sg13_lv_rf_nmos), each a row of repeated instances
       that the layout draws as separate cells: M1 ten cells of 7 x 10 um, M2 ten cells of
       6 x 10 um, MF five cells of 8 x 10 um. The count comes from ``make sweep-cells``. Eq. 8
       was redone with the gate resistance, and Lg, Ls and the shunt were trimmed again on the
       extracted core (7.0 nH, 0.9 nH, 168 ohm). The ``noise`` bench prints the share of the
       output noise from the core's gate resistance (core_rgate_share_pct).
     - ``noise_figure`` and ``core_noise_figure`` rows at every corner; ``make sweep-cells``,
       ``make sweep-m1``; the share in the ``noise`` bench
   * - R2
     - The ``detector`` bench set test_pin to vdd with .ic at t = 0, while the supply was still
       at 0 V. The charge drained through the transmission gate's PMOS into its well, so the
       pin was at 0.9 V at test entry and the case the bench claimed was never run.
     - moderate
     - A relay on the tester side of the bench holds test_pin at the supply until test entry,
       and the bench prints the pin's level just before entry. The bench's from_vdd parameter
       holds the pin at 0 V instead, and ``make detector-start`` runs both starts at every
       locked corner so that the code 0 levels can be compared.
     - ``detector`` bench at every corner (pin_at_entry_mv); ``make detector-start``, outside
       CI, recorded in the design notes
   * - R3
     - Figures in the notes that did not follow from the netlist: the load at d2, the input
       resistance and wT Ls, M2's share of the noise with the wider M2, and the temperature
       of S_id / 4kT in the M1 sweep (300.15 K for a 25 C run).
     - minor
     - The notes were rewritten from runs on the RF model and the extracted core. The M1 sweep
       now takes S_id / 4kT at 298.15 K.
     - design notes

Review of the drawn core, the model and the sequencer
-----------------------------------------------------

The landed IP was reviewed once the model, the sequencer and the datasheet had landed, with
short runs of the whole circuit on the extracted core. The circuit held in every run, and the
two serious findings are in how the design is checked.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R4
     - The model's intercept did not represent the circuit. The whole circuit's two-tone at tt
       gives -0.24 dBm at -40 dBm a tone, and the model gave -6.88 dBm at tt and -7.36 dBm at
       ss_cold (circuit -4.58 dBm), so it was 2.8 to 6.6 dB low, with the corners in another
       order. The Ls feedback's second-order return was applied as one real strength at every
       frequency, and M1's coefficients came from a sweep of its source, with the body effect.
     - serious
     - The third order now comes from two-tone runs of the core block and the follower block
       at -40 dBm a tone, the core seeing d2 swing as the follower run gives it (two passes),
       so the model is still composed from block runs. The ``model`` bench also runs the whole
       circuit's two-tone and prints the model's intercept less the circuit's. The planted DAC
       bit fault is now caught by the noise figure, and a follower tail slip by the intercept
       (since the follower is drawn, by the follower's own loss row).
     - ``iip3`` row and the project's ``iip3_error`` row (within 1 dB) at every locked corner
   * - R5
     - The ``sequence`` bench cost 66 CPU minutes at tt and set CI's length (85 to 100 minutes
       on 8 cores), and the ``function`` bench ran past its 20-minute time-out on a busy machine.
       Any XSPICE element doubled the time points of a slice of the sequence deck.
     - serious
     - The cause is ngspice itself: a deck with any 'A' device runs with trtol cut from 7 to 1
       unless ``set xtrtol`` says otherwise. Setting it back to 7 moved the sequence deck's
       levels by up to 1.4 mV, outside its 1 mV tolerance, so it was not kept. The ``detector``
       and ``sequence`` benches start from the operating point and run on KLU at reltol 1e-4,
       the ``function`` bench on KLU at reltol 1e-3, and every transient bench's time-out is at
       least three times its wall time with eight runs side by side. Each change was kept only
       where the deck's figures agreed within the tolerance stated beside its options. The
       model bench's two-tone runs now use a 10 MHz tone grid with 100 ns windows and KLU, the
       wake-up deck runs on KLU (both with a gmin of 1 fS, qualified at the four corners), and
       the planted follower slip is judged at tt alone. CI is still above both aims: 104 min on
       six cores and 166 min on two (design notes, section "CI's length before the fold").
     - the cost and qualification tables of the design notes; CI's own time
   * - R6
     - M1's gate constant left out MB1's 1/gm (95 ns at code 7, 140 ns at code 0 at tt), the
       detector's code 7 window was still rising at its end, and the sequence bench's holds
       are 2 to 2.7 constants, so its levels are not settled values.
     - minor
     - The constants were measured at the four corners (gate 93 to 164 ns, detector 65 to 100
       ns, slowest at ss_hot). Every window opens after five of them, and the datasheet says
       that the sequence bench's levels are not settled values.
     - ``benches/blocks/gate_settling.sp`` and ``detector_settling.sp``; ``detector`` bench
   * - R7
     - The gate loop was fed off-centre (arms of 24 and 36 um) on Metal2 alone, about 1.0 to
       1.5 ohm from the feed to a cell, and extraction is capacitance only.
     - minor
     - g1 enters at the middle of the loop's lower rail, and the loop is strapped on Metal1 under
       Metal2. The hand estimate (``scripts/gate_loop.py``, sheet resistance from the kit's
       technology LEF) is 0.63 to 0.85 ohm from the feed to a cell, 0.76 ohm on average.
     - layout; ``naikor_core`` sign-off (DRC, LVS)
   * - R8
     - MB1 and MB2, the reference of M1's 1:70 mirror, are plain MOS in the DAC and drawn nowhere
       near M1 and M2.
     - minor
     - MB1 (one 10 um finger of M1's RF cell), MB2 (two 10 um fingers of M2's cell) and RDEG
       moved into the core, drawn at the left end of the M1 and M2 rows at their pitch with a
       shorted dummy cell on each side. M1's current moved by under 0.7 % at every code and
       corner, and no sample of 30 breaks i0 < i4 < i7 (design notes, section "The mirror's
       reference in the core").
     - ``naikor_core`` sign-off (DRC, LVS, core_noise); ``bias`` at the four corners;
       ``make mismatch-bias``
   * - R9
     - The top level had no wire load on g1 and s1 between the core and the lumped Lg and Ls.
     - minor
     - An estimated TopMetal1 wire as a pi of the kit's parasitic R and C: 150 um by 4 um to g1
       (0.79 ohm, 18.6 fF) and 100 um by 6 um to s1 (0.35 ohm, 13.5 fF), in the top level, the
       core noise bench and the model's block runs.
     - ``noise``, ``sparam`` and ``core_noise`` benches

Review of the power-down mode, the model's intercept and the rated input
------------------------------------------------------------------------

The review of the landed power-down mode, the model's intercept and the rated input raised
R10 to R15. Each is entered below with its repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - CI needed 306 to 320 CPU minutes, 166 minutes on two cores against CI's 120-minute limit.
       signoff's extraction simulates each RF finger as a device of its own, at 2.85 times the
       CPU a time point of one ng-finger device, and the transient benches ran far longer than
       their windows.
     - serious
     - The core's RF cells are folded back into the kit's ng-finger devices (scripts/fold_rf.py,
       ``make fold``), and both configurations simulate that netlist through the core's
       ``extracted`` key. Lg was re-trimmed to 7.5 nH on it. The ``function``, ``detector`` and
       ``wakeup`` benches were cut to their windows and the sequence deck runs at trtol 3, each
       change qualified at the four corners. ``make signoff-netlist`` runs the RF and tone
       benches on signoff's own extraction. The budget is 150 CPU minutes, 100 minutes on two
       cores and 40 on eight (design notes, sections "The folded core", "Windows cut to what
       they measure" and "Cost budget").
     - CI on two and eight cores; the notes' cost table
   * - R14
     - The schematic core gave 1.3 to 1.8 dB less gain than the drawn core at tt (16.43 dB against
       17.73 dB finger by finger and 18.24 dB folded).
     - moderate
     - The kit's pre_layout=1, its estimate of the wiring of an undrawn device, put about 200 fF
       of gate overlap on M1 that the drawn core does not have. The schematic's RF devices now
       carry pre_layout=0 and the drawn junctions, and its gain is within 0.16 dB of the folded
       core at every locked corner. Its S11 reads 5 to 7 dB worse, because the layout's wiring
       at g1 and d1 stays out of it (sign-off's LVS refuses wire capacitors in a drawn cell).
     - ``ac`` with ``--schematic`` at the four corners; ``make core-gap``
   * - R10
     - Asleep at ff, 1.32 V and 125 C the IP drew 11.3 uA, 9.05 uA of it in the follower, because
       MF's gate stayed at vdd through RG and rf_out floated up to 1.1 V. No row ran that
       crossing. With the gate pulled down alone it still drew 4.63 uA, since MF and the tail MT
       then leak 2.3 uA as a two-device stack near threshold.
     - serious
     - MGATEOFF pulls the follower's gate to vss while asleep and MGATEFEED opens RG's feed, both
       on en_n from the enable cell. MTAILON under the tail, on in use, makes the follower a
       three-device stack while asleep, and MFOLON under MFOL keeps the tail mirror's ratio. The
       ``powerdown`` bench takes the asleep current from a run that starts asleep, because a
       run through en's fall stalls at 25 C and below. A planted fault ties MTAILON's gate to
       vdd.
     - ``powerdown_current_hot`` (ff_cold at 125 C, at most 3 uA) and the existing tt and share
       rows; design notes, section "Power-down"
   * - R11
     - The rated input measured a DC condition. In normal mode MD rested with its gate near vss
       and its drain at vdd, 1.25 V from drain to gate at ff_cold before any signal, and the
       -35 dBm rating reported that margin. The criterion lumped oxide, conducting and off
       drain-source stress, checked no junction, ran in normal mode alone and held each level
       33.7 ns.
     - serious
     - The detector's gate bias stays on whenever en is high (about 8 uA), so MD rests at 0.53 V
       from drain to gate. The rating is per stress, with the limits of the SG13G2 process
       specification, section "Process Control Parameters" (gate oxide 1.65 V, off drain-source
       2.0 V for NMOS and 2.2 V for PMOS, junctions 12 V), 1.32 V for a conducting device's
       drain-source and 0.4 V of forward bias, in normal, test and power-down modes. Each level
       is held for five of the mode's slowest constant (M1's gate through RB1) in one run from
       the operating point, and the gain of a -30 dBm tone is read after it. The rating of the
       present circuit found the follower's new gate pull-down MGATEOFF over the oxide bound at
       -20 dBm in test mode at ff_cold (failure note "Follower gate pull-down over its oxide
       rating in test mode"). It is now a stack under MGATECASCODE, gate on vdd, and the
       test-mode run at ff_cold shows neither device over 1.65 V. Asleep the start switch's
       junction on g1 and MOFFVB1 set -10 and -2.5 dBm, not yet repaired.
     - ``make strong MODE=normal|test|powerdown``; datasheet, section "Largest input"
   * - R13
     - The wake-up rested on the chip's reference generator. Asleep the iref pin is open and the
       DAC's mirror gate line (1760 um^2) sat at vdd, so at wake only the generator's 10 uA
       pulled it down. The line was within 5 mV at 515 ns and the gain within 0.5 dB at 652 to
       737 ns, and a slower generator or more pin capacitance moved the figure.
     - serious
     - A one-shot of three RC stages in the enable cell drives a wake-up assist for about
       120 ns after en rises. It pulls the gate line, vb1 and vb2 hard for about 35 ns, then
       settles the line on a bank of twelve copies of MREF fed with 13 times the generator's own
       current, and the start switch MSTART, drawn in the core beside RB1, holds g1 on vb1 past
       RB1's constant. The wakeup row is at most 200 ns at every corner. The datasheet states
       the generator's compliance, pin capacitance and recovery.
     - ``wakeup`` row at the four corners; fault on ``noise_figure_typ`` (start switch held on)
   * - R15
     - The model's third order came from two passes whose intercept moved 1.26 dB from the first
       to the second at tt, with no third pass run. The advice to wait 1 us after a sleep in
       test mode rested on one 1 us sleep at tt. The plan said switches pull vbd to vss.
     - minor
     - A third pass was run once at tt (commit e5f5ba3): -2.12, -0.49 and -0.12 dBm at code 4, so
       the third moves the intercept 0.37 dB against 1.63 dB from the first to the second, and
       the bench keeps two. The test-mode recovery was run at tt from a sleep long enough for
       test_pin to drain: the pin was within 1 mV of its settled level 650 ns after en rose, so
       the advice of about 1 us stands. vbd is held by the DAC's own clamp through test_on,
       which is low whenever en is, and the plan now says so.
     - design notes, sections "The third-order term" and "Mode changes"

Cases run on the landed model and wake-up
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R16
     - With rf_in held constant the model's noise froze at one sample.
     - serious
     - A clock of the model's own draws a fresh sample every step while en is high.
     - noise check in tests/test_naikor_model.py
   * - R17
     - At ss_cold an ideal 10 uA generator meeting the datasheet gave a 228 ns wake-up, against
       the 200 ns that the documents promised.
     - moderate
     - None in the circuit. The documents now state it.
     - design notes, section "Wake-up"
