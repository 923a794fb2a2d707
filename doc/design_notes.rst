Naikor design notes
===================

Naikor is an inductively degenerated cascode LNA for 1.9 GHz on IHP SG13G2. M1 sets the noise
figure and the 50 ohm match, M2 is sized and biased on its own for linearity, an rppd shunt
across the load inductor sets the gain, and a source follower drives the mixer. A 3-bit code
steers M1's bias current, and in test mode a peak detector puts a DC level on the test pin that
rises with the gain. Every figure in these notes is from the schematic netlists with the kit's
junction areas and estimated wire loads, at code 4 unless a code is given.

The method follows "Noise and linearity optimization methods for a 1.9GHz low noise amplifier"
(Noise analysis and Linearity analysis sections). We size M1 from its noise figure expression
(Eq. 8) and M2 from the cascaded intercept (Eq. 16), and check both against ngspice.

.. image:: plots/gain_nf_tt.png

Gain and noise figure at tt and code 4, from ``make plots CORNER=tt`` on 2026-12-24.

Sizing M1 for noise at a 50 ohm match
-------------------------------------

With Lg in series with the gate and Ls under the source, the input impedance at resonance is
wT Ls plus the series losses of the two inductors. Our inductors have a Q of 10 at 1.9 GHz, so
each carries r = w0 L / 10, and at resonance the total loss is r = w0 (Lg + Ls) / 10 =
1 / (10 w0 Cgs1). The match then asks for

* w0^2 (Lg + Ls) Cgs1 = 1, and
* wT Ls + r = Rs = 50 ohm,

so that for a given M1 and current, Ls = (Rs - r) / wT and Lg follows from the resonance.

Eq. 8 of the paper gives the noise factor of the degenerated cascode with M2's drain noise
referred through C1, the capacitance at M1's drain::

    F = 1 + gamma1 gd01 Rs (w0/wT)^2 [1 + (w0 C1 / gm2)^2 (gamma2 gd02 / gamma1 gd01) (1 + wT Ls / Rs)^2]

The inductor losses sit in series with the source, so they add r / Rs to F. They do not change
the drain noise term, because the loop resistance at the match is still 2 Rs. We use::

    F = 1 + r / Rs + gamma1 gd01 Rs (w0/wT)^2 [1 + M2 term]

and take gamma gd0 directly from the model as S_id / 4kT, so no gamma has to be assumed for a
short-channel device. The second term in brackets is Eq. 9, M2's share.

``make sweep-m1`` (scripts/sweep_m1.py) runs every W1 at 3.5 mA and L = 0.13 um at tt. For each
width it finds VGS1, reads gm, S_id and the capacitances at the operating point, takes Cgs1 from
an AC run with the drain held, computes Lg and Ls from the two match conditions and evaluates
the expression above. It then places M1 and a 280 um M2 between those inductors and runs
``.noise`` with a noiseless source and noiseless gate bias, which gives the ngspice column.
Run on 2026-12-24, it gave:

======== ======== ========= ======== ======== ======== ========== ============= ===============
W1 (um)  VGS1 (V) Cgs1 (pF) fT (GHz) Ls (nH)  Lg (nH)  loss (ohm) Eq. 8 NF (dB) ngspice NF (dB)
======== ======== ========= ======== ======== ======== ========== ============= ===============
300      0.532    0.362     19.8     0.22     19.19    23.2       1.70          1.98
400      0.510    0.470     16.6     0.31     14.62    17.8       1.41          1.71
500      0.495    0.576     14.4     0.39     11.79    14.5       1.23          1.55
600      0.483    0.680     12.9     0.47     9.86     12.3       1.13          1.47
700      0.473    0.782     11.6     0.54     8.44     10.7       1.06          1.42
800      0.465    0.883     10.7     0.60     7.35     9.5        1.03          1.41
900      0.458    0.982     9.9      0.67     6.48     8.5        1.03          1.41
1000     0.452    1.081     9.2      0.73     5.76     7.7        1.04          1.43
1200     0.442    1.276     8.2      0.85     4.65     6.6        1.11          1.50
======== ======== ========= ======== ======== ======== ========== ============= ===============

