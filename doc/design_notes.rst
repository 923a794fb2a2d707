Naikor design notes
===================

Naikor is an inductively degenerated cascode LNA for 1.9 GHz on IHP SG13G2. M1 sets the noise
figure and the 50 ohm match, M2 is sized and biased on its own for linearity, an rppd shunt
across the load inductor sets the gain, and a source follower drives the mixer. A 3-bit code
steers M1's bias current, and in test mode a peak detector puts a DC level on the test pin that
rises with the gain. M1, M2 and the follower's MF are the kit's RF MOS (sg13_lv_rf_nmos,
rfmode=1), each a row of small cells. The core (M1, M2, RB1, RB2, CB2, CDD) is drawn, and
every locked row is judged with its extracted netlist and the other blocks as schematics.
Figures are at code 4 unless a code is given, and each names the run that made it and whether
the core was extracted or the schematic.

The method follows "Noise and linearity optimization methods for a 1.9GHz low noise amplifier"
(Noise analysis and Linearity analysis sections). We size M1 from its noise figure expression
(Eq. 8) with the gate resistance added, and M2 from the cascaded intercept (Eq. 16), and check
both against ngspice.

.. image:: plots/gain_nf_corners.png

Gain and noise figure at the four locked corners and code 4 with the extracted core, from
``make plots`` on 2026-12-24.

Sizing M1 for noise at a 50 ohm match
-------------------------------------

With Lg in series with the gate and Ls under the source, the input impedance at resonance is
wT Ls plus the series losses of the two inductors and M1's gate resistance. Our inductors have
a Q of 10 at 1.9 GHz, so each carries r = w0 L / 10. The match asks for

* w0^2 (Lg + Ls) Cgs1 = 1, and
* wT Ls + r + Rg = Rs = 50 ohm,

so that for a given M1 and current, Ls = (Rs - r - Rg) / wT and Lg follows from the resonance.

Eq. 8 of the paper gives the noise factor of the degenerated cascode with M2's drain noise
referred through C1, the capacitance at M1's drain::

    F = 1 + gamma1 gd01 Rs (w0/wT)^2 [1 + (w0 C1 / gm2)^2 (gamma2 gd02 / gamma1 gd01) (1 + wT Ls / Rs)^2]

The inductor losses and the gate resistance sit in series with the source, so they add
(r + Rg) / Rs to F. They do not change the drain noise term, because the loop resistance at the
match is still 2 Rs. We use::

    F = 1 + (r + Rg) / Rs + gamma1 gd01 Rs (w0/wT)^2 [1 + M2 term]

and take gamma gd0 directly from the model as S_id / 4kT at 298.15 K (the run is at 25 C), so
no gamma has to be assumed for a short-channel device. The second term in brackets is Eq. 9,
M2's share. Rg is read from one RF cell of seven 10 um fingers at M1's bias and divided by the
number of cells.

``make sweep-m1`` (scripts/sweep_m1.py) runs M1 as 4 to 16 cells at 3.5 mA, L = 0.13 um and
VDS = 0.30 V at tt, with a 600 um M2 (ten cells of six fingers, the width chosen below). For
each width it finds VGS1, reads gm, S_id and the capacitances at the operating point, takes
Cgs1 from an AC run with the drain held, computes Lg and Ls from the two match conditions and
evaluates the expression above. It then places M1 and M2 between those inductors and runs
``.noise`` with a noiseless source and noiseless gate bias, which gives the ngspice column. Run
on 2026-12-24, it gave:

===== ======= ======== ========= ======== ======== ======= ======= ========== ========= ==========
cells W1 (um) VGS1 (V) Cgs1 (pF) fT (GHz) Rg (ohm) Ls (nH) Lg (nH) loss (ohm) Eq. 8 NF  ngspice NF
                                                                              (dB)      (dB)
===== ======= ======== ========= ======== ======== ======= ======= ========== ========= ==========
4     280     0.537    0.340     20.6     11.1     0.11    20.56   24.7       2.38      2.67
6     420     0.507    0.491     16.1     7.4      0.25    14.03   17.0       1.81      2.15
8     560     0.487    0.638     13.4     5.5      0.37    10.62   13.1       1.52      1.90
10    700     0.473    0.782     11.6     4.4      0.48    8.50    10.7       1.36      1.79
12    840     0.462    0.923     10.3     3.7      0.57    7.03    9.1        1.28      1.75
14    980     0.453    1.061     9.4      3.2      0.66    5.95    7.9        1.26      1.75
16    1120    0.446    1.198     8.6      2.8      0.75    5.11    7.0        1.27      1.78
===== ======= ======== ========= ======== ======== ======= ======= ========== ========= ==========

Eq. 8 tracks ngspice with an offset of 0.3 to 0.5 dB, which is the induced gate noise that Eq. 8
leaves out. The minimum of Eq. 8 is at 980 um (1.26 dB), and we kept W1 = 700 um, ten cells,
which is 0.10 dB worse by Eq. 8 and 0.04 dB worse by ngspice. The narrower device keeps Cgs1 and
the gate bus shorter, makes M1 exactly 70 of the 10 um bias mirror fingers, and keeps the DAC
unit at 10 uA.

The sweep's inductors are those of M1 alone. In the amplifier the gate also sees RB1, the
10 pF board block and the drawn wiring, so Lg and Ls were trimmed in the ``sparam`` and
``noise`` benches (failures/core-input-match.rst and failures/extracted-core-match.rst), to
7.0 nH and 0.9 nH.

M1, M2 and MF as rows of RF cells
---------------------------------

The kit's RF model adds rgo = 40 ohm of gate resistance to every instance, whatever its finger
count, plus 3 ohm a square of poly (kit notes, RF devices). A device drawn as one instance
therefore carries about 40 ohm in series with its gate, which for M1 is most of the 50 ohm
source. Each RF device is a row of identical instances, each one cell of the layout, with no
m=. ``make sweep-cells`` (scripts/sweep_cells.py) splits one device at a time into N cells of
the same total width, keeps the others at the chosen split, and runs the ``noise`` bench of the
whole amplifier at tt on the schematic core. Run on 2026-12-24:

====== ===== ============== ================== ============ ===============
device cells fingers a cell model Rg a cell    Rg of the    NF at tt (dB)
                            (ohm)              row (ohm)
====== ===== ============== ================== ============ ===============
M1     1     70             40.4               40.43        4.76
M1     2     35             40.9               20.43        3.55
M1     5     14             42.2               8.43         2.70
M1     7     10             43.0               6.15         2.52
M1     10    7              44.3               4.43         2.40
M1     14    5              46.1               3.29         2.31
M1     35    2              55.2               1.58         2.34
M2     1     60             40.5               40.51        2.65
M2     2     30             41.0               20.51        2.50
M2     5     12             42.5               8.51         2.42
M2     10    6              45.1               4.51         2.40
M2     20    3              50.1               2.51         2.38
MF     1     40             40.8               40.76        2.54
MF     2     20             41.5               20.76        2.45
MF     4     10             43.0               10.76        2.40
MF     5     8              43.8               8.76         2.40
MF     8     5              46.1               5.76         2.38
====== ===== ============== ================== ============ ===============