Eq. 8 tracks ngspice with an offset of 0.3 to 0.4 dB, which is the induced gate noise and the
gate resistance that Eq. 8 leaves out. Both curves are flat from 700 to 1000 um. The minimum of
Eq. 8 is at 900 um (1.03 dB), and we took W1 = 700 um (70 fingers of 10 um), which is
0.03 dB worse on both curves. The narrower device keeps Cgs1 and the gate wiring smaller, makes
M1 exactly 70 of the 10 um bias mirror fingers, and keeps the DAC unit at 10 uA.

The 8.44 nH and 0.54 nH of the sweep did not match in the whole amplifier, because the gate
also sees RB1, the wire load and the 10 pF board block, which together act as about 1.05 pF
(see failures/core-input-match.rst). Lg and Ls were trimmed in the ``sparam`` bench to 6.5 nH
and 0.9 nH. At that point wT Ls is near 40 ohm and the two losses are about 10 ohm, as the match
condition asks.

Sizing M2 and vb2 for the intercept
-----------------------------------

Eq. 15 of the paper cascades two weakly nonlinear stages with Taylor coefficients a1, a2, a3
and b1, b2, b3::

    IIP3^2 = 4/3 |a1 b1 / (a3 b1 + 2 a1 a2 b2 + a1^3 b3)|

Eq. 16 takes every term positive, which is the worst case::

    1 / IIP3^2 = 1 / IIP3_1^2 + 3 a2 b2 / (2 b1) + a1^2 / IIP3_2^2

and we add the follower as a third stage in the same way, with the M1 and M2 pair as its first
stage. The coefficients are taken as follows in scripts/sweep_w2.py:

* M1 is a transconductor from the input loop voltage u to its drain current. Ls feeds that
  current back into the series-resonant loop, so vgs1 = u - f id1 with f = Ls / (Cgs1 (Rs + r)).
  With d1, d2, d3 from a DC sweep of M1 and T = d1 f, the closed-loop coefficients are
  a1 = d1 / (1 + T), a2 = d2 / (1 + T)^3 and a3 = (d3 (1 + T) - 2 d2^2 f) / (1 + T)^5.
* M2 is a current stage. It passes M1's current, except the share that C1 takes at 1.9 GHz.
  With g1, g2, g3 from a DC sweep of M2's source at fixed gate and h = g + j w0 C1 v, the drain
  current is g(h^-1(i1)), and series reversion gives b1 = g1 / h1,
  b2 = g2 / h1^2 - g1 h2 / h1^3 and
  b3 = g3 / h1^3 - 2 g2 h2 / h1^4 + g1 (2 h2^2 - h1 h3) / h1^5.
  At low frequency this makes M2 perfectly linear, as it should be for a cascode.
* The pair drives 120 ohm at d2, and the follower's coefficients come from a DC sweep of its
  gate at vdd with its tail on the 20 uA diode of the bias DAC.

The loop voltage per volt of half the source EMF is 2 / (w0 Cgs1 (Rs + r)), which refers the
intercept to the available input power. Each W2 is run at the VGS2 that carries 3.5 mA with M1's
drain at 0.25, 0.30 and 0.35 V, and again at ss_cold to see where vb2 lands. The replica holds
M1's drain about 100 mV above its VDSAT, which is the 0.25 V set. ``make sweep-w2``, run on
2026-12-24, gave:

========== ======= ========== =============== ============== ========= ======= ========= ============ ============
M1 VDS (V) W2 (um) vb2 tt (V) vb2 ss_cold (V) M2 VDS - VDSAT M1 (dBm)  M2 term M1 and M2 Eq. 16 total Eq. 15 signed
                                              (mV)                     (dBm)   (dBm)     (dBm)        (dBm)
========== ======= ========== =============== ============== ========= ======= ========= ============ ============
0.25       70      0.923      1.001           672            -2.6      -2.0    -6.5      -6.8         -4.6
0.25       100     0.879      0.960           696            -2.6      -2.0    -6.5      -6.8         -4.6
0.25       140     0.842      0.926           716            -2.6      -2.0    -6.5      -6.8         -4.5
0.25       200     0.807      0.894           732            -2.6      -1.9    -6.5      -6.8         -4.5
0.25       280     0.777      0.867           745            -2.6      -1.6    -6.4      -6.7         -4.4
0.25       400     0.749      0.841           755            -2.6      -1.3    -6.3      -6.6         -4.3
0.25       560     0.725      0.820           762            -2.6      -1.3    -6.2      -6.6         -4.3
0.25       800     0.703      0.799           767            -2.6      -1.9    -6.5      -6.8         -4.5
0.25       1120    0.684      0.782           770            -2.6      -2.7    -6.9      -7.2         -4.8
0.30       70      0.980      1.058           621            -2.5      -1.9    -6.4      -6.8         -4.5
0.30       280     0.834      0.923           694            -2.5      -1.6    -6.3      -6.7         -4.3
0.30       560     0.781      0.876           711            -2.5      -1.3    -6.2      -6.5         -4.3
0.30       1120    0.740      0.838           720            -2.5      -2.6    -6.8      -7.1         -4.7
0.35       70      1.037      1.114           569            -2.3      -1.9    -6.4      -6.7         -4.4
0.35       280     0.891      0.979           643            -2.3      -1.6    -6.3      -6.6         -4.3
0.35       560     0.838      0.932           661            -2.3      -1.3    -6.2      -6.5         -4.2
0.35       1120    0.797      0.894           669            -2.3      -2.6    -6.8      -7.1         -4.7
========== ======= ========== =============== ============== ========= ======= ========= ============ ============

The 0.30 and 0.35 V sets were run at all nine widths, and the rows left out here lie within
0.1 dB of their neighbours. The M2 term has a broad best at 400 to 560 um, where M2's
overdrive is large enough for its own intercept and C1 is still small against gm2 / w0. Narrow
devices lose on overdrive as Eq. 21 of the paper predicts, and wide ones on C1. The best point
that keeps vb2 100 mV under 1.08 V at ss_cold and M2 100 mV above its VDSAT is W2 = 560 um
(56 fingers) with vb2 = 0.725 V at tt, -6.6 dBm by Eq. 16 and -4.3 dBm by Eq. 15 with its signs.
The spread across W2 is under 1 dB, as the paper found for its own sweep (its Fig. 6), so the
choice is set as much by vb2's headroom at ss_cold as by the intercept.

Our first evaluation of Eq. 16 treated M2 as a voltage stage and predicted -15 dBm. That is
recorded in failures/eq16-voltage-interstage.rst.

Two-tone check
~~~~~~~~~~~~~~

``make twotone`` runs the whole amplifier with two -30 dBm tones at 1.895 and 1.905 GHz, takes
the spectrum of rf_out over 1.1 to 1.3 us (600 ns after the tones start) and reports the worst
of the two IM3 products. ``make twotone CORNER=tt``, run on 2026-12-24, gave:

================ =========== =========== =============
corner           IM3 low     IM3 high    IIP3 (worst)
================ =========== =========== =============
tt               -58.3 dBc   -57.9 dBc   -1.07 dBm
ff_cold_wcs      -58.1 dBc   -57.5 dBc   -1.23 dBm
================ =========== =========== =============

Each run took 2.5 minutes of CPU for 1.3 us at a 10 ps step.

An intercept read at one level holds only where the IM3 products rise 3 dB for each dB of input,
so the tt run was repeated at other tone levels with copies of the deck (tone amplitude edited,
nothing else), on the same day:

=============== ============ ===============
each tone       worst IM3    IIP3 from it
=============== ============ ===============
-40 dBm         -79.3 dBc    -0.37 dBm
-35 dBm         -69.2 dBc    -0.42 dBm
-30 dBm         -57.9 dBc    -1.07 dBm
-20 dBm         -26.5 dBc    -6.74 dBm
=============== ============ ===============

From -40 to -35 dBm the products keep the 3 to 1 slope, and at -30 dBm they are 1.3 dB above
it, so -30 dBm is at the top of the weakly nonlinear range. At -20 dBm each tone is about
250 mV at rf_out (32 mV at the input and 18 dB of gain), and the products rise far faster than
the 3 to 1 slope, so that row shows compression and not an intercept. ``make twotone`` stays at
-30 dBm, the highest level on the slope, which gives the lowest intercept of that range.

Eq. 16 is pessimistic by design, and Eq. 15 with its signs lands between it and the two-tone
run. Both predict that the cascade sits well above the -12 dBm limit, and the two-tone run
agrees. The locked IIP3 row is taken from the real-number model, which is not built yet, so the
row stands in the pending list.

Gain and the load
-----------------