The same run with all three devices on the plain model (rfmode=0, no gate resistance) gave
2.03 dB. M1's curve falls steeply to ten cells and is flat beyond, where the cells' poly term
grows and each cell adds a guard ring and a gate ring to the layout. We took ten M1 cells of
seven fingers, ten M2 cells of six (one above each M1 cell) and five MF cells of eight. M1 at
one cell is the review's failing case, 4.76 dB here against 4.5 dB.

Gate resistance: the model, the extraction and a hand estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For one M1 cell (seven fingers of 10 x 0.13 um, gate contacted at both ends through the
generator's gate ring):

* Schematic model: 44.3 ohm a cell, 4.4 ohm for the row of ten (``make sweep-cells``, above).
  The 40 ohm of rgo dominates.
* Extracted: sign-off simulates the drawn transistors finger by finger. Each finger carries
  70.4 ohm (read from the extracted netlist's devices at the operating point), so a cell is
  10.1 ohm and the row 1.0 ohm.
* Hand estimate from the drawn cell: a finger is 10 / 0.13 = 77 squares of silicided gate poly.
  At about 7 ohm a square (an assumed silicided-poly figure; the kit's process documents were
  not read for it), fed from both ends, a distributed line gives R / 12 = 7 x 77 / 12 = 45 ohm
  a finger, 6.4 ohm for seven in parallel. The fourteen poly contacts at about 15 ohm each add
  about 1.1 ohm, and the gate ring's metal is small against both. That makes about 8 ohm a cell
  and 0.8 ohm for the row.

The hand estimate sits near the extraction, and the schematic model is four to five times
higher because of rgo. We design to the worse: every noise row is also run with ``--schematic``
and both are recorded below. The ``noise`` bench prints the share of the excess output noise
that comes from the core's and the follower's gate resistance (core_rgate_share_pct,
follower_rgate_share_pct), so a return to the plain model shows as a share near zero. At tt it
is 3.1 % extracted and 14.2 % on the schematic core (the CI run below and ``signoff sim ...
--schematic``).

Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make noise-parts`` (scripts/noise_parts.py) runs the ``noise`` bench at tt on both netlists
and sums ngspice's noise contributions at 1.9 GHz by part. The bench's source resistor is
noiseless, so the shares are of the excess noise, F - 1. Run on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - part
     - extracted (%)
     - schematic (%)
   * - Lg loss
     - 30.5
     - 23.4
   * - follower (MF, tail, RG, RS)
     - 15.5
     - 15.9
   * - M1 channel
     - 12.9
     - 10.3
   * - gain shunt RSH
     - 11.0
     - 9.6
   * - M2 channel
     - 8.2
     - 8.8
   * - RB1 and RB2
     - 3.9
     - 3.0
   * - M1 induced gate
     - 3.6
     - 2.9
   * - M2 induced gate
     - 2.8
     - 3.1
   * - M1 gate resistance
     - 2.6
     - 12.5
   * - bias, detector and tester
     - 2.3
     - 2.2
   * - Ls loss
     - 2.2
     - 1.9
   * - Ld loss
     - 2.0
     - 1.7
   * - M2 gate resistance
     - 0.5
     - 1.7
   * - M1 junctions, bulk and terminal resistances
     - 0.2
     - 1.0
   * - mixer load
     - 0.1
     - 0.1
   * - M2 junctions, bulk and terminal resistances
     - 0.0
     - 0.2
   * - sum of the listed parts
     - 98.4
     - 98.3

The listed parts add up to 98 % of the total. ngspice lists each source on its own, so the rest
is noise that the listing does not split out; we take it to be the correlation between the
channel and induced gate noise, which was not checked. M2's channel, induced gate and gate
resistance together are 11.5 % of the excess noise extracted and 13.6 % on the schematic core,
with the 600 um M2. Lg's loss is the largest single part, which is why the cell count of M1
stops paying beyond ten: Lg is set by the resonance and its Q.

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
* The pair drives the load at d2, and the follower's coefficients come from a DC sweep of its
  gate at vdd with its tail on the 20 uA diode of the bias DAC.

All three devices are swept as rows of RF cells. The loop voltage per volt of half the source
EMF is 2 / (w0 Cgs1 (Rs + r)), which refers the intercept to the available input power. Each W2
is run at the VGS2 that carries 3.5 mA with M1's drain at 0.25, 0.30 and 0.35 V, and again at
ss_cold to see where vb2 lands. The replica holds M1's drain about 100 mV above its VDSAT, which
is the 0.25 V set. ``make sweep-w2``, run on 2026-12-24, gave (the 0.25 V set; the 0.30 and
0.35 V sets lie within 0.2 dB of it at every width):

======= ========== =============== ============== ========= ======= ========= ============ ============
W2 (um) vb2 tt (V) vb2 ss_cold (V) M2 VDS less    M1 alone  M2 term M1 and M2 Eq. 16 total Eq. 15 signed
                                   VDSAT (mV)     (dBm)     (dBm)   (dBm)     (dBm)        (dBm)
======= ========== =============== ============== ========= ======= ========= ============ ============
200     0.807      0.894           732            -3.0      -2.2    -6.8      -7.2         -5.0
300     0.771      0.862           747            -3.0      -1.8    -6.7      -7.1         -4.9
400     0.749      0.841           755            -3.0      -1.5    -6.6      -7.0         -4.8
500     0.732      0.827           760            -3.0      -1.5    -6.5      -6.9         -4.8
600     0.720      0.816           763            -3.0      -1.7    -6.6      -7.0         -4.8
700     0.711      0.807           765            -3.0      -1.9    -6.7      -7.1         -4.9
800     0.703      0.799           767            -3.0      -2.2    -6.8      -7.2         -5.0
1000    0.690      0.788           769            -3.0      -2.7    -7.0      -7.4         -5.2
======= ========== =============== ============== ========= ======= ========= ============ ============

The M2 term has a broad best at 400 to 500 um, where M2's overdrive is large enough for its own
intercept and C1 is still small against gm2 / w0. Narrow devices lose on overdrive as Eq. 21 of
the paper predicts, and wide ones on C1. The sweep's best is 500 um (-6.9 dBm by Eq. 16). We
took 600 um, 0.1 dB lower, because ten cells of six fingers put one M2 cell directly above
each M1 cell of seven fingers in the same column pitch, which keeps every d1 strap short
(the Core layout section), and vb2 still sits 264 mV under 1.08 V at ss_cold. The spread across
W2 is under 1 dB, as the paper found for its own sweep (its Fig. 6).

Our first evaluation of Eq. 16 treated M2 as a voltage stage and predicted -15 dBm. That is
recorded in failures/eq16-voltage-interstage.rst.

Two-tone runs
~~~~~~~~~~~~~

``make twotone`` runs the whole amplifier with two -30 dBm tones at 1.895 and 1.905 GHz, takes
the spectrum of rf_out over 1.1 to 1.3 us (600 ns after the tones start) and reports the worst
of the two IM3 products. ``make twotone-corners`` (scripts/crossings.py --twotone) runs it at the
four locked corners and at the highest-gain crossing, ff at 1.32 V and -40 C with wcs passives,
with the extracted core. Run on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold_wcs
     - limit
   * - im3_low_dbc
     - dBc
     - -58.2
     - -52.7
     - -49.9
     - -61.8
     - -57.9
     -  
   * - im3_high_dbc
     - dBc
     - -57.7
     - -52.2
     - -49.4
     - -61.6
     - -57.3
     -  
   * - iip3_dbm
     - dBm
     - -1.13
     - -3.90
     - -5.28
     - 0.80
     - -1.35
     - spec: at least -12

The five runs took 98.3 minutes of CPU. The slow cold corner has the highest gain (19.2 dB) and the lowest intercept, -5.28 dBm, still
6.7 dB above the limit. None failed to run.

Eq. 16 is pessimistic by design, and Eq. 15 with its signs lands between it and the two-tone
runs. All three put the cascade well above the -12 dBm limit. The locked IIP3 row is taken from
the real-number model, whose intercept comes from two-tone runs of the blocks at each corner
(section "The real-number model" below).

An intercept read at one level holds only where the IM3 products rise 3 dB for each dB of
input. At the first landing (plain MOS model, schematic core, tt, 2026-12-24) the tt run was
repeated at -40, -35, -30 and -20 dBm a tone with copies of the deck: the products kept the 3
to 1 slope from -40 to -35 dBm, were 1.3 dB above it at -30 dBm and far above it at -20 dBm,
where the output compresses. -30 dBm is therefore the top of the weakly nonlinear range and
gives the lowest intercept on it. On the RF model and the extracted core the whole circuit keeps
a 3.04 to 1 slope from -45 to -40 dBm at tt (section "The real-number model").

The input match
---------------

With Lg = 7.0 nH and Ls = 0.9 nH, the impedance looking into Lg at 1.9 GHz and tt (``sparam``
bench, Z from S11) is 38.5 + j6.2 ohm with the extracted core and 46.1 + j11.2 ohm with the
schematic core. The real part is wT Ls plus the losses: Lg's 8.4 ohm, Ls's 1.1 ohm and M1's gate
resistance (1.0 ohm extracted, 4.4 ohm on the schematic). That leaves wT Ls at about 28 ohm
extracted and 32 ohm on the schematic, well under the 40 ohm that the first notes gave, because
the board block, RB1 and the wiring load M1's gate and lower its effective wT. The pair was
chosen so that the worse of the two netlists keeps S11 good; the extracted core is the worse,
with -16.1 dB at tt and -14.2 dB at its worst locked corner (failures/extracted-core-match.rst).

Gain and the load
-----------------

The load at d2 is Ld (8 nH, tuned against about 0.9 pF at d2) with an rppd shunt RSH of 168 ohm
across it. Ld's own loss at Q = 10 is r = 9.6 ohm in series, about 965 ohm in parallel, so the
load at resonance is about 143 ohm. The gain is set by a resistor and follows the rppd corner
rather than the transistors. RSH was trimmed in the ``ac`` bench on the extracted core to
17.99 dB at tt. The follower is AC-coupled through 5 pF, its gate is held at vdd by 7.9 kohm,
and it passes 0.742 of the d2 swing into the mixer load at tt (benches/blocks/output_side.sp,
extracted core). The schematic core gives 1.3 dB less gain, because its gate resistance and
the higher input resistance lower the voltage gain of the input network.

How the shunt and Ld came to these values is in failures/follower-gain-shortfall.rst and
failures/output-follower-coupling.rst.

Bias chain
----------

iref (10 uA) sets a PMOS diode of 40 x 2 um. Every unit of the DAC is an exact copy of it, each
its own instance. A base unit and units of weight 1, 2 and 4 are steered by the code into the
diode MB1 (one 10 um finger of M1) under MB2 (16 um at vb2), so M1 carries 70 times the DAC
current, I(code) = I4 (1 + code) / 5. An rppd of 75 ohm under MB1 stands for the series loss
of Ls times 70. A second set of units feeds irep = 10 uA (2 + code) into the replica, and two
fixed 20 uA copies feed vbf and vbd from iref alone. The detector's copy runs only in test mode.

The replica is a 1.3 um copy of M2 as a diode through 1 kohm, on four M1 fingers at vb1 that sit
in triode at 10 to 30 mV. The narrow copy's extra VGS puts M1's drain about 100 mV above its
VDSAT at every code. The failure notes bias-replica-margin, bias-mirror-drain and
bias-irep-headroom say how the replica and the mirror got there. The ``bias`` bench reads M1's
VDSAT from a bench-side copy of one M1 cell (xsense) driven with M1's gate, source and drain, so
the figure does not depend on how the core is netlisted.

Detector and test pin
---------------------

The detector is a 20 um NMOS in weak inversion at 30 uA from vbd, AC-coupled from rf_out
through 0.5 pF. Its gate is biased by a quarter-width replica and an rppd divider, so its hold
node rests near 0.4 V at tt, where the transmission gate's NMOS is well on. The hold capacitor
is 1 pF, and with the tester's 50 pF the settling constant (C_hold + C_pin) n UT / I_det is
about 60 ns at tt and 76 ns at 125 C. A clear switch on the hold node discharges the test pin
through the transmission gate at test entry. In normal mode vbd is held at vss and the gate
bias stack is switched off, so the detector draws no current.

The test pin is shared with other tests, which may leave it at vdd. The ``detector`` bench holds
it there with a relay on the tester side of the bench until test entry (failures/
detector-precharge-ic.rst), and prints its level 10 ns before entry (pin_at_entry_mv). To show
that the clear sets the code 0 level whatever the pin's history, ``make detector-start`` runs
the bench at every locked corner with the pin held at vdd and at 0 V until entry. Run on
2026-12-24 with the extracted core:

.. list-table::
   :header-rows: 1

   * - corner
     - pin at entry, held at vdd (mV)
     - code 0 level from vdd (mV)
     - pin at entry, held at 0 V (mV)
     - code 0 level from 0 V (mV)
     - step from vdd / from 0 V (mV)
   * - tt
     - 1200
     - 401.10
     - 0.016
     - 401.10
     - 52.999 / 52.999
   * - ss_hot
     - 1080
     - 343.58
     - 0.33
     - 343.59
     - 54.215 / 54.214
   * - ss_cold
     - 1080
     - 296.17
     - 0.0003
     - 296.17
     - 65.510 / 65.506
   * - ff_cold
     - 1320
     - 467.85
     - 0.008
     - 467.86
     - 47.257 / 47.257

The code 0 level and the step agree to within 10 uV and 4 uV between the two starts at every
corner, so the clear sets the starting level, not the pin's history. The first run of the
target, under load from other runs, stopped five of the eight cases at the 25-minute time-out of
the bench; those five were run again through ``signoff sim``, one corner per run, and finished.

Settling and transient windows
------------------------------

==================================== ============= ===================================
constant                             value         where
==================================== ============= ===================================
RB1 (C_block + Cgs1)                 about 86 ns   M1's gate after the supply ramp
detector with the tester's 50 pF     60 to 76 ns   test pin after each code step
follower coupling CC RG              40 ns         follower gate after the supply ramp
vb2 filter RB2 CB2                   8 ns          M2's gate
==================================== ============= ===================================

RB1 is 8 kohm and Cgs1 with the drawn gate wiring is about 0.8 pF, so RB1 (10 pF + Cgs1) is
about 86 ns. The supply ramps to vdd in 100 ns in every transient bench. ``function`` and
``twotone`` open their windows 1 us after the ramp and 600 ns after the tones start.
``detector`` enters test mode at 0.6 us, clears until 0.8 us, and opens its windows 0.4 us
after the clear ends and 0.45 us after the step to code 7; ``bias`` opens each window 0.6 us
after its code step, and ``power`` averages from 1.5 to 2.5 us. Each of these is at least five
of the slowest constant in the table.

The detector windows were shortened from 0.7 us to 0.4 and 0.45 us when the extracted core
made each microsecond six times dearer. ``signoff sim`` of the old and the new deck at tt on the
schematic core (2026-12-24) gave a step of 45.08 and 44.18 mV: the code 7 level read 0.45 us
after the step is 0.84 mV short of its settled value, which errs on the low side of the row.

Cost of a simulated microsecond
-------------------------------

``function`` at tt was timed with ``/usr/bin/time -v python3 scripts/blocksim.py
benches/function.sp tt``, one ngspice thread, on the schematic core at the first landing and on
the extracted core (``-c build/extracted/naikor_core.spice``) on 2026-12-24:

================================ =============== ===============
                                 schematic core  extracted core
================================ =============== ===============
simulated time                   1.2 us          1.2 us
CPU time (user)                  89.9 s          693.7 s
CPU per simulated microsecond    about 75 s      about 580 s
================================ =============== ===============

The extracted run shared the machine's eight cores with about ten other ngspice runs, which
inflates CPU time, so the ratio of near eight is an upper bound. The extracted core has 130
finger devices with their NQS and substrate networks against the schematic's 20 instances. The
``detector`` bench (1.85 us) takes about 13 to 18 minutes of CPU a corner on the extracted core.
The ``sequence`` bench runs 3.08 us on the extracted core and took 66.4 min of CPU at tt
(``signoff sim signoff/naikor.toml sequence --corner tt``, 2026-12-24), about 21 min a simulated
microsecond, twice the estimate above. Its cost is set by the 20 ps largest step that it shares
with ``detector``. A 0.8 us schematic trial with a sine in place of the pulse clock took as long
(145 s against 157 s), so the clock edges are not the cause, and 12-clock holds in place of 13
would save about 5 %. The same bench took 18.5 min of CPU on the schematic core.

The core layout
---------------

.. image:: plots/naikor_core_layout.png

layout/naikor_core.tcl is one Magic Tcl script that places the kit's own generators
(sg13g2::sg13_lv_rfnmos for the RF cells, rppd, cap_cmim) and draws the straps, buses and ties.
``make layout`` writes build/layout/naikor_core.gds, and ``make layout-png`` the picture above.

* Ten columns at a 6.03 um pitch. Each column holds one M1 cell and, directly above it, the M2
  cell that it feeds, so each d1 strap is a short strap shared with no other pair. The
  extracted d1 nets are about 47 fF each, most of it the two cells' own diffusion and ring.
* M1's sources join on one bus that reaches s1 from the middle of the row, and the gate bus is
  fed from g1 at both ends, so every cell sees the same share of Ls and of the gate feed.
* M2's gates join on g2, which RB2 feeds from vb2 and CB2 holds to vss. RB1 feeds g1 from vb1.
  CB2 (4 pF) and CDD (5 pF, vdd to vss) are cap_cmim plates above the rows, CB2 on the g2
  bus that it decouples.
* A ring of substrate ties surrounds the core, and the generators' own guard rings tie each cell.
* The ports vdd, vss, g1, s1, d2, vb1 and vb2 are labelled on metal in the top cell.

The drawn core is 64.3 x 152.7 um, 9827 um^2, with 800.8 fF of extracted wiring capacitance
(``signoff run signoff/naikor_core.toml``, 2026-12-24: DRC no violation, LVS 24 devices and 7
ports match, capacitance only). ``make rules`` (scripts/rules.py on KLayout's Python module)
measured on the same GDS: LU.b worst 2.405 um from a tie against 20 um, no violation; no pair of
wide-metal shapes under any of the spacing rules, so no violation. The planted layout fault
(tests/cases/core_gate_strap_swap.patch, M2's gate straps landing on g1) is caught by LVS.

The layout's own failures are in doc/failures: layout-rppd-extblock, layout-cmim-size,
layout-via-stack-endcap, layout-guard-ring-links, layout-topmetal-plates and
layout-magic-batch.

The core alone
~~~~~~~~~~~~~~

The ``core_noise`` bench (benches/core_noise.sp) places the core alone behind a 50 ohm source
and the 10 pF board block, with Lg, Ls and Ld lumped, vb1 and vb2 fed through kit devices from
bench currents as the bias blocks feed them, and d2 loaded as in the amplifier. Its inductors
and feed devices are copies of the amplifier's, and tests/test_bench_copies.py holds them equal
(failures/core-noise-bench-copies.rst). ``signoff run signoff/naikor_core.toml`` in the CI run
of commit a7649a0 (extracted) and ``signoff sim signoff/naikor_core.toml core_noise --schematic``
on 2026-12-24 (with the mended copies) gave:

================ ======== ======== ======== ======== ============
noise figure     tt       ss_hot   ss_cold  ff_cold  limit
================ ======== ======== ======== ======== ============
extracted (dB)   1.66     2.14     1.28     1.38     at most 4.5
schematic (dB)   2.05     2.60     1.60     1.71     at most 4.5
================ ======== ======== ======== ======== ============

Eq. 8 at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make eq8-corners`` (scripts/eq8_corners.py) evaluates Eq. 8 for the built M1 and M2 at each
locked corner and sets it beside the extracted core's noise figure from ``core_noise`` above.
M1 carries 3.5 mA, as in that bench, at VDS = 0.25 V, and its gm, S_id and capacitances come
from a device run at the corner. The noise factor is referred to 290 K, so the drain noise
enters as S_id / 4kT0 and the series losses scale with the corner's temperature. Rg is the
extracted row's 1.0 ohm.

Eq. 8 assumes the match wT Ls + r + Rg = Rs. With the device's own wT the real part would be
73 to 82 ohm, while the extracted input shows 36.5 to 39.3 ohm (``core_noise``'s deck with an
AC run in place of .noise, extracted core), because the board block, RB1 and the wiring load
M1's gate. We therefore evaluate it twice, once with the device's wT and once with the
effective wT that the extracted input's real part gives, (Re Zin - r - Rg) / Ls. Run on
2026-12-24:

.. list-table::
   :header-rows: 1

   * - corner
     - VGS1 (V)
     - Cgs1 (pF)
     - device fT (GHz)
     - Eq. 8, device fT (dB)
     - Re Zin (ohm)
     - effective fT (GHz)
     - Eq. 8, effective fT (dB)
     - core_noise, extracted (dB)
   * - tt
     - 0.477
     - 0.790
     - 11.6
     - 1.10
     - 37.6
     - 4.8
     - 2.04
     - 1.66
   * - ss_hot
     - 0.472
     - 0.736
     - 11.0
     - 1.42
     - 36.5
     - 4.6
     - 2.54
     - 2.14
   * - ss_cold
     - 0.566
     - 0.813
     - 12.6
     - 0.88
     - 39.3
     - 5.1
     - 1.65
     - 1.28
   * - ff_cold
     - 0.460
     - 0.851
     - 11.6
     - 0.90
     - 38.3
     - 4.9
     - 1.68
     - 1.38

The simulated figure lies between the two evaluations at every corner, 0.5 to 0.7 dB above the
device-wT form and 0.3 to 0.4 dB below the effective-wT form, and all three follow the same order
over the corners (ss_hot worst, ss_cold best). The device form leaves out the gate loading and
the induced gate noise, and the effective form charges the whole loss of wT to M1's drain noise,
so it is the safe estimate. Both stay far under the 4.5 dB limit.

Results at the locked corners
-----------------------------

The extracted-core figures below come from ``signoff run signoff/naikor.toml`` in ``.ci/run``,
the CI run on a clean clone of commit a7649a0 on 2026-12-24. The CI run of commit 0c4fb23 on
the same day gave the same figures, to the digits shown, wherever the two were compared (each
row's tt and worst-corner figure, and the gain, noise figure, S11 and function gain at some of
the other corners). In that later run naikor ended in SIGNOFF
PASS with all 19 of its rows met, the model's, sequencer's and flow's among them, and naikor_core
in SIGNOFF PASS. The
schematic-core RF rows come from ``signoff sim signoff/naikor.toml ac noise sparam
--schematic`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - row
     - netlist of the core
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - gain (dB)
     - extracted
     - 17.99
     - 18.29
     - 19.20
     - 17.34
     - at least 10
   * - gain (dB)
     - schematic
     - 16.64
     - 16.87
     - 17.89
     - 16.04
     - at least 10
   * - noise figure (dB)
     - extracted
     - 1.94
     - 2.46
     - 1.49
     - 1.64
     - at most 4.5
   * - noise figure (dB)
     - schematic
     - 2.40
     - 2.99
     - 1.85
     - 2.04
     - at most 4.5
   * - largest S11, 1.85 to 1.95 GHz (dB)
     - extracted
     - -16.1
     - -14.2
     - -18.0
     - -17.3
     - at most -7
   * - largest S11, 1.85 to 1.95 GHz (dB)
     - schematic
     - -21.5
     - -21.2
     - -21.3
     - -17.9
     - at most -7
   * - smallest Rollett K
     - extracted
     - 29.9
     - 27.7
     - 26.7
     - 32.6
     - at least 1
   * - smallest Rollett K
     - schematic
     - 34.1
     - 32.6
     - 30.3
     - 36.3
     - at least 1
   * - largest abs(Delta)
     - extracted
     - 0.602
     - 0.640
     - 0.624
     - 0.571
     - at most 1
   * - largest abs(Delta)
     - schematic
     - 0.595
     - 0.634
     - 0.618
     - 0.563
     - at most 1
   * - detector step (mV)
     - extracted
     - 53.0
     - 54.2
     - 65.5
     - 47.3
     - at least 15
   * - M1 current at code 0 (mA)
     - extracted
     - 0.731
     - 0.732
     - 0.702
     - 0.736
     - at least 0.1
   * - transient gain, whole circuit (dB)
     - extracted
     - 17.77
     - 18.07
     - 18.96
     - 17.11
     - at least 10

The gain over the 30 fixed-seed mismatch samples at tt is at least 17.74 dB on the extracted
core (sample 21) and 16.21 dB on the schematic core (sample 10), against at least 10 dB. Supply
power in normal mode at tt is 7.11 mW against at most 15 mW, and the first
transient run of the whole circuit at tt gives 17.77 dB. In the
``detector`` runs the test pin reads vdd 10 ns before test entry at every corner (1199.99 mV at
tt), held there by the bench's tester relay. The stretch noise figure at tt is 1.94 dB on the
extracted core and 2.39 dB on the schematic core, against at most 3 dB. The rows of the
real-number model, the test sequencer and its flow are not built and are listed in
signoff/pending.

The two netlists differ most in the noise figure (0.36 to 0.53 dB worse on the schematic core)
and the gain (1.3 to 1.4 dB lower on the schematic core), mostly from the gate resistance. Every row
holds on both; the schematic's 2.99 dB at ss_hot is the worst noise figure, 1.5 dB inside the
limit.

The real-number model
---------------------

naikor_model (model/naikor_model.sv) is the amplifier for the chip's own simulations. At the
present code it gives rf_out as a cubic of rf_in plus an input-referred noise source from the
noise figure, and in test mode it drives test_pin towards the detector's level for the tone at
rf_out. model/params.py takes every parameter from block runs at one corner through the
sign-off's header and netlist, with the extracted core: the core with its source, Lg, Ls, Ld and
its bias from the DAC and replica (ac, a DC sweep of a source in series with Ls, and .noise, at
all eight codes), the follower with the mixer load, and the detector with the tester on its pin.
The gain at each code is the block runs' composition Gm A / (Y_core + Y_Ld + Y_follower). How
each figure is read is in model/README.rst, and the first cascade, read with d2 swinging, is in
failures/model-d1-unheld.rst.

The third-order term
~~~~~~~~~~~~~~~~~~~~

The first model took its third-order term from Eq. 15 with Taylor coefficients from DC sweeps,
and sat 2.8 to 6.6 dB under the circuit (failures/model-intercept-composition.rst). A DC sweep
sees none of the terms that set the intercept here: the Ls loop's impedance at 10 MHz and
3.8 GHz, the swing at d2 acting back on the core, and the core's 3.8 GHz products mixing with
the tones in the follower. We therefore take the term at code 4 from two-tone runs of the
blocks, -40 dBm a tone at 1.895 and 1.905 GHz, each started from its operating point and read
over 100 to 300 ns:

1. The core with its source, Lg, Ls and bias, d2 held at its operating point. Its current into
   d2 is read at the tones, the two IM3 products and the products at 10 MHz, 3.79, 3.80 and
   3.81 GHz.
2. Ld and the follower with its loads, fed with that current through sine current sources,
   with the core's output admittance at 1.9 GHz as an R and a C at d2.
3. The core again, d2 driven with the waveform of step 2.
4. The follower again, fed with the new current less the R and C's share at the last d2.

The model's k3 at code 4 is k1 |C3 / C1| from the last follower run, with C1 and C3 referred
to the matched input and the worse of the two IM3 products, so its intercept is that of the
block runs. The other codes keep Eq. 15's shape across the codes, scaled to meet code 4. Only
code 4 is compared with the circuit, so the other codes' c3 is known to follow the code's trend
only as far as Eq. 15 does.

The passes at code 4 (``make model``, 2026-12-25):

=========================================== ======= =======
intercept (dBm)                             tt      ss_cold
=========================================== ======= =======
Eq. 15 from DC sweeps, the first model      -6.72   -7.22
pass 0, core with d2 held                   -1.07   -4.87
pass 1, core with d2 driven                 0.00    -4.48
whole circuit, -40 dBm a tone               +0.18   -4.41
=========================================== ======= =======

With d2 held, the core's IM3 current at tt is less than half of what it is with d2 swinging,
and the second pass moves the intercept by 1.1 dB at tt and 0.4 dB at ss_cold. A third pass
was run once at tt on 2026-12-25 (``python3 model/params.py --corner tt --passes 3``), but with
the step left to the error control, whose scatter (next section) is as large as the change
between passes, so it settles nothing. The bench stops after the second pass.

Convergence of the two-tone runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At -40 dBm the IM3 products sit near -80 dBc, and the error control of the transient is not
fine enough for them. The bench's whole-circuit deck at tt, -40 dBm a tone, code 4, was run
with its step and tolerance changed (2026-12-25, extracted core, the same window):

=============================================== ============ ============= ============
step and tolerance                              IM3 low/high  intercept     time
                                                (dBc)         (dBm)
=============================================== ============ ============= ============
10 ps largest step, reltol 1e-4                 -80.2/-79.9   -0.06         5.8 min
10 ps largest step, reltol 1e-5 (no KLU)        -79.8/-79.1   -0.45         9.5 min
10 ps largest step, reltol 1e-6                 -76.7/-76.5   -1.77         9.3 min
2.5 ps step held, reltol 1e-4                   -80.7/-80.4   +0.18         12 min
1.25 ps step held, reltol 1e-4                  -80.5/-80.1   +0.07         18 min
=============================================== ============ ============= ============

With the step left to the error control it follows the 10 MHz envelope and puts products of its
own on the IM3 lines, and a tighter reltol made that worse, not better. With the step held, the
2.5 ps run lies within 0.11 dB of the 1.25 ps run, so the whole circuit's figure is good to about
0.1 dB and the bench holds its two-tone steps at 2.5 ps (KLU on, reltol 1e-4 from the
configuration). The 10 ps runs of the first and third rows ran 400 ns, read over 100 to 300 ns.
All but the second ran with KLU, which left the core block's IM3 products equal to within
0.01 dB at tt. The times are CPU for the 10 ps rows and wall time on a loaded machine for the
held steps.

The circuit's IM3 slope at tt, whole circuit, extracted core, 2.5 ps step:

========== ===================== ============
level      worse IM3 (dBc)       intercept
(dBm)                            (dBm)
========== ===================== ============
-45        -90.57                +0.28
-40        -80.36                +0.18
========== ===================== ============

From -45 to -40 dBm the worse product rises 15.2 dB for 5 dB of input, a 3.04 to 1 slope, so
-40 dBm is inside the weakly nonlinear range. The -35 dBm run was not made.

Results
~~~~~~~

The ``model`` bench prints iip3_error_db, the model's intercept less the whole circuit's
two-tone intercept at -40 dBm a tone, and the row iip3_error holds it within 1 dB at every
locked corner. ``make model`` on 2026-12-25 gave:

========================================= ====== ====== ======= ======= ================
figure                                    tt     ss_hot ss_cold ff_cold limit
========================================= ====== ====== ======= ======= ================
model two-tone, iip3_dbm (dBm)            -0.43  -3.26  -4.65   not run at least -12
whole circuit two-tone, iip3_circuit_dbm  +0.18  -2.85  -4.41   not run
iip3_error_db (dB)                        -0.61  -0.40  -0.24   not run within 1
gain_error_db, worst of codes 0, 4, 7     -0.012 -0.012 -0.011  not run within 0.5
========================================= ====== ====== ======= ======= ================

The runs were ``signoff sim`` of the ``model`` bench at commit d8b3163 (with the bench's
minutes changed), extracted core. The tt run's block decks had KLU alone, before their abstol
of 10 pA was added, which ss_cold needed to start. Each corner took 30 to 32 min of wall time
with about nine simulations running on the machine's eight cores. ff_cold was not run within
the time we had.

The planted fault tests/cases/dac_bit2_swap.patch inverts bit 2 of the DAC, so code 4 runs M1
near its code 0 current. The old model's intercept of -12.66 to -14.83 dBm with this fault came
from its pessimism, and the corrected model was not run with it. Its noise figure at ss_hot
rises to 4.88 dB, past the 4.5 dB limit. ``signoff run`` of a configuration holding the noise
bench and that fault alone (2026-12-25) caught it through the noise_figure row at ss_hot, with
2.68 to 4.88 dB over the four corners. The fault tests/cases/follower_tail_slip.patch draws the
follower's tail at a tenth of its width (0.2 mA), aimed at the model's intercept row.
Its parameter run at tt on a patched copy (``python3 model/params.py --corner tt``, 2026-12-25)
gave a gain of 15.64 dB at code 4 and a block intercept of -20.51 dBm after the second pass,
so the iip3 row catches it at tt, while Eq. 15 from the DC sweeps still gave -6.76 dBm. The
model bench and ``signoff run`` were not run with this fault.

The sequencer
-------------

naikor_sequencer (rtl/naikor_sequencer.sv) steps the bias code for the gain screen. A rising
edge of start passes a two-flop synchroniser, so test_en rises on the third clock. The clear then
lasts 10 clocks (200 ns, the detector bench's clear) with code 0, and codes 0 to 7 follow for
``hold`` clocks each. At the end code returns to code_in, test_en falls and done rises, all on
one edge. Every output but code is a flop. code is ``level | (code_in & pass)``, so the
register's code reaches the DAC while rst_n is low and before the clock runs, and at entry and
exit only one input of each gate moves, so no stray code reaches the DAC.

======================== ===========================================================
case                     result
======================== ===========================================================
start while running      ignored
start high through reset not taken as an edge (the synchroniser resets to ones)
rst_n low at any time    idle at once: code = code_in, test_en, test_clear, done low
hold of 0                acts as 1
hold changed mid-run     read as each code begins, so the tester must hold it steady
======================== ===========================================================

The ``logic`` bench (tests/logic) runs the sequencer around the model at tt, with parameters
from the same block runs, and checks the pass-through, the start latency, the clear length,
every code's exact hold, the test_pin levels rising with code, the restore, a start during a
run, resets in three places, holds of 0, 1 and 2, and a hold of 16,000,000 clocks that the
counter must load before a deposit shortens it. Its reset test starts every flop unknown and
counts unknown outputs. The planted fault tests/cases/sequencer_hold_off_by_one.patch runs the
counter to 0 instead of 1, and the bench counted 55 failures on a patched copy (2026-12-24).

The stock OpenROAD flow (flow/, ``make flow``) places and routes the sequencer on ihp-sg13g2 at
the slow and fast library corners with a 5 % derate (231 cells). The stock finish report gives
only the worst path over both corners, so flow/corner_slack.tcl, hooked in as the flow's own
report step, writes each corner's worst setup and hold slack (failures/flow-corner-slack.rst).
Hold binds at both corners, because setup has more than 11 ns to spare at 20 ns.

The ``sequence`` bench runs the whole circuit with the sequencer in d_cosim (Icarus), holds of
13 clocks, a -25 dBm tone and the tester on test_pin. Its outputs reach the IP's pins through a
kit inverter and register_bit's own. Each code is read in the last two clocks of its hold, and
a code counts as an error if its level is missing, if test_en, test_clear or the code pins are
wrong through its window, or if its level is not above the code before. A failed restore adds
one more. A copy of the sequencer that skips code 5 gave 3 errors and an IP with code1 and
code2 swapped at the DAC gave 1 (schematic core, outside the project, 2026-12-24).
Holds of 2 clocks were too short to read (failures/sequence-short-hold.rst).

Crossings outside the locked corners
------------------------------------

``make crossings`` (scripts/crossings.py) runs each block's shortest bench once at every
crossing that the specification's ranges allow beyond the locked corners: ss at -40 and 125 C
with bcs passives, ff at 125 C and 1.08 V with both passive corners, and ff at -40 C and 1.32 V
with wcs passives. The benches are ``ac``, ``noise``, ``sparam``, ``bias``, ``detector`` and
``function``, all with the extracted core. Run on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res, cap, hbt
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 125
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 125
     - wcs
   * - ff_hot_low_bcs
     - ff
     - 1.08
     - 125
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs

``ac``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - gain_db
     - dB
     - 17.71
     - 16.82
     - 17.81
     - 16.36
     - 18.81
     - spec: at least 10
   * - gain_low_db
     - dB
     - 17.78
     - 16.87
     - 17.84
     - 16.43
     - 18.85
     -  
   * - gain_high_db
     - dB
     - 17.59
     - 16.72
     - 17.71
     - 16.25
     - 18.71
     -  

``noise``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - nf_db
     - dB
     - 1.60
     - 2.61
     - 2.50
     - 2.66
     - 1.54
     - spec: at most 4.5
   * - core_rgate_share_pct
     - %
     - 3.1
     - 2.8
     - 3.0
     - 2.8
     - 3.3
     -  
   * - follower_rgate_share_pct
     - %
     - 1.4
     - 1.5
     - 1.3
     - 1.6
     - 1.2
     -  

``sparam``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - s11_max_db
     - dB
     - -18.8
     - -14.6
     - -14.2
     - -14.7
     - -16.8
     - spec: at most -7
   * - k_min
     -  
     - 33.3
     - 34.9
     - 27.0
     - 33.8
     - 26.4
     - spec: at least 1
   * - delta_max
     -  
     - 0.58
     - 0.60
     - 0.63
     - 0.59
     - 0.61
     - spec: at most 1

``bias``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - m1_code0_ma
     - mA
     - 0.697
     - 0.726
     - 0.774
     - 0.768
     - 0.742
     - spec: at least 0.1
   * - m1_code4_ma
     - mA
     - 3.370
     - 3.466
     - 3.609
     - 3.573
     - 3.584
     -  
   * - m1_code7_ma
     - mA
     - 5.354
     - 5.487
     - 5.712
     - 5.639
     - 5.694
     -  
   * - code0_vs_rule
     -  
     - 1.034
     - 1.047
     - 1.073 miss
     - 1.075 miss
     - 1.036
     - budget: 0.95 to 1.05
   * - code7_vs_rule
     -  
     - 0.993
     - 0.989
     - 0.989
     - 0.986
     - 0.993
     - budget: 0.95 to 1.05
   * - m1_margin_code0_mv
     - mV
     - 106.2
     - 107.6
     - 93.6
     - 94.5
     - 106.5
     - budget: 70 to 130
   * - m1_margin_code4_mv
     - mV
     - 99.7
     - 99.7
     - 84.6
     - 85.8
     - 98.1
     - budget: 70 to 130
   * - m1_margin_code7_mv
     - mV
     - 105.0
     - 110.9
     - 92.9
     - 94.8
     - 101.8
     - budget: 70 to 130
   * - vb2_below_vdd_code0_mv
     - mV
     - 384
     - 443
     - 559
     - 558
     - 726
     - budget: at least 100
   * - vb2_below_vdd_code4_mv
     - mV
     - 291
     - 340
     - 455
     - 455
     - 634
     - budget: at least 100
   * - vb2_below_vdd_code7_mv
     - mV
     - 239
     - 276
     - 394
     - 394
     - 582
     - budget: at least 100
   * - irep_source_vds_code7_mv
     - mV
     - 226
     - 262
     - 381
     - 381
     - 568
     - budget: at least 200

``detector``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - step_mv
     - mV
     - 52.0
     - 42.0
     - 48.1
     - 36.9
     - 60.5
     - spec: at least 15
   * - pin_at_entry_mv
     - mV
     - 1080
     - 1080
     - 1080
     - 1080
     - 1320
     -  
   * - code0_level_mv
     - mV
     - 292.1
     - 343.1
     - 401.7
     - 402.2
     - 470.3
     -  
   * - code7_level_mv
     - mV
     - 344.1
     - 385.1
     - 449.7
     - 439.1
     - 530.8
     -  
   * - rf_out_rest_mv
     - mV
     - 493
     - 575
     - 666
     - 666
     - 799
     -  
   * - tail_least_vds_mv
     - mV
     - 338
     - 433
     - 509
     - 532
     - 624
     - budget: at least 100

``function``:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low_wcs
     - ff_hot_low_bcs
     - ff_cold_wcs
     - limit
   * - tran_gain_db
     - dB
     - 17.46
     - 16.60
     - 17.58
     - 16.13
     - 18.58
     - spec: at least 10
   * - rf_out_rest_mv
     - mV
     - 491
     - 573
     - 665
     - 665
     - 798
     -  
   * - tail_least_vds_mv
     - mV
     - 416
     - 505
     - 589
     - 600
     - 712
     - budget: at least 100

The runs took 183.2 minutes of CPU, and every run gave all its figures. Every row of the
specification holds at every crossing: the gain is at least 16.13 dB (transient, ff at 125 C
and 1.08 V with bcs passives), the noise figure at most 2.66 dB, S11 at most -14.2 dB, K at
least 26.4, Delta at most 0.63, M1 at least 0.697 mA at code 0 and the detector step at least
36.9 mV. The hot, low-supply ff crossings are the worst for noise figure and S11 with the slow
hot corner, and ff_cold_wcs has the highest gain.

One of the design's own targets, not a row of the specification, is missed: at ff, 125 C and
1.08 V code 0 runs 7.3 % (wcs) and 7.5 % (bcs) above I(code), against our 5 %. It is 4.0 % at tt
and grows with fast transistors and heat; its cause was not isolated by a separate run. The
specification asks of code 0 only that M1 carries at least 0.1 mA, which holds seven times
over, and the codes stay in order, so the miss is recorded here and not mended. M1's VDS less
VDSAT stays within 70 to 130 mV, vb2 at least 239 mV under vdd, and the follower's tail keeps at
least 338 mV of VDS.

Mismatch
--------

``make mismatch-bias`` and ``make mismatch-detector`` (scripts/mismatch.py) run the ``bias`` and
``detector`` benches at tt, once on the nominal models and once for each fixed seed from 1 to 30
on the kit's mismatch models; the bias chain with the extracted core, the detector with the
core's schematic. The locked gain_mismatch row stays in CI.
Run on 2026-12-24:

The bias chain (``make mismatch-bias``, 11.7 min of CPU):

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - nominal
     - worst
     - best
     - mean
     - sigma
     - worse when
     - limit
   * - m1_code0_ma
     - mA
     - 0.731
     - 0.649
     - 0.919
     - 0.734
     - 0.0616
     - lower
     - at least 0.1
   * - m1_code4_ma
     - mA
     - 3.516
     - 3.220
     - 4.101
     - 3.519
     - 0.202
     - lower
     -  
   * - m1_code7_ma
     - mA
     - 5.575
     - 5.173
     - 6.365
     - 5.577
     - 0.275
     - lower
     -  
   * - code0_vs_rule
     -  
     - 1.040
     - 1.121
     - 1.005
     - 1.042
     - 0.0265
     - farther from 1
     -  
   * - code7_vs_rule
     -  
     - 0.991
     - 0.970
     - 1.000
     - 0.991
     - 0.00792
     - farther from 1
     -  
   * - m1_margin_code0_mv
     - mV
     - 105.8
     - 68.6
     - 142.4
     - 106.3
     - 17.2
     - lower
     -  
   * - m1_margin_code4_mv
     - mV
     - 96.8
     - 65.4
     - 119.5
     - 95.7
     - 12.3
     - lower
     -  
   * - m1_margin_code7_mv
     - mV
     - 103.1
     - 71.6
     - 125.8
     - 102.2
     - 12.3
     - lower
     -  
   * - vb2_below_vdd_code0_mv
     - mV
     - 577
     - 543
     - 608
     - 577
     - 16.2
     - lower
     -  
   * - vb2_below_vdd_code4_mv
     - mV
     - 484
     - 468
     - 504
     - 485
     - 10.2
     - lower
     -  
   * - vb2_below_vdd_code7_mv
     - mV
     - 429
     - 413
     - 448
     - 431
     - 9.87
     - lower
     -  
   * - irep_source_vds_code7_mv
     - mV
     - 414
     - 400
     - 432
     - 416
     - 9.11
     - lower
     -  

Codes 0, 4 and 7 stay in order in all 30 samples, and M1 carries at least 0.649 mA at code 0
against the 0.1 mA limit. Two of the chain's own design targets, which are not rows of the
specification, are missed in some samples. Code 0 sits up to 12.1 % above I(code) (seed 18,
where M1 carries 4.10 mA at code 4 and 0.919 mA at code 0), against our 5 % target; the code 0
current is still far above its floor and the codes keep their order. M1's VDS less VDSAT falls to 65.4 mV
at code 4 in the same sample, against our 70 mV target: there M1 carries 17 % more than
nominal, which raises its VDSAT. That figure reads VDSAT from the
bench-side copy xsense, which draws its own mismatch, so its spread is that of one copied cell
and not of the ten cells of M1; the replica's own offset moves vb2 by 10 mV (one sigma), which
the 95.7 mV mean margin absorbs. vb2 stays at least 413 mV under vdd, and the replica's source
keeps at least 400 mV of VDS at code 7.

The detector (``make mismatch-detector``, 140.0 min of CPU, run on 2026-12-24 with the
schematic of naikor_core, as the Makefile sets for this target):

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - nominal
     - worst
     - best
     - mean
     - sigma
     - worse when
     - limit
   * - step_mv
     - mV
     - 44.2
     - 43.1
     - 45.2
     - 44.0
     - 0.541
     - lower
     - at least 15
   * - pin_at_entry_mv
     - mV
     - 1200
     - 1200
     - 1200
     - 1200
     - 0
     - farther from nominal
     -  
   * - code0_level_mv
     - mV
     - 397.3
     - 403.7
     - 397.3
     - 397.8
     - 3.16
     - farther from nominal
     -  
   * - code7_level_mv
     - mV
     - 441.5
     - 448.4
     - 441.5
     - 441.8
     - 3.46
     - farther from nominal
     -  
   * - rf_out_rest_mv
     - mV
     - 677
     - 672
     - 683
     - 678
     - 2.52
     - lower
     -  
   * - tail_least_vds_mv
     - mV
     - 538
     - 533
     - 547
     - 539
     - 3.34
     - lower
     -  

The step stays between 43.1 and 45.2 mV in all 30 samples against the 15 mV limit, a sigma of
0.54 mV, and the code 0 level moves by 3.2 mV (one sigma). The step is 44.2 mV nominal on the
schematic core and 53.0 mV on the extracted core at tt, where the amplifier's gain is 1.4 dB
higher (18.0 against 16.6 dB).
The same target was first started on the extracted core; at 13 min of CPU a run it was stopped
after the nominal run and seeds 1 to 7, to free the machine. Those runs gave a 53.00 mV step
nominal and 53.14, 53.10, 53.82, 52.27, 53.54, 53.37 and 53.55 mV for seeds 1 to 7, a spread
like that of the schematic core. The other 23 seeds were not run on the extracted core.

What was not run
----------------

* The model's bench at ff_cold and at the crossings outside the locked corners, its block
  two-tone passes at codes other than 4, and the whole circuit's two-tone run at -35 dBm.
* The ``sequence`` bench at corners other than tt (its row is at tt alone), a gate-level run of
  the flow's routed netlist against the logic bench, KLayout DRC of the flow's GDS and the flow's
  ``make lvs``, which fails as installed.
* ``power`` and ``twotone`` at the crossings other than ff_cold_wcs, and mismatch of rows other
  than the gain, the bias figures and the detector step.
* The two-tone level sweep on the extracted core above -40 dBm, with the step held.
* Extraction of wiring resistance: the core's extraction is capacitance only, as its
  configuration asks, so the gate bus and d1 straps carry no series resistance in the runs.
* Antenna and density rules on the core (sign-off does not run them on this cell).