M1's effective transconductance from the source EMF is near 56 mS, so 18 dB needs only about
100 ohm at d2 with the follower's loss. The load is Ld (8 nH, tuned against about 0.9 pF at d2)
with an rppd shunt of 197 ohm across it, so the gain is set by a resistor and follows the rppd
corner rather than the transistors. The shunt was trimmed in the ``ac`` bench of the whole
amplifier to 18.05 dB at tt. The follower is AC-coupled through 5 pF, its gate is held at vdd
by 7.9 kohm, and it passes 0.745 of the d2 swing into the mixer load at tt.

How the shunt and Ld came to these values is in failures/follower-gain-shortfall.rst and
failures/output-follower-coupling.rst.

Bias chain
----------

iref (10 uA) sets a PMOS diode of 40 x 2 um. Every unit of the DAC is an exact copy of it, each
its own instance. A base unit and units of weight 1, 2 and 4 are steered by the code into the
diode MB1 (one 10 um finger of M1) under MB2 (16 um at vb2), so M1 carries 70 times the DAC
current, I(code) = I4 (1 + code) / 5. An rppd of 75 ohm under MB1 stands for the series loss
of Ls. A second set of units feeds irep = 10 uA (2 + code) into the replica, and two fixed
20 uA copies feed vbf and vbd from iref alone. The detector's copy runs only in test mode.

The replica is a 1.3 um copy of M2 as a diode through 1 kohm, on four M1 fingers at vb1 that sit
in triode at 10 to 30 mV. The narrow copy's extra VGS puts M1's drain about 100 mV above its
VDSAT at every code. The failure notes bias-replica-margin, bias-mirror-drain and
bias-irep-headroom say how the replica and the mirror got there.

Detector and test pin
---------------------

The detector is a 20 um NMOS in weak inversion at 30 uA from vbd, AC-coupled from rf_out
through 0.5 pF. Its gate is biased by a quarter-width replica and an rppd divider, so its hold
node rests near 0.4 V at tt, where the transmission gate's NMOS is well on.
The hold capacitor is 1 pF, and with the tester's 50 pF the settling constant
(C_hold + C_pin) n UT / I_det is about 60 ns at tt and 76 ns at 125 C. A clear switch on the
hold node discharges the test pin through the transmission gate at test entry. In normal mode
vbd is held at vss and the gate bias stack is switched off, so the detector draws no current.

Settling and transient windows
------------------------------

==================================== ============= ===================================
constant                             value         where
==================================== ============= ===================================
RB1 (C_block + Cgs1)                 about 88 ns   M1's gate after the supply ramp
detector with the tester's 50 pF     60 to 76 ns   test pin after each code step
follower coupling CC RG              40 ns         follower gate after the supply ramp
vb2 filter RB2 CB2                   8 ns          M2's gate
==================================== ============= ===================================

The supply ramps to vdd in 100 ns in every transient bench. ``function`` and ``twotone`` open
their windows 1 us after the ramp and 600 ns after the tones start. ``detector`` enters test mode
at 1 us and opens its windows 0.7 us after test entry and after the step to code 7. ``bias``
opens each window 0.8 us after its code step, and ``power`` averages from 1.5 to 2.5 us. Each of
these is more than five of the slowest constant in the table.

Cost of a simulated microsecond
-------------------------------

``function`` at tt was timed with ``/usr/bin/time -v python3 scripts/blocksim.py
benches/function.sp tt`` on 2026-12-24, one ngspice thread, with one other ngspice run on the
second core:

================================ ===============
simulated time                   1.2 us
time points                      65,535
CPU time (user)                  89.9 s
CPU per time point               1.4 ms
CPU per simulated microsecond    about 75 s
================================ ===============

The plan assumed about 2 minutes of CPU a simulated microsecond, so the measured cost is near
two thirds of it. The 6 us sequence run, when it is built, should take about 8 minutes at one
corner before the sequencer's own share.

Results at the locked corners
-----------------------------

The figures below come from ``signoff run signoff/naikor.toml`` in ``.ci/run``, clean clone of commit cce5d22, 2026-12-24. Every row is on the schematic, with the
inductors as lumped models and no layout extracted.

====================================== ======== ======== ======== ======== ================
row                                    tt       ss_hot   ss_cold  ff_cold  limit
====================================== ======== ======== ======== ======== ================
gain (dB)                              18.05    18.30    19.26    17.46    at least 10
gain over 30 mismatch samples, tt (dB) 17.72                               at least 10
noise figure (dB)                      1.85     2.35     1.41     1.56     at most 4.5
largest S11, 1.85 to 1.95 GHz (dB)     -17.9    -15.6    -20.2    -18.2    at most -7
smallest K                             25.0     23.6     22.4     26.6     at least 1
largest Delta                          0.61     0.65     0.63     0.58     at most 1
M1 current at code 0 (mA)              0.728    0.728    0.700    0.733    at least 0.1
detector step, code 7 less 0 (mV)      57.0     58.5     71.4     50.8     at least 15
power (mW)                             7.09                                at most 15
function, transient gain (dB)          17.86    18.12    19.06    17.26    at least 10
====================================== ======== ======== ======== ======== ================

The same run printed the figures that show the review's findings, which have no limit:

====================================== ======== ======== ======== ========
figure                                 tt       ss_hot   ss_cold  ff_cold
====================================== ======== ======== ======== ========
M1 at code 4 (mA)                      3.499    3.484    3.399    3.524
M1 at code 7 (mA)                      5.548    5.531    5.419    5.581
code 0 against I(code)                 1.040    1.045    1.029    1.040
code 7 against I(code)                 0.991    0.992    0.997    0.990
M1 VDS less VDSAT, code 0 (mV)         103      104      104      105
M1 VDS less VDSAT, code 4 (mV)         93       94       95       96
M1 VDS less VDSAT, code 7 (mV)         99       104      99       100
vb2 below vdd, code 7 (mV)             429      277      240      582
irep source VDS, code 7 (mV)           414      262      226      568
rf_out rest, normal mode (mV)          677      574      492      797
follower tail least VDS, normal (mV)   598      493      402      724
follower tail least VDS, test (mV)     515      406      309      646
test pin at code 0 (mV)                401      343      295      468
====================================== ======== ======== ======== ========

Code 0 sits 3 to 5 % above I(code) and code 7 within 1 % below it. The follower's tail keeps
at least 0.3 V of VDS on the troughs of the -25 dBm test tone at every corner, against the VDSAT
near 0.1 V for which it was sized.

Crossings outside the locked corners
------------------------------------

The locked ff_cold corner pairs fast transistors with bcs passives, which puts the gain shunt at
its lowest. The crossing with wcs passives at ff, 1.32 V and -40 C has the highest gain and so
the lowest intercept. ``ac``, ``sparam`` and ``twotone`` were run there once on 2026-12-24, outside CI, with
``scripts/blocksim.py BENCH ff_cold_wcs`` and ``make twotone CORNER=ff_cold_wcs``:

=============== ============ ================ ===============
figure          ff_cold_wcs  ff_cold (locked) limit
=============== ============ ================ ===============
gain            18.80 dB     17.46 dB         at least 10 dB
largest S11     -17.9 dB     -18.2 dB         at most -7 dB
smallest K      22.5         26.6             at least 1
largest Delta   0.62         0.58             at most 1
IIP3, two-tone  -1.23 dBm    not run          at least -12 dBm
=============== ============ ================ ===============

The wcs shunt raises the gain by about 1.3 dB over the locked ff_cold corner, less than the
1.7 dB that a 20 % rise of the load would give, because Ld's own loss (about 950 ohm in parallel
at Q = 10) does not follow the rppd corner and takes part of the load. The crossing holds every
row that these benches judge, and it is kept in scripts/blocksim.py so that it can be run again.

The other crossings (ss at -40 and 125 C with bcs passives, ff at 125 C and 1.08 V) are defined
in the same script but were not run in this release. They stand in the pending list.

What was not run
----------------

* The real-number model, so the locked IIP3 rows and the model's gain agreement have no figure.
* The test sequencer, its d_cosim run of the whole circuit, its logic bench and its flow.
* The core layout, its DRC, LVS and extraction, and the extracted core in the amplifier.
* The crossings other than ff, 1.32 V, -40 C with wcs passives.
* Noise, bias, detector and function at any crossing, and mismatch of any row other than the
  gain.
* The two-tone run at ss_hot, ss_cold and ff_cold. It was run at tt and at the ff crossing with
  wcs passives only.
