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
7.0 nH and 0.9 nH on signoff's finger-by-finger extraction. Lg was later re-trimmed to 7.5 nH
on the folded core (section "The folded core").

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
These figures are from the finger-by-finger netlist. The sign-off now simulates the folded core,
whose M1 has less gate capacitance, and Lg is 7.5 nH (section "The folded core").

Gain and the load
-----------------

The load at d2 is Ld (8 nH, tuned against about 0.9 pF at d2) with an rppd shunt RSH of 168 ohm
across it. Ld's own loss at Q = 10 is r = 9.6 ohm in series, about 965 ohm in parallel, so the
load at resonance is about 143 ohm. The gain is set by a resistor and follows the rppd corner
rather than the transistors. RSH was trimmed in the ``ac`` bench on the extracted core to
17.99 dB at tt. The follower is AC-coupled through 5 pF, its gate is held at vdd by 7.9 kohm,
and it passes 0.742 of the d2 swing into the mixer load at tt (benches/blocks/output_side.sp,
extracted core). The schematic core used to give 1.3 dB less gain. The cause was the kit's
pre_layout=1 on its devices rather than their gate resistance, and the schematic now tracks the
folded core within 0.2 dB (section "The schematic core as drawn").

How the shunt and Ld came to these values is in failures/follower-gain-shortfall.rst and
failures/output-follower-coupling.rst.

Bias chain
----------

iref (10 uA) sets a PMOS diode MREF of 40 x 2 um. Every unit of the DAC is an exact copy of it,
each its own instance and each one 40 um finger. A base unit and units of weight 1, 2 and 4 are
steered by the code into vb1, where the core's own cascoded diode takes them: MB1 is one 10 um
finger of M1's RF cell and MB2 two 10 um fingers of M2's cell at vb2, so M1 carries 70 times the
DAC current, I(code) = I4 (1 + code) / 5. An rppd of 75 ohm under MB1 (RDEG) stands for the
series loss of Ls times 70. With two fingers MB2 runs at under half of M2's current density,
which makes up for its 0.3 V of VDS against M2's 0.9 V: MB1's drain is within 1 mV of M1's at
code 4 and within 12 mV at codes 0 and 7 at tt, where a single finger left it 29 mV low and M1's
current 4 % high. MB1 and MB2 are drawn at the left end of the M1 and M2 rows, at the rows' pitch
and orientation, with a shorted dummy cell on each side, so the mirror's ratio rests on a drawn
match (section "The other blocks drawn"). A second set of units feeds irep = 10 uA (2 + code) into the replica, and two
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
about 60 ns at tt by hand. Measured with the tone, it is 73 ns at tt and 85 ns at ss_hot at
code 0, and up to 100 ns at code 7 (section "Settling and transient windows"). A clear switch on the hold node discharges the test pin
through the transmission gate at test entry. In normal mode vbd is held at vss, so the
detector carries no current, but its gate bias stack stays on whenever en is high. Without it
MD's gate rested near vss under a drain at vdd, 1.25 V from drain to gate at ff_cold before any
signal, with rf_out's swing coupled onto it (review R11, failure note "Detector input device
over the supply rating in normal mode"). With the stack on, MD rests at 0.53 V from drain to
gate. The stack draws about 8 uA in normal mode, 0.14 % of the IP's supply current, against
the plan's budget of under 1 uA for the detector in normal mode. The detector's own local
inverter on en (MPE, MNE) switches it, so test_on still turns only the tail and the
transmission gate.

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

Power-down
----------

Beyond the specification, the IP has an enable input, en, high in use. With en low no block
carries bias current, rf_out rests near vss and test_pin is left to the rest of the chip. Most
of the mode's devices sit in a sixth leaf cell, naikor_enable, placed in the top level between
the iref pin and the DAC's reference diode. The few that must sit inside another block are
there: the follower's gate and tail switches, the start switch beside RB1 in the drawn core, and
the detector's own inverter on en. Every device is sg13_lv MOS at L = 0.13 um unless the table
says otherwise:

=================== ================================ ============== ==================================
device              connection                       size (um)      why that size
=================== ================================ ============== ==================================
MINVENP, MINVENN    inverter on en (enable cell)     1 / 0.5        the DAC's local inverter, about
                                                                    20 fF of switch gates behind it
MREFN, MREFP        series switch, iref pin to ref   2 and 2        its drop comes off the
                                                                    generator's headroom, never
                                                                    off the mirror
MREFOFF             ref to vdd while en is low       1              carries only the gates' leakage
MOFFVB1, MOFFVB2,   vb1, vb2, vbf to vss while en    0.5 each       only drains nodes with no feed,
MOFFVBF             is low                                          about 1 fF and pA when off
NAND and inverter   test_on = test_en and en         1 / 1, 2 / 1   drives the detector's gate and
                                                                    both local inverters (30 fF)
wake-up assist      one-shot, ref bank, probe, vb1   see "Wake-up"  about 120 ns of help after en
                    and vb2 pulls (enable cell)                     rises, off otherwise
MSTART              g1 to vb1 (core, beside RB1)     10, 2 fingers  charges g1 and the board block
                                                                    from vb1 for about 120 ns
MGATEOFF            follower gate to vss asleep      0.5            turns MF off, 1 fF beside MF's
                                                                    220 fF
MGATEFEED           vdd to RG's top, PMOS, on in use 1              opens RG's feed asleep, so the
                                                                    pull-down draws nothing
MTAILON             under the tail MT, on in use     100, 10        a third off device in MF's
                                                     fingers        stack asleep, 13 to 15 mV at 2 mA
MFOLON              under MFOL in the DAC, always on 1              a 1/100 copy of MTAILON, so the
                                                                    tail mirror keeps its ratio
MPE, MNE            inverter on en (detector)        2 / 1          turns the detector's gate bias on
                                                                    whenever en is high
=================== ================================ ============== ==================================

The series switch drops 34 mV at tt, 47 mV at ss_cold and 48 mV at ss_hot at 10 uA, and
18 mV at ff_cold (operating points of the whole circuit through ``scripts/blocksim.py`` with the
extracted core, 2026-12-25), so the pin sits at about 0.40 V at ss_cold against 0.44 V on the
diode. The generator's requirements that follow are in the datasheet (section "Power-down").

ref is the DAC's old iref net: MREF's gate and drain and the gate line of all 22 PMOS units,
so with the series switch open and MREFOFF on, every unit is off. The DAC and the detector get
test_on in place of test_en, so with en low the detector's gate bias is off, its transmission
gate is open and the DAC's own clamp holds vbd at vss through test_on. The pull-downs on vb1,
vb2 and vbf sit on bias nodes. Three switches do not: MSTART sits on g1, MGATEOFF on the
follower's gate and MTAILON in the tail's source. Each is off or fully on in use, and the
noise, gain and match runs below show what they cost.

The bench's iref generator had to change with the mode, since an ideal current source drives a
cut pin far below vss. It is now a cascoded NMOS mirror from the ideal 10 uA reference (failure
note "Bench reference mirror off by 10 %"). Each step was checked at tt on the extracted core
with ``signoff sim signoff/naikor.toml ac noise sparam bias power --corner tt --samples 0`` and
the ``detector`` bench on 2026-12-25, first on commit bbea12d, then on bbea12d with only the new
generator, then with the whole mode:

============================== ============ ================ ===============
figure at tt                   bbea12d      new generator    power-down mode
============================== ============ ================ ===============
gain (dB)                      17.991       17.992           17.990
noise figure (dB)              1.9422                        1.9421
largest S11 (dB)               -16.127                       -16.126
smallest K                     29.934                        29.938
largest abs(Delta)             0.60191                       0.60194
M1 current, code 0 / 4 / 7     0.7313 /     0.7317 /         0.7312 /
(mA)                           3.5156 /     3.5171 /         3.5150 /
                               5.5748       5.5773           5.5738
supply power (mW)              7.106                         7.105
detector step (mV)             52.999       53.092           53.124
============================== ============ ================ ===============

The noise figure did not rise. The series switch sits in a branch fed by a current source, and
the switches that are off add nothing that the run can see.
The ``model`` bench at tt with the mode (``signoff sim signoff/naikor.toml model --corner tt``,
2026-12-25, 187 s of CPU) gave an intercept of -6.874 dBm and a gain error of -0.010 dB, against
-6.88 dBm and -0.012 dB in the model's own notes.

Asleep current
~~~~~~~~~~~~~~

The ``powerdown`` bench meters the IP's own vdd through a 0 V source, so the register bits, the
mixer load and the tester are not counted. The awake current comes from a supply ramp with en
high, averaged from 1.5 to 2.5 us. The asleep current comes from a second transient that starts
at the operating point with en low, which is where a long sleep ends, and the run fails unless
the two halves of its window agree within 2 %. We moved to that start because a transient
through en's fall stalls below 1 ps steps at 25 C and below once MF's gate is pulled down (the
RF model's charges in deep cut-off, failure note "Power-down bench stalled after en falls").
On the commit before the change (1fb4a69) the settled start gave the same figure within 0.3 %
at 125 C, and lower figures at the cold corners, where the old 4 us wait still carried rf_out's
creep on the mixer load.

At ff, 1.32 V and 125 C the IP drew 11.3 uA asleep, 9.05 uA of it in the follower (review R10):
MF's gate stayed at vdd through RG, rf_out floated up to 1.1 V and the 200 um tail MT put its
whole off-state leakage on the supply. Pulling the gate to vss (MGATEOFF, with MGATEFEED opening
RG's feed) brought that to 4.63 uA, and the rest was still leakage of stacked RF devices near
threshold. MT alone leaks 9.7 uA with 1.32 V across it there, one M1 cell 0.94 uA, at about
100 mV a decade. MTAILON, a 100 um switch under MT, makes the follower a three-device stack
while asleep. The table splits the asleep current by block supply at that crossing
(``scripts/asleep_split.py`` on the powerdown deck, 2026-12-25):

=========================================== ============ ============= =============
block                                       gate at vdd  gate pulled   with the
                                            (1fb4a69)    down, tail    wake-up
                                                         switch        assist
                                                         (0bc21f5)     (e0d2fcf)
=========================================== ============ ============= =============
core (M1 under M2, fed through Ld)          1.87 uA      1.87 uA       1.87 uA
follower (MF, MT, RSH's share of the core)  9.05 uA      0.46 uA       0.46 uA
bias DAC                                    0.18 uA      0.18 uA       0.18 uA
detector                                    0.12 uA      0.11 uA       0.11 uA
enable cell                                 0.08 uA      0.08 uA       0.23 uA
total                                       11.30 uA     2.69 uA       2.85 uA
of the total, out through the iref pin      0.04 uA      0.04 uA       0.06 uA
=========================================== ============ ============= =============

The first column was averaged 4 to 5 us after en falls, the others from the settled start
(``SPICE_USERINIT_DIR=... python3 scripts/asleep_split.py RUN.sp`` on the powerdown runs at
ff_cold with 125 C, 2026-12-25 and 2026-12-26). The
core's 1.87 uA is M1 and M2 in series with both gates at vss, and only a switch in the RF path
would cut it, so we left it. The DAC's 22 PMOS units, the detector's MD and the enable cell's
pull-downs make up the rest, all subthreshold leakage at VGS = 0 with no node floating. In use
MTAILON costs the tail 13 to 15 mV of headroom (287 mV of tail VDS at the trough at ss_cold,
against 302 mV before) and the gain rises by 0.05 dB, because MFOLON keeps the mirror's ratio
within 0.4 %. The plan put every power-down switch on a bias node; the tail switch is the
exception, since no switch on a bias node reaches the follower's stack.

The rows hold the asleep current to 1 uA at tt, to 3 uA at ff, 1.32 V and 125 C (the ff_cold
corner run at 125 C, ``powerdown_current_hot``), and to 1 % of the normal-mode current at every
corner. The figures of the CI run are in the datasheet. Over the crossings, from ``signoff sim
signoff/naikor.toml powerdown`` with ``--at`` on 2026-12-25 (commit 0bc21f5, before the wake-up
assist):

=================================== ============= ============= ==============
crossing                            asleep (uA)   awake (mA)    share (%)
=================================== ============= ============= ==============
ff, 1.32 V, 125 C                   2.688         6.170         0.044
ff, 1.32 V, 125 C, test_en high     2.693         6.235         0.043
ff, 1.08 V, 125 C                   2.551         5.940         0.043
tt, 1.32 V, 125 C                   0.778         6.062         0.013
ss, 1.32 V, 125 C                   0.201         5.949         0.0034
=================================== ============= ============= ==============

Wake-up
~~~~~~~

The ``wakeup`` bench starts from the operating point with en low, which is where a long sleep
ends, with a -30 dBm tone on from the start. en rises at 0.1 us through its register bit, and
``python3 -m naikor_rf.wake`` demodulates rf_out over windows of four whole periods that slide
by one period. wake_ns runs from en's edge to the end of the last window whose gain is more than
0.5 dB from the settled gain, which a second run, awake from its operating point, gives over its
last 100 ns. The deck also prints the bias chain's own constants from en's edge: the mirror gate
line (ref) and vb1 within 5 mV of their final levels, and g1 at 63 % of its final level.

Without help the wake-up rested on the chip's reference generator (review R13). Asleep the
enable cell opens the iref pin and holds the gate line of the 22 PMOS units (MREF, the DAC, the
irep units and the fixed feeds, 1760 um^2 of gate) at vdd, and at wake only the generator's
10 uA pulled it down by about 0.55 V, with MREF alone setting its last approach. After that M1's
gate still charged the board's 10 pF through RB1. The line was within 5 mV at 515 ns and the
gain within 0.5 dB at 652 to 737 ns, and a slower generator or more pin capacitance moved both.

The enable cell now drives a wake-up assist from a one-shot of three RC stages (rppd and
cap_cmim, each capacitor shorted while en is low, so a short sleep still gives a full pulse).
Squared taps of the delay line set three phases, given here at tt:

============ ============== ================================================================
phase        from en, tt    what happens
============ ============== ================================================================
pull         0 to 35 ns     ref is pulled through RPULLREF into a bank of twelve copies of
                            MREF, vb1 gets about 0.35 mA into seven copies of MB1, and vb2 a
                            pull-up through 1.5 kohm
late         to about       the bank stays on ref and 13 times the pin's own current is drawn
             115 ns         out of it, so ref settles where every unit carries the
                            generator's current, with 13 times MREF's gm
start        to about       MSTART, beside RB1 in the core, holds g1 on vb1, so MB1's diode
             125 ns         sets M1's gate rather than RB1 and the board block
============ ============== ================================================================

During pull and late the pin feeds MPROBE, a copy of MREF, in place of MREF itself. Its current
is copied by MCOPY and scaled by thirteen NMOS copies, so the bank's level follows the
generator and not a resistor, and the pin does not jump when it returns to MREF. We first fed
the bank from rppd, and that left ref 13 to 18 mV off at three corners (failure note
"Wake-up assist fed from a resistor"). The assist is off while the IP sleeps and after its pulse.

MSTART is 40 um in eight fingers. At ss_cold (1.08 V, -40 C) its gate has only about 0.5 V of
drive, and at 10 um g1 still lagged vb1 by 20 mV when the pulse ended, which gave 254 ns there.
A switch that wide loads the RF input while it is on, so the gain sits about 1 dB low until
start falls, and the pulse must not outlast g1's settling. pull and boost come from the squared
taps, because a NOR fed from the RC node gave boost a 25 ns edge during which the pin fed neither
the probe nor MREF (failure note "Start switch too weak at ss_cold").

The assist is sized for leakage. At ff, 1.32 V and 125 C a minimum-length NMOS leaks 7 nA per um
at VGS = 0 and a longer one leaks more, while a PMOS leaks 15 nA per um at L = 0.13 um and
1.4 nA at 0.5 um. So the NMOS switches that face a full supply asleep are stacked in pairs, and
the logic pull-ups are long (failure note "Wake-up assist leaked past the
asleep budget"). The assist then adds about
0.14 uA asleep at that crossing. The CI figures of the wake-up and the asleep current at every
locked corner are in the datasheet. The runs that closed it (``signoff sim signoff/naikor.toml
wakeup --corner C -j 1``, folded core, commit 5099ab2, 2026-12-26):

========= ========== =============== =============== =============
corner    wake_ns    ref within 5 mV vb1 within 5 mV CPU (s)
                     (ns)            (ns)
========= ========== =============== =============== =============
tt        128.4      31.0            130.6           171 to 187
ss_hot    160.5      53.0            165.9
ss_cold   180.0      58.0            168.4
ff_cold   160.5      19.4            43.2
========= ========== =============== =============== =============

In those runs the wake-up ended shortly after start fell at tt, ss_hot and ff_cold, and with
g1's own settling at ss_cold. The deck stops 0.5 us after en rises, which gave the same wake_ns
at tt and ss_hot as a 1 us run (234 against 157 s of CPU a corner). It runs on KLU with a gmin
of 1 pS, without which KLU stopped at its first step at ss_cold. At tt that deck gave the
default solver's figures (wake_ns equal, the asleep current within 0.0005 uA); the other corners
were not compared.

Off, MSTART's gate sits about 0.5 V below both its ends, so it adds no noise that the runs
resolve (2.186 against 2.192 dB at tt with the 10 um switch, schematic core; 2.174 dB at tt with
40 um on the folded core) and about 30 fF on g1, which lowered the settled gain by 0.05 dB at tt
and 0.10 dB at ss_cold. At ff, 1.32 V and 125 C g1 sat 0.9 uV under vb1 with and without the
switch, so its leakage onto g1 is nothing the run resolves.

Two runs at tt checked what the wake-up asks of the generator (deck copies run through
``scripts/blocksim.py``, 10 um MSTART, 2026-12-25). Another 1 pF on the pin (2 pF in all) gave the
same 124.7 ns as the bench's 1 pF. A generator whose current came back as 1 - exp(-t / 1 us) from
en's edge, after collapsing while the pin was open, gave 2288 ns: the IP copies the generator's
current from the end of the pull phase to the end of the late phase, so a generator that
recovers slowly sets the wake-up by itself. The datasheet states the requirements that follow.

With every block drawn and extracted, the extraction adds 42 to 56 fF to each of the one-shot's
delay nodes beside their 489 fF capacitors, so each RC stage ran 9 to 11 % long and start fell
11 ns late. RDELAY1, RDELAY2 and RDELAY3 are now 230.7, 275.3 and 74.82 um long (from 250.8,
301.4 and 83.4 um), in schematic and layout alike, so a ``--schematic`` run sees a start pulse
about 9 % short (failures/wakeup-enable-delay-wiring.rst). The wake-up deck runs on KLU with a pivot
threshold of 0.1: at KLU's default of 1e-3 it kept a near-zero pivot on MB2's source node, which
floats between two off devices asleep, and the first step after the operating point failed
(failures/wakeup-klu-pivot.rst). It runs at reltol 1e-3, where the 20 ps step limit sets most
steps. Against the default solver at reltol 1e-4 at tt on the same netlists it gave the same
wake_ns (131.05 ns) and bias constants within 0.002 ns, the settled gain 0.048 dB lower, the
isolation 0.13 dB lower and the asleep current 0.0123 against 0.0115 uA, at 227 against 372 CPU
s. The asleep rows come from the ``powerdown`` bench, which keeps reltol 1e-4.

At ss_cold ref now settles in 152.8 ns against 58 ns before the enable cell was drawn, and its
settling sets the wake-up there. When the start switch opens, about 169 ns after en, the assist
has left ref about 5 mV above its level, and ref then settles on the generator's 10 uA with a
constant of about 130 ns. M1's and the follower's currents are 10 to 14 % short, so the gain
sits 0.45 to 0.55 dB under its settled value from about 170 to 230 ns and comes within 0.1 dB
only after about 400 ns. A few hundredths of a dB then move the 0.5 dB crossing by tens of ns,
and the generator decides them. The bench's iref_source is a cascoded mirror near the edge of
its compliance at the pin's 0.40 V, and its output conductance speeds ref's settling. Copies of
the wakeup deck on the present circuit (unchanged since commit 1cee6e1), with every block
extracted and only iref_source replaced by an ideal 10 uA sink that holds its current down to
0.2 V, with 2 pF on the pin and no recovery delay, meet every line of the datasheet's generator
table. At ss_cold such a copy gives wake_ns 198.4 ns against 164.2 ns, and a run of it at a 5 ps
step and reltol 1e-4, read in 2 ns windows against the ac gain (19.50 dB), gives 228 ns, so
ss_cold fails 200 ns with an ideal generator. At ff_cold the gain is about 0.6 dB above its
settled value when the switch opens and falls back as slowly, and the same kind of run gives 187
ns against 156.3 ns. Why the assist leaves ref 5 mV off at ss_cold was not looked into.

A start pulse fires on en's rising edge alone, not on a code step. The detector bench starts
each code from its own operating point and its windows are set by the detector's own constant,
so it would not shorten. The sequence bench's 13-clock holds include M1's gate constant after a
step, and a pulse on code steps might bring them to about 10 clocks, about 19 % of that run's
length (an estimate from the deck, not a run). The benches were not changed.

The model follows en. With en low rf_out is 0, and test_pin is not driven: it decays on the
tester's 10 Mohm and 50 pF as with test_en low. When en rises after time 0 the gain is scaled by
1 - exp(-(t - wake_delay) / wake_tau), and a rise without those two entries in the parameter
file stops the model. model/wake.py measures them at the corner from two block runs of the
bias chain and core with the enable cell's assist (the core's gain and M1's current at the eight
codes, then a wake-up at code 4 with no tone), taking the gain to follow M1's current along that
table. It places the model's 50 % point and the last time the gain leaves the 0.5 dB band, from
either side, on the block's, since the start pulse can carry the gain above its settled value.
At tt (the ``logic`` bench, commit e0d2fcf, folded core, 2026-12-26) it gave wake_delay 0 ns and
wake_tau 44.6 ns, so the model's gain is within 0.5 dB 128.5 ns after en, against the whole
circuit's 128.4 ns in the wakeup bench. Before the assist it gave 358.9 and 111.2 ns, 679.6 ns
against 650.5 ns.

Mode changes
~~~~~~~~~~~~

Each was run once, at tt, with the three commands of ``make wake-modes`` on 2026-12-25, on the
circuit before the follower's sleep switches and the wake-up assist, so its wake_ns is the old
650.5 ns. The long sleep in test mode was run on the present circuit. A first form of it
dropped en after 0.6 us for 10 us, and it stalled at en's fall at tt (failure note "Power-down
bench stalled after en falls"), so the deck now starts asleep:

.. list-table::
   :header-rows: 1

   * - run
     - what it does
     - result
   * - sleep in test mode (``benches/blocks/sleep_in_test.sp``, schematic core)
     - test mode from the operating point with a -25 dBm tone, en low from 0.6 to 1.6 us with
       test_en held high
     - test_pin held at 429.9 mV. Asleep it moved at most 0.75 mV down and 0.11 mV up (the
       transmission gate's kick as it opens) and ended 0.71 mV low. When en rose the gate closed
       onto a hold node that had drifted with its bias off, so the pin dipped 31 mV for about
       0.4 us and was back within 0.66 mV of its old level 0.9 us after en
   * - isolation (``wakeup`` at -25 dBm, extracted core)
     - the wakeup bench with 35.6 mV of EMF
     - rf_out 44.9 dB below its settled level while asleep (-27.2 dB of gain against 17.75 dB),
       and wake_ns 650.5
   * - code changes asleep (``wakeup`` with code 7 from 20 to 45 ns, extracted core)
     - code 4 to 7 and back while asleep, en rising at 100 ns
     - 0.060 uA averaged over the 55 ns after the last change, and wake_ns 650.5, the same as
       the run without code changes (0.058 uA and 650.5 ns)
   * - long sleep in test mode (``benches/blocks/long_sleep_in_test.sp``, folded core)
     - test mode with a -25 dBm tone, from the operating point with en low and test_en high,
       which is where a sleep much longer than the tester's 0.5 ms ends; en rises at 0.1 us
     - test_pin had drained to 1.0 mV. After en rose the detector charged it, and it stayed
       within 1 mV of its settled level (443.5 mV, from a second run awake) from 650 ns on
       (the circuit of commit c2db849, ``scripts/blocksim.py``, 553 s of CPU, 2026-12-26)

So a tester that drops en in the middle of a screen finds test_pin where it left it, and must
allow about 1 us after en rises before it reads again, whether the sleep was 1 us or long
enough for the pin to drain. The sleep-in-test run printed its held
level in volts under a name ending in _mv; the deck now prints millivolts.

The isolation run's post step takes 20 mV of EMF for its gains, so its settled and asleep gains
read 5.0 dB high; the isolation, a ratio, is right as printed.

Settling and transient windows
------------------------------

Two constants set every window. M1's gate is fed from vb1 through RB1 (8 kohm), and vb1 is
MB1's diode, so the gate sees RB1 plus MB1's 1/gm against the 10 pF board block and Cgs1.
MB1's 1/gm grows as the code falls, so the constant is longest at code 0. The detector's hold
node and the tester's 50 pF settle through the detector's own conductance, I_det / (n UT) at
the tone's level, which falls a little at code 7. Both were measured on the extracted core
with benches/blocks/gate_settling.sp (no tone, code 4 to 0 and then to 7, from the operating
point) and benches/blocks/detector_settling.sp (the clear lifted at a settled code 0 or 7 with
the -25 dBm tone), each constant from the distance to the final value at two times in the
tail:

=========== ============= ============= ================= =================
corner      gate, code 0  gate, code 7  detector, code 0  detector, code 7
=========== ============= ============= ================= =================
tt          146 ns        102 ns        73 ns             87 ns
ss_hot      164 ns        114 ns        85 ns             100 ns
ss_cold     142 ns        109 ns        76 ns             93 ns
ff_cold     129 ns        93 ns         65 ns             79 ns
=========== ============= ============= ================= =================

The runs were ``python3 scripts/blocksim.py benches/blocks/gate_settling.sp CORNER -c
build/extracted/naikor_core.spice`` and the same for detector_settling.sp with ``-p code7=0``
and ``-p code7=1``, at commit e4dce1c, on 2026-12-25. M1's current
settles with nearly the same constant as its gate (121 to 146 ns at code 0). The follower's
coupling (CC RG, 40 ns) and the vb2 filter (RB2 CB2, 8 ns) are much shorter.

The windows open after at least five of the slowest constant that acts on them:

* ``bias`` opens its code 4 window 1.5 us after the supply ramp and its code 0 and code 7
  windows 0.9 us after their steps (5.5 and 7.9 gate constants at ss_hot).
* ``power`` averages from 1.5 to 2.5 us and ``function`` reads its tone from 1.1 to 1.2 us,
  1 us after the supply ramp. The tone starts at 0.9 us, five of the follower's coupling
  constant before the window.
* ``detector`` reads each code in a run of its own from that code's operating point, entering
  test mode at 50 ns with a 200 ns clear. With no code step, M1's gate has nothing to settle,
  and each window opens five of the detector's own constants at ss_hot after the clear lifts:
  430 ns at code 0 and 500 ns at code 7 (section "Windows cut to what they measure").
* ``wakeup`` takes its settled gain from a 0.2 us run awake and stops 0.5 us after en rises,
  at least 300 ns after the wake point at every corner since the wake-up assist.
* ``sequence`` holds each code for 13 clocks (260 ns), only 1.6 to 2.7 gate constants, so its
  levels are not settled values. Its row checks only that every code is present and above the
  one before, which a level short of its final value still shows, and ``detector`` reads the
  settled step at every corner. Holds of five constants (35 clocks) would nearly triple the
  simulated time of the most costly bench.

With the 0.6 us settling windows of the detector bench before 2026-12-25, the code 7 level
was 0.42 mV under its settled value at tt and the code 0 level 0.44 mV over it, so the step
read 0.87 mV short (failures/detector-window-settling.rst).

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
microsecond, twice the estimate above. A 0.8 us schematic trial with a sine in place of the
pulse clock took as long (145 s against 157 s), so the clock edges are not the cause, and
12-clock holds in place of 13 would save about 5 %. The same bench took 18.5 min of CPU on the
schematic core. These figures are from the decks before 2026-12-25. The section below gives
what sets the cost and how it was cut.

Cost of the transient runs
--------------------------

Most of the sign-off's CPU goes to the transient benches of the whole circuit with the
extracted core, where every point of a 1.9 GHz tone costs a solve of 130 finger devices with
their NQS and substrate networks. We cut that cost in three ways, none of which changes what a
bench checks:

* A transient deck may set ``.options method=gear reltol=1e-3 klu`` itself, where every figure
  it prints agreed with gear at reltol 1e-4 within the tolerance beside its .options line.
  Only ``function`` does, and it halves its CPU. ``detector`` and ``sequence`` stay at
  reltol 1e-4, because their steps moved by up to 0.55 and 1.4 mV, and run on KLU alone
  (section "KLU at reltol 1e-4, and trtol" below). ``bias`` and ``power`` keep gear at reltol
  1e-4 on the default solver: they take under half a minute, and their runs with the new
  options were not made. A deck's own options
  come after the header that signoff writes from the configuration's [spice] options
  (method=gear reltol=1e-4), and ngspice takes the later value: a check deck with both lines
  ran with reltol 0.001 and reported KLU as its solver. The [spice] options stay as they are,
  because they reach the .noise and .ac decks too, and KLU is not used with .noise.
* ``detector`` and ``sequence`` start from the operating point rather than a supply ramp, which
  saves the 0.5 to 0.6 us that each spent stepping at 20 ps while the bias settled. The
  ``function`` bench keeps the ramp and judges the start-up.
* Windows open after five of the measured constants (section "Settling and transient
  windows"), which made the ``detector`` run 1.8 us and the ``bias`` run 4.4 us long.

The runs below are ``signoff sim signoff/naikor.toml BENCH --corner CORNER --out
build/cost/...``, each under /usr/bin/time, with the extracted core, on 2026-12-25. CPU is user
plus system time in minutes, almost all of it ngspice's. Four of these runs went side by side
with three or four runs of other work on the same eight cores (load average 7 to 9), so the
wall times are those of about eight runs at once, and the CPU times carry some of that load.
The before column is commit bbea12d and the after column commit d5c89bd.

======== ======= ========== ========= ==========
bench    corner  CPU before CPU after wall after
======== ======= ========== ========= ==========
bias     tt      0.3        0.4       0.4
bias     ss_hot  0.3        0.4       0.4
bias     ss_cold 0.3        0.4       0.4
bias     ff_cold 0.3        0.4       0.4
power    tt      0.2        0.2       0.2
power    ss_hot  0.2        0.2       0.2
power    ss_cold 0.2        0.2       0.2
power    ff_cold 0.2        0.2       0.2
detector tt      19.8       20.9      23.0
detector ss_hot  19.8       21.2      22.9
detector ss_cold 20.8       not run   not run
detector ff_cold 19.3       not run   not run
function tt      10.7       5.2       9.1
function ss_hot  10.9       5.3       5.3
function ss_cold 11.3       5.2       5.2
function ff_cold 10.9       5.0       5.1
sequence tt      66.4 (a)   59.5      80.6
model    tt      2.8        (b)       3.7 (b)
logic    tt      2.9        (b)       3.1 (b)
======== ======= ========== ========= ==========

(a) 66.4 min from ``signoff sim signoff/naikor.toml sequence --corner tt`` on 2026-12-24 at
commit 0c4fb23, not rerun. (b) The command benches ``model`` and ``logic`` are unchanged; their
rows give the CPU and wall time of the run at bbea12d.

The ``detector`` bench now costs a little more than before (20.9 and
21.2 min at tt and ss_hot against 19.8), because it reads settled levels: its 1.8 us all carry
the tone, where the old deck spent 0.6 us without it. ``function`` costs half, and
``sequence`` 59.5 min against 66.4, from the operating-point start alone. The ``sequence``
bench is still the critical path, and with eight runs side by side it took 80.6 min of wall
time, so CI on eight cores stayed near its old length. KLU alone at reltol 1e-4 and the
trtol that ngspice sets for XSPICE decks were tried after this table, in the section below.
The rows marked not run were not
timed in this round. The ``power`` deck is unchanged, so its after column repeats the before
runs, and ``bias`` after is its deck with the longer windows.

CI's length before the fold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This subsection gives CI as it stood before the core was folded (section "Cost budget" has
it now). After the model and wake-up cuts (sections "Tone grid, windows and solver" and "The wake-up
deck and the detector's step") CI was run twice from clean clones on 2026-12-25, each with
``env -u HOME CI=true bash .ci/run`` under ``/usr/bin/time``, side by side on this eight-core
machine: commit badfec7 pinned to two cores (``taskset -c 0,1``), and commit b1d7db6 pinned
to the other six (``taskset -c 2-7``). The two commits run the same benches. The table gives
each bench's wall time a corner, which is close to its CPU time since no run shared its core.

========= ============ ============ ========================================
bench     six cores    two cores    note
========= ============ ============ ========================================
model     20 to 21 min 17 to 18 min four corners, all at once on six cores
detector  15 to 18 min 15 to 17 min
function  6.5 to 7.5   6.8 to 7.9
sequence  49.1 min     49.1 min     tt only
wakeup    12 to 13 min 12 to 14 min
logic     4.0 min      4.2 min
bias      0.4 to 0.5   0.4 to 0.5
powerdown 0.7 to 0.9   0.5 to 0.7
========= ============ ============ ========================================

================================== ============ ============
                                   six cores    two cores
================================== ============ ============
whole CI, wall                     104.2 min    166.1 min
naikor spec check                  77.1 min     139.2 min
naikor faults check                23.8 min     24.5 min
CPU, user and system               320 min      306 min
================================== ============ ============

Neither run meets its aim (40 min on eight cores, 110 min on two). signoff starts the benches
in the order of the locked rows, so ``sequence``, the longest single run (49 min), starts only
when the model, detector, bias, power and function runs have left a core free: 28 min into
the spec check on six cores. On eight cores it would start after the first detector runs, about
15 min in, so we expect about 65 min for the spec check and 90 to 95 min for the whole run.
The faults check is as long as its longest fault, the follower slip's model run at tt (about
20 min). On two cores the length is about half the CPU, 166 min. Both runs met every spec row and ended in SIGNOFF FAIL on the stale Ls slip patch alone (failures/fault-patch-stale.rst). The next cuts would
be the sequence deck's step, which ngspice's trtol of 1 for XSPICE decks sets (section "KLU at
reltol 1e-4, and trtol"), and the detector bench's 1.8 us at 20 ps.

Qualifying KLU and reltol 1e-3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A deck keeps the new options only where every figure it prints agrees with gear at reltol
1e-4 within the tolerance beside its .options line: 1 mV on voltages and levels, 0.05 dB on
gain, 0.5 mV on the detector step, and the same count of errors and the same restore in
``sequence``. Each pair differs in the options alone. ``detector`` was run as its deck of
bbea12d with the new options, ``function`` is the deck of bbea12d and of d5c89bd, which
differ only there, and ``sequence`` is the deck of d5c89bd (gear at reltol 1e-4) against
the same deck with the new options, as it stood at 8ae2edf. A FAIL marks a figure outside its
tolerance. ``bias`` and ``power`` were not run with the new options. In ``sequence`` the new
options lowered every level by 0.2 to 1.6 mV, more at the higher codes, but moved no
difference between neighbouring codes by more than 0.3 mV against at least 4 mV between them,
so the row's verdict would not change. The tolerance was set before the run, and the deck keeps
the old options.

======== ================= ======= ======= ======= ========== =========
bench    figure            corner  before  after   difference tolerance
======== ================= ======= ======= ======= ========== =========
function tran_gain_db      tt      17.767  17.7802 +0.0132    0.05
function rf_out_rest_mv    tt      676.678 676.679 +0.001     1
function tail_least_vds_mv tt      598.667 599.043 +0.376     1
function tran_gain_db      ss_hot  18.0655 18.0802 +0.0147    0.05
function rf_out_rest_mv    ss_hot  573.778 573.781 +0.003     1
function tail_least_vds_mv ss_hot  492.954 493.328 +0.374     1
function tran_gain_db      ss_cold 18.963  18.9764 +0.0134    0.05
function rf_out_rest_mv    ss_cold 491.727 491.724 -0.003     1
function tail_least_vds_mv ss_cold 402.208 402.642 +0.434     1
function tran_gain_db      ff_cold 17.1079 17.1185 +0.0106    0.05
function rf_out_rest_mv    ff_cold 797.491 797.492 +0.001     1
function tail_least_vds_mv ff_cold 725.221 725.588 +0.367     1
detector step_mv           tt      52.999  52.5152 -0.484     0.5
detector pin_at_entry_mv   tt      1199.99 1199.99 +0         1
detector code0_level_mv    tt      401.095 400.966 -0.129     1
detector code7_level_mv    tt      454.094 453.481 -0.613     1
detector rf_out_rest_mv    tt      677.959 677.955 -0.004     1
detector tail_least_vds_mv tt      517.59  518.373 +0.783     1
detector step_mv           ss_hot  54.2155 53.6671 -0.548     0.5  FAIL
detector pin_at_entry_mv   ss_hot  1079.99 1079.99 +0         1
detector code0_level_mv    ss_hot  343.585 343.496 -0.089     1
detector code7_level_mv    ss_hot  397.801 397.163 -0.638     1
detector rf_out_rest_mv    ss_hot  575.6   575.597 -0.003     1
detector tail_least_vds_mv ss_hot  409.06  410.071 +1.01      1  FAIL
detector step_mv           ss_cold 65.5096 64.9914 -0.518     0.5  FAIL
detector pin_at_entry_mv   ss_cold 1079.99 1079.99 +0         1
detector code0_level_mv    ss_cold 296.169 295.927 -0.242     1
detector code7_level_mv    ss_cold 361.679 360.919 -0.76      1
detector rf_out_rest_mv    ss_cold 494.7   494.682 -0.018     1
detector tail_least_vds_mv ss_cold 311.448 312.51  +1.06      1  FAIL
detector step_mv           ff_cold 47.2572 46.8155 -0.442     0.5
detector pin_at_entry_mv   ff_cold 1319.99 1319.99 +0         1
detector code0_level_mv    ff_cold 467.854 467.717 -0.137     1
detector code7_level_mv    ff_cold 515.112 514.532 -0.58      1
detector rf_out_rest_mv    ff_cold 798.466 798.465 -0.001     1
detector tail_least_vds_mv ff_cold 649.577 650.31  +0.733     1
sequence level_errors      tt      0       0       +0         0
sequence restore_ok        tt      1       1       +0         0
sequence entry_ns          tt      50.3206 50.3276 +0.007     0.1
sequence step_mv           tt      57.1418 55.736  -1.41      0.5  FAIL
sequence code0_level_mv    tt      398.448 398.23  -0.218     1
sequence code1_level_mv    tt      411.794 411.29  -0.504     1
sequence code2_level_mv    tt      424.181 423.378 -0.803     1
sequence code3_level_mv    tt      433.693 432.649 -1.04      1  FAIL
sequence code4_level_mv    tt      440.934 439.667 -1.27      1  FAIL
sequence code5_level_mv    tt      446.693 445.272 -1.42      1  FAIL
sequence code6_level_mv    tt      451.471 449.948 -1.52      1  FAIL
sequence code7_level_mv    tt      455.59  453.966 -1.62      1  FAIL
======== ================= ======= ======= ======= ========== =========

Starting from the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``detector`` bench starts in normal mode at code 4 with the test pin held at vdd by the
tester's relay, and enters test mode at 50 ns with code 0, the 200 ns clear and the -25 dBm
tone. A failed operating point would let M1's gate move before entry, so the bench compares
the gate at 0 and 10 ns before entry and voids the step if it moved by 1 mV. The table compares
the levels of the new deck with the settled levels of detector_settling.sp, both with KLU at
reltol 1e-3 (the deck as at 8ae2edf), and gives the step of the old deck with the same options:

======= ====== ======= ====== ======= ===== ============ ===========
corner  code 0 settled code 7 settled step  settled step old windows
======= ====== ======= ====== ======= ===== ============ ===========
tt      400.75 400.65  454.43 454.52  53.68 53.86        52.52
ss_hot  343.48 343.31  398.81 398.99  55.33 55.68        53.67
ss_cold 295.60 295.47  362.40 362.56  66.80 67.09        64.99
ff_cold 467.57 467.52  515.09 515.13  47.52 47.61        46.82
======= ====== ======= ====== ======= ===== ============ ===========

Levels are in mV. With the deck as committed (gear at reltol 1e-4) the step is 54.17 mV at tt
and 55.90 mV at ss_hot, against 53.00 and 54.22 mV from the old deck; ss_cold and ff_cold were
not run with it.

The ``sequence`` bench releases reset at 20 ns and raises start at 40 ns, on the same phase of
the clock as before, so test_en still rises on the third clock edge after start (entry_ns
50.3). Its levels are not settled values (section "Settling and transient windows").

The XSPICE step limit
~~~~~~~~~~~~~~~~~~~~~

The ``sequence`` bench costs about twice a deck of the same circuit without its digital
part. To find the cause we ran 0.3 us slices of benches/sequence.sp on the schematic core at
tt with one element or another taken out (copies under build/, ``python3 scripts/blocksim.py
SLICE.sp tt``, 2026-12-25, commit bbea12d, gear at reltol 1e-4 without KLU, 20 ps largest
step). In the slices the supply ramps in 100 ns, reset is released at 0.1 us and start rises at
0.12 us with the tone, so test entry (170 ns) and the clear fall inside. Where an element is
taken out, its signals come from a source with the same edges: a d_source file for digital
ones, PWL sources with 100 ps edges for the sequencer's register outputs. CPU is ngspice's
user time under /usr/bin/time on a machine shared with other runs, and the point counts are
ngspice's ``rusage``.

=================================================== ====== ======== ======== ========
slice                                               CPU s  points   accepted rejected
=================================================== ====== ======== ======== ========
deck as it is (adc_bridge, d_cosim, dac_bridge)     85.5   34,349   27,145   7,204
without the dac_bridge                              95.0   34,316   27,138   7,178
without d_cosim (its outputs from a d_source)       93.0   34,329   27,137   7,192
without the adc_bridge (clock from a d_source)      104.6  40,374   29,845   10,529
without all three                                   47.5   19,283   16,902   2,381
without all three, analog clock sources kept        50.3   20,124   17,294   2,830
without all three, adc_bridge alone added back      102.0  40,363   29,973   10,390
without all three, a 50 MHz d_source clock added    98.8   40,209   29,815   10,394
without all three, a 5 MHz d_source clock added     100.7  40,209   29,815   10,394
without all three, a d_source that never changes    89.6   40,209   29,815   10,394
without all three, 40 ps largest step               48.9   17,668   13,579   4,089
d_source that never changes, 40 ps largest step     106.1  39,195   28,817   10,378
=================================================== ====== ======== ======== ========

No single element sets the small steps. Taking out any one of the three changes nothing,
while any event-driven instance at all, even a d_source that never changes, doubles the time
points and quadruples the rejected steps. Counted over 50 ns spans, a slice with any such
instance accepts 5,320 points each span from 50 ns on, a 9.4 ps step, before the tone as
after it, whatever the largest step (20 or 40 ps) and whatever the clock rate. Without one it
takes the 20 ps largest step before the tone and about 17 ps with it. The analog pulse sources
of the tester's clock cost 4 %. The limit comes with ngspice's event-driven simulation itself
(ngspice-45), not with the bench's bridges or its co-simulation, so no change to one element
of the deck removes it.

The deck keeps its d_cosim element, because the sequencer acting in the run is what the row
checks. A way round that keeps every check would be to replay the sequencer's outputs: the
sequencer takes nothing from the analog side, so an Icarus run of the same RTL with the
tester's clock, reset and start and the flop's 100 ps delay gives its output edges exactly,
and PWL sources with those edges can drive the same kit inverters. Going by the slices, the
bench would then need about half the time points. This has not been tried.

KLU at reltol 1e-4, and trtol
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The small steps of the sequence deck come from ngspice itself. A deck that holds any 'A'
(XSPICE) device runs with trtol cut from 7 to 1, and the log says so ("Reducing trtol to 1 for
xspice 'A' devices"); ``set xtrtol=N`` in the control section sets it back. That explains why
any event-driven instance, even one that never changes, doubled the time points of the slices
above.

Both changes were qualified on the decks of commit d5c89bd (the circuit of bbea12d), with
``signoff sim signoff/naikor.toml BENCH --corner CORNER`` on 2026-12-25, against the decks with
gear at reltol 1e-4 on the default solver. Levels and steps are in mV.

======== ======= ============================ ============ ============ ==========
bench    corner  options                      step         code 7 level verdict
======== ======= ============================ ============ ============ ==========
detector tt      KLU, reltol 1e-4             54.173       455.05       kept
detector ss_hot  KLU, reltol 1e-4             55.902       399.46       kept
detector ss_cold KLU, reltol 1e-4             67.341       363.18       kept
detector ff_cold KLU, reltol 1e-4             47.975       515.67       kept
sequence tt      KLU, reltol 1e-4, trtol 7    55.940       454.20       not kept
sequence tt      KLU, reltol 1e-4             57.142       455.59       kept
======== ======= ============================ ============ ============ ==========

Against the default solver the detector's figures agree within 0.001 mV at every corner (54.1731,
55.9022, 67.342 and 47.975 mV for the step), and every other figure it prints within 0.01 mV. With
trtol set back to 7 the sequence run took 23 min of wall time against 80.6, but its levels fell
by 0.19 mV at code 0 and 1.39 mV at code 7, and its step by 1.20 mV (57.14 mV before), outside
the 1 mV and 0.5 mV that the bench allows. The held levels are read 1.6 to 2.7 settling constants
after each step, so they follow the error control's timing closely. The sequence deck keeps
ngspice's trtol of 1 and runs on KLU alone at reltol 1e-4: every level and the step agree with
the default solver's within 0.002 mV (step 57.1419 against 57.1418 mV), and the run took 43 min
of wall time with about eleven runs on the eight cores.

The wake-up deck and the detector's step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``wakeup`` deck first ran on the default solver, because KLU stopped it on its first step
at ss_cold and ff_cold (failures/wakeup-klu-first-step.rst). A gmin of 1 fS lets KLU start it,
as it does the model's core two-tone deck. ``signoff sim signoff/naikor.toml wakeup --corner
C`` with ``klu gmin=1e-15`` (commit 2aa394b, 2026-12-25) gave every figure within 0.01 ns and
0.001 uA of the default solver's run in the CI run of 4ad6a1e: wake_ns 652.63, 709.47, 736.84
and 580.00 ns at tt, ss_hot, ss_cold and ff_cold, as before, and asleep_ua 0.0584 against
0.0577 uA at tt. It took 8.4 min of CPU a corner, against 15 to 16 min, so the deck keeps it.

The ``detector`` deck steps at most 20 ps, and its run holds about 105,000 points for 1.8 us,
so the largest step sets most of its cost. With a 40 ps largest step (a copy of the deck of
2aa394b, the four corners, 2026-12-25) it still took 102,207 points at tt, and its step moved
by more than the 0.5 mV allowed at ff_cold, so the deck keeps 20 ps:

======= =================== =================== ==========
corner  step, 20 ps (mV)    step, 40 ps (mV)    difference
======= =================== =================== ==========
tt      51.974              51.631              -0.34
ss_hot  52.938              52.584              -0.35
ss_cold 65.315              64.994              -0.32
ff_cold 46.375              45.497              -0.88
======= =================== =================== ==========

The 20 ps column is the CI run of 4ad6a1e.

Windows cut to what they measure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core folded (section "The folded core") each transient bench was cut to little more
than it measures. Every cut was qualified against the deck before it, both on the folded core.

* ``function`` keeps its supply ramp and its window at 1.1 to 1.2 us, 1 us after the ramp. The
  tone now starts at 0.9 us in place of 0.5 us. Its 200 ns before the window are five of the
  follower's coupling constant (CC RG, 40 ns), the slowest that acts on the tone once the bias
  has settled, and far more than the input match and the Ld tank need.
* ``detector`` reads code 0 and code 7 in two transient runs of one deck, each from the
  operating point in normal mode at its own code, with the tester's relay holding the pin at
  vdd until entry at 50 ns, the 200 ns clear and the tone from entry. The code is set between
  the runs with ``alter vctlcode dc = 0``. M1's gate has no code step to follow, so each window
  opens five of the detector's own constants after the clear lifts, at the slowest corner
  (ss_hot, 85 ns at code 0 and 100 ns at code 7 in the table of section "Settling and
  transient windows"): 430 ns at code 0 and 500 ns at code 7. The two runs are 0.78 and
  0.85 us long, 1.63 us in all against 1.8 us. Every figure is printed as before, and each run
  checks that M1's gate held within 1 mV from 0 to 10 ns before entry.
* ``wakeup`` takes its settled reference from a second run of the same deck from the operating
  point with en high and code 4, 0.2 us long, read over its last 100 ns (2.5 follower coupling
  constants into the tone). The same run gives the final levels of ref, vb1 and g1 for the
  bias chain's constants. The wake-up run stops 0.9 us after en rises, against 1.2 us. The post
  step (``python3 -m naikor_rf.wake ... --reference awake.txt``) takes the settled gain from
  awake.txt, keeps the check that the reference does not drift by more than a fifth of the
  band, and fails when the run ends less than 100 ns after the wake point (``--hold-ns``), so
  that the gain is seen to stay within 0.5 dB. At the slowest corner (ss_cold, 740.5 ns) the
  run goes on for 160 ns after the wake point. With the wake-up assist the run stops 0.5 us
  after en rises (section "Wake-up").
* ``sequence`` sets ``xtrtol=3`` in its control section (section "trtol 3 in the sequence deck").
* ``model``: its block runs take the folded core with the rest. In the runs of
  ``signoff sim signoff/naikor.toml model`` the params decks include the run folder's
  cells.spice, whose naikor_core is the folded netlist (20 kit devices with ng = 6 and 7).
  ``python3 model/params.py --corner C`` outside signoff now reads the folded netlist too.
  Its follower runs were not changed (section "The model's follower runs and the planted
  follower slip").

Runs of the new detector deck with both windows opening 900 ns after the clear (copies with
``wrdata``, ``python3 scripts/blocksim.py build/explore/detector_long.sp CORNER -c
build/folded/naikor_core.spice``, 2026-12-25) give the level over a 100 ns window that opens a
given time after the clear, less the level 900 to 1000 ns after it, in mV:

======= ====== ====== ====== ====== ====== ====== ======
corner  code   300 ns 400 ns 430 ns 500 ns 600 ns 700 ns
======= ====== ====== ====== ====== ====== ====== ======
ss_hot  0      -1.85  -0.59  -0.41  -0.18  -0.05  -0.01
ss_hot  7      -4.36  -1.70  -1.28  -0.66  -0.25  -0.09
tt      0      -0.79  -0.19  -0.13  -0.04  -0.01  0.00
tt      7      -2.34  -0.78  -0.56  -0.26  -0.08  -0.03
======= ====== ====== ====== ====== ====== ====== ======

With the windows at 430 and 500 ns the step reads 0.25 mV short of its settled value at ss_hot
(58.99 against 59.23 mV) and 0.13 mV short at tt (58.92 against 59.05 mV), where the deck of
899e6e4 read 0.39 and 0.21 mV short (58.84 and 58.85 mV). Both levels rise towards their final
values, so their shortfalls partly cancel in the step.

trtol 3 in the sequence deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice-45 cuts trtol from 7 to 1 in any deck that holds an XSPICE ('A') device, and a trtol
in ``.options`` does not survive that. With ``.options method=gear reltol=1e-4 klu trtol=7`` a
0.3 us copy of the sequence deck logged "Reducing trtol to 1 for xspice 'A' devices" and took
exactly the time points of the deck without the option (41,470, of which 9,864 rejected, 94 s
of CPU). With ``set xtrtol=7`` in the control section it logged "Override trtol to 7" and took
20,164 points (2,762 rejected, 48 s). The copies ran with ``signoff sim signoff/naikor.toml
sequence --corner tt`` on the folded core and an added ``rusage all``.

At trtol 7 the whole run took half the CPU (6.3 against 12.9 min), but every level fell, more
at the higher codes (1.39 mV at code 7), and the step moved by 1.23 mV against the 0.62 mV
allowed, so it was not kept. At trtol 3 the step moved by 0.52 mV and the run took 9.1 min, 30 %
less, and at trtol 2 by 0.27 mV with 10.5 min. The deck keeps 3, the largest value that
passes. Its step uses 85 % of its tolerance, so 2 is the choice if a smaller move is wanted.

The order of the sign-off's runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff starts the benches in the order of the locked rows, not in the order of the
``[[bench]]`` entries. ``signoff run signoff/naikor.toml --only spec -j 1`` (stopped after a
minute, 2026-12-25) created its run folders in this order: ac at the four corners and its 30
mismatch samples, noise, sparam, then model at tt, although sequence is the first
``[[bench]]`` in naikor.toml. The locked rows list gain, noise figure, S11, stability, the
intercept, the detector step, code 0 bias, power, function and then sequence_typ, so the
sequence bench starts only after the model, detector, bias, power and function runs have been
started and a core frees. The configuration cannot move it forward, since the locked file
sets the order. With the folded core and trtol 3 it is a 9.1 min run, about as long as one
model run (8.5 to 8.9 min), so starting late now costs CI on eight cores about one such run.

Qualifying the cuts
~~~~~~~~~~~~~~~~~~~

Each pair is ``signoff sim signoff/naikor.toml BENCH --corner C --out build/qual/<before|after>/BENCH-C``
on 2026-12-25, before on the decks of commit 899e6e4 and after on the decks of commits e4b859c
(function), b8976a8 (detector), efefcd2 (wakeup) and 7b25caa (sequence), with the same
netlists, folded core and d_cosim image, so that each pair differs in its deck alone. A
figure passes when it moves by less than 1 % of its value or 5 % of its margin to its limit,
whichever is larger (limits: function tran_gain_db at least 10 dB, detector step_mv at least
15 mV, wakeup wake_ns at most 1000 ns), and a count (level_errors, restore_ok) must stay the
same. (a) The smallest difference between neighbouring codes' levels, from the printed levels.

================ ================= ======= ============ ============ ========== ========= =======
bench            figure            corner  before       after        difference tolerance verdict
================ ================= ======= ============ ============ ========== ========= =======
function         tran_gain_db      tt      18.0776      18.0767      -0.0009    0.404     pass
function         rf_out_rest_mv    tt      676.708      676.698      -0.01      6.77      pass
function         tail_least_vds_mv tt      596.306      596.305      -0.001     5.96      pass
function         tran_gain_db      ss_hot  18.1618      18.1613      -0.0005    0.408     pass
function         rf_out_rest_mv    ss_hot  573.847      573.84       -0.007     5.74      pass
function         tail_least_vds_mv ss_hot  492.545      492.539      -0.006     4.93      pass
function         tran_gain_db      ss_cold 19.4331      19.4324      -0.0007    0.472     pass
function         rf_out_rest_mv    ss_cold 492.014      492          -0.014     4.92      pass
function         tail_least_vds_mv ss_cold 398.059      398.062      +0.003     3.98      pass
function         tran_gain_db      ff_cold 17.6129      17.6122      -0.0007    0.381     pass
function         rf_out_rest_mv    ff_cold 797.455      797.449      -0.006     7.97      pass
function         tail_least_vds_mv ff_cold 721.308      721.308      +0         7.21      pass
detector         step_mv           tt      58.8478      58.9231      +0.0753    2.19      pass
detector         code0_level_mv    tt      400.503      400.282      -0.221     4.01      pass
detector         code7_level_mv    tt      459.351      459.205      -0.146     4.59      pass
detector         pin_at_entry_mv   tt      1199.99      1199.99      +0         12        pass
detector         rf_out_rest_mv    tt      678.392      678.405      +0.013     6.78      pass
detector         tail_least_vds_mv tt      510.644      510.613      -0.031     5.11      pass
detector         step_mv           ss_hot  58.8364      58.9895      +0.153     2.19      pass
detector         code0_level_mv    ss_hot  342.945      342.382      -0.563     3.43      pass
detector         code7_level_mv    ss_hot  401.782      401.372      -0.41      4.02      pass
detector         pin_at_entry_mv   ss_hot  1079.99      1079.99      +0         10.8      pass
detector         rf_out_rest_mv    ss_hot  576.295      576.354      +0.059     5.76      pass
detector         tail_least_vds_mv ss_hot  405.237      405.173      -0.064     4.05      pass
detector         step_mv           ss_cold 74.6443      74.7594      +0.115     2.98      pass
detector         code0_level_mv    ss_cold 296.033      295.707      -0.326     2.96      pass
detector         code7_level_mv    ss_cold 370.678      370.466      -0.212     3.71      pass
detector         pin_at_entry_mv   ss_cold 1079.99      1079.99      +0         10.8      pass
detector         rf_out_rest_mv    ss_cold 496.033      496.077      +0.044     4.96      pass
detector         tail_least_vds_mv ss_cold 301.442      301.444      +0.002     3.01      pass
detector         step_mv           ff_cold 53.6765      53.7009      +0.0244    1.93      pass
detector         code0_level_mv    ff_cold 467.74       467.646      -0.094     4.68      pass
detector         code7_level_mv    ff_cold 521.416      521.347      -0.069     5.21      pass
detector         pin_at_entry_mv   ff_cold 1319.99      1319.99      +0         13.2      pass
detector         rf_out_rest_mv    ff_cold 798.703      798.713      +0.01      7.99      pass
detector         tail_least_vds_mv ff_cold 640.239      640.221      -0.018     6.4       pass
wakeup           wake_ns           tt      657.368      658.421      +1.05      17.1      pass
wakeup           settled_gain_db   tt      18.0715      18.0778      +0.00634   0.181     pass
wakeup           asleep_gain_db    tt      -27.4431     -27.4431     +0         0.274     pass
wakeup           isolation_db      tt      45.5146      45.5209      +0.00634   0.455     pass
wakeup           ref_settle_ns     tt      514.868      515.369      +0.501     5.15      pass
wakeup           vb1_settle_ns     tt      611.127      612.178      +1.05      6.11      pass
wakeup           g1_63_ns          tt      301.242      301.243      +0.001     3.01      pass
wakeup           asleep_ua         tt      0.058797     0.058797     +0         0.000588  pass
wakeup           wake_ns           ss_hot  716.316      720.526      +4.21      14.2      pass
wakeup           settled_gain_db   ss_hot  18.1599      18.1774      +0.0176    0.182     pass
wakeup           asleep_gain_db    ss_hot  -28.2335     -28.2335     +0         0.282     pass
wakeup           isolation_db      ss_hot  46.3933      46.4109      +0.0176    0.464     pass
wakeup           ref_settle_ns     ss_hot  599.058      600.667      +1.61      5.99      pass
wakeup           vb1_settle_ns     ss_hot  679.539      682.709      +3.17      6.8       pass
wakeup           g1_63_ns          ss_hot  319.13       319.137      +0.007     3.19      pass
wakeup           asleep_ua         ss_hot  0.845873     0.845873     +0         0.00846   pass
wakeup           wake_ns           ss_cold 738.421      740.526      +2.11      13.1      pass
wakeup           settled_gain_db   ss_cold 19.4313      19.4436      +0.0123    0.194     pass
wakeup           asleep_gain_db    ss_cold -27.7906     -27.7906     +0         0.278     pass
wakeup           isolation_db      ss_cold 47.2219      47.2342      +0.0123    0.472     pass
wakeup           ref_settle_ns     ss_cold 498.455      498.529      +0.074     4.98      pass
wakeup           vb1_settle_ns     ss_cold 636.374      636.918      +0.544     6.36      pass
wakeup           g1_63_ns          ss_cold 363.867      363.869      +0.002     3.64      pass
wakeup           asleep_ua         ss_cold -0.000854656 -0.000854656 +0         8.55e-06  pass
wakeup           wake_ns           ff_cold 582.105      582.632      +0.526     20.9      pass
wakeup           settled_gain_db   ff_cold 17.6085      17.6104      +0.00196   0.176     pass
wakeup           asleep_gain_db    ff_cold -26.8131     -26.8131     +0         0.268     pass
wakeup           isolation_db      ff_cold 44.4215      44.4235      +0.00196   0.444     pass
wakeup           ref_settle_ns     ff_cold 435.335      435.371      +0.036     4.35      pass
wakeup           vb1_settle_ns     ff_cold 537.433      537.442      +0.009     5.37      pass
wakeup           g1_63_ns          ff_cold 260.188      260.189      +0.001     2.6       pass
wakeup           asleep_ua         ff_cold 0.0135748    0.0135748    +0         0.000136  pass
sequence trtol 7 entry_ns          tt      50.2824      50.2749      -0.0075    0.503     pass
sequence trtol 7 code0_level_mv    tt      398.084      397.924      -0.16      3.98      pass
sequence trtol 7 code1_level_mv    tt      411.749      411.37       -0.379     4.12      pass
sequence trtol 7 code2_level_mv    tt      425.029      424.396      -0.633     4.25      pass
sequence trtol 7 code3_level_mv    tt      435.498      434.656      -0.842     4.35      pass
sequence trtol 7 code4_level_mv    tt      443.518      442.51       -1.01      4.44      pass
sequence trtol 7 code5_level_mv    tt      449.933      448.774      -1.16      4.5       pass
sequence trtol 7 code6_level_mv    tt      455.249      453.963      -1.29      4.55      pass
sequence trtol 7 code7_level_mv    tt      459.78       458.391      -1.39      4.6       pass
sequence trtol 7 restore_ok        tt      1            1            +0         same      pass
sequence trtol 7 level_errors      tt      0            0            +0         same      pass
sequence trtol 7 step_mv           tt      61.696       60.4666      -1.23      0.617     FAIL
sequence trtol 7 smallest gap (a)  tt      4.531        4.428        -0.103     0.0453    FAIL
sequence trtol 3 entry_ns          tt      50.2824      50.2865      +0.0041    0.503     pass
sequence trtol 3 code0_level_mv    tt      398.084      398.022      -0.062     3.98      pass
sequence trtol 3 code1_level_mv    tt      411.749      411.607      -0.142     4.12      pass
sequence trtol 3 code2_level_mv    tt      425.029      424.774      -0.255     4.25      pass
sequence trtol 3 code3_level_mv    tt      435.498      435.106      -0.392     4.35      pass
sequence trtol 3 code4_level_mv    tt      443.518      443.073      -0.445     4.44      pass
sequence trtol 3 code5_level_mv    tt      449.933      449.439      -0.494     4.5       pass
sequence trtol 3 code6_level_mv    tt      455.249      454.692      -0.557     4.55      pass
sequence trtol 3 code7_level_mv    tt      459.78       459.195      -0.585     4.6       pass
sequence trtol 3 restore_ok        tt      1            1            +0         same      pass
sequence trtol 3 level_errors      tt      0            0            +0         same      pass
sequence trtol 3 step_mv           tt      61.696       61.173       -0.523     0.617     pass
sequence trtol 3 smallest gap (a)  tt      4.531        4.503        -0.028     0.0453    pass
sequence trtol 2 entry_ns          tt      50.2824      50.2778      -0.0046    0.503     pass
sequence trtol 2 code0_level_mv    tt      398.084      398.05       -0.034     3.98      pass
sequence trtol 2 code1_level_mv    tt      411.749      411.679      -0.07      4.12      pass
sequence trtol 2 code2_level_mv    tt      425.029      424.895      -0.134     4.25      pass
sequence trtol 2 code3_level_mv    tt      435.498      435.312      -0.186     4.35      pass
sequence trtol 2 code4_level_mv    tt      443.518      443.299      -0.219     4.44      pass
sequence trtol 2 code5_level_mv    tt      449.933      449.681      -0.252     4.5       pass
sequence trtol 2 code6_level_mv    tt      455.249      454.956      -0.293     4.55      pass
sequence trtol 2 code7_level_mv    tt      459.78       459.476      -0.304     4.6       pass
sequence trtol 2 restore_ok        tt      1            1            +0         same      pass
sequence trtol 2 level_errors      tt      0            0            +0         same      pass
sequence trtol 2 step_mv           tt      61.696       61.4263      -0.27      0.617     pass
sequence trtol 2 smallest gap (a)  tt      4.531        4.52         -0.011     0.0453    pass
================ ================= ======= ============ ============ ========== ========= =======

CPU is user plus system time of ``/usr/bin/time -v`` around each signoff command, in minutes,
almost all of it ngspice's, and wall time is from the same run. Four of these runs went side by
side with two to four simulations of other work on the eight cores (load average 5.8 to 7.4,
six to eight ngspice processes), so the wall times are those of about seven runs at once.
Every run had a core to itself, and its wall time is within 1 % of its CPU time.

================ ======= ========== =========== =========== ==========
bench            corner  CPU before wall before CPU after   wall after
================ ======= ========== =========== =========== ==========
function         tt      1.74       1.73        1.50        1.49
function         ss_hot  1.63       1.62        1.47        1.47
function         ss_cold 1.63       1.62        1.51        1.51
function         ff_cold 1.82       1.82        1.54        1.54
detector         tt      4.94       4.94        4.43        4.43
detector         ss_hot  4.26       4.25        3.88        3.87
detector         ss_cold 4.61       4.60        4.06        4.05
detector         ff_cold 4.08       4.08        3.79        3.79
wakeup           tt      3.42       3.41        3.00        3.00
wakeup           ss_hot  3.06       3.06        2.89        2.89
wakeup           ss_cold 3.19       3.18        3.02        3.01
wakeup           ff_cold 3.08       3.08        2.75        2.75
sequence trtol 7 tt      12.95      13.07       6.29        6.32
sequence trtol 3 tt      12.95      13.07       9.06        9.12
sequence trtol 2 tt      12.95      13.07       10.51       10.58
model            tt      8.51       8.57        not changed
model            ss_hot  8.75       8.80        not changed
model            ss_cold 8.82       8.88        not changed
model            ff_cold 8.54       8.53        not changed
================ ======= ========== =========== =========== ==========

Over the seventeen runs of these five benches at signoff's corners the CPU falls from 85.0 to
77.5 min. The cuts save 7 to 16 % on ``function``, 7 to 12 % on ``detector``, 5 to 12 % on
``wakeup`` and 30 % on ``sequence``. The folded core, not these cuts, accounts for most of the
drop from the 306 to 320 CPU minutes of the last CI runs. The time-outs in naikor.toml
are about four times the wall times above: sequence 40, model 40, wakeup 15, detector 20 and
function 10 min. bias and power keep 10 min.

The model's follower runs and the planted follower slip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower's two-tone runs already start from their operating point (``tran 10p 250n 0 2.5p``
without uic). The 150 ns before their window is the settling of the coupling network after the
sine sources switch on at full size, not a bias settling, so starting from the operating point
cannot remove it (section "Tone grid, windows and solver"), and the runs were not changed.

The planted follower slip (tests/cases/follower_tail_slip.patch, the follower's tail at a
tenth of its width) was tried on the short benches, with ``signoff sim signoff/naikor.toml ac
noise sparam bias power powerdown --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1`` and
``function`` at tt and ss_hot, on a patched copy with its netlist rebuilt (2026-12-25). No row
of these benches fails:

==================== ======= ================ ============= =============
row                  corner  without the slip with the slip limit
==================== ======= ================ ============= =============
stability_delta      ss_hot  0.638            0.841         at most 1
noise_figure_stretch tt      2.14 dB          2.56 dB       at most 3.0
gain                 ss_hot  18.37 dB         14.80 dB      at least 10
noise_figure         ss_hot  2.76 dB          3.25 dB       at most 4.5
function_corners     ss_hot  18.16 dB         13.47 dB      at least 10
power                tt      7.02 mW          4.65 mW       at most 15
==================== ======= ================ ============= =============

The fault therefore stays on the project's ``iip3_typ`` row, the locked intercept row at tt
alone, where it fails by 9 dB. On the folded core that rerun is one model run at tt (about 9
CPU minutes). With the follower drawn it moved to the follower's own loss row, which it fails at
every corner, and the iip3_typ row went (section "The follower").

Cost budget
-----------

CI must stay within 150 CPU minutes, 100 minutes of wall time on two cores and 40 on eight. A
new bench, row or fault comes with its measured cost and must keep CI inside that budget, and
a cut is made in how a bench runs (solver, start, windows, qualified against its figures),
never in what it checks.

The budget was last measured on a clean clone of commit c2db849 with a copy of the lock beside
it, run as ``env -u HOME CI=true bash .ci/run`` under ``/usr/bin/time -v`` on two cores
(``taskset -c 0,1``) on 2026-12-26, while six other simulations of ours ran on the machine's
other six cores. signoff takes its number of side-by-side runs from the cores it may use. The
CPU of each run comes from ``scripts/cpu_watch.py``, which read every process's CPU time and
working folder from /proc every 3 s and sums them by run folder, so runs shorter than that
(``ac``, ``noise``, ``sparam``, ``core_noise``) read as under 0.1 min. The earlier columns are
the CI runs of commit 97435a0 on eight and on two cores with nothing else running (2026-12-25),
before the sleep switches, the wake-up assist and the detector's normal-mode bias.

================================== =========== =========== ===========
whole CI                           97435a0,    97435a0,    c2db849,
                                   eight cores two cores   two cores
================================== =========== =========== ===========
wall time                          25.8 min    49.3 min    63.9 min
naikor spec check                  14.6 min    38.2 min    51.4 min
naikor faults check                8.5 min     8.5 min     10.0 min
CPU, user and system               93.0 min    90.1 min    118.5 min
================================== =========== =========== ===========

The CPU minutes of each run at each corner:

========= ======= =========== =========== ===========
bench     corner  97435a0,    97435a0,    c2db849,
                  eight cores two cores   two cores
========= ======= =========== =========== ===========
model     tt      7.55        8.07        9.3
model     ss_hot  7.68        8.10        9.4
model     ss_cold 7.88        7.42        9.0
model     ff_cold 7.61        7.15        9.0
detector  tt      3.82        3.58        6.1
detector  ss_hot  3.65        3.47        5.9
detector  ss_cold 4.00        3.64        6.4
detector  ff_cold 3.76        3.45        6.0
wakeup    tt      2.79        2.81        2.9
wakeup    ss_hot  2.77        2.89        3.0
wakeup    ss_cold 2.92        2.89        3.0
wakeup    ff_cold 2.80        2.73        2.8
function  tt      1.44        1.42        2.4
function  ss_hot  1.45        1.41        2.3
function  ss_cold 1.48        1.42        2.3
function  ff_cold 1.44        1.41        2.3
sequence  tt      9.06        8.85        14.0
logic     tt      1.87        1.78        2.4
bias      each    0.08 to 0.11 0.04 to 0.07 0.1 to 0.2
powerdown each    0.11 to 0.14 0.08 to 0.12 0.1 (five runs with ff_cold at 125 C)
========= ======= =========== =========== ===========

The faults rerun their rows' benches in patched copies:

=========================== ================================ =========== =========== ===========
fault                       row and its runs                 97435a0, 8  97435a0, 2  c2db849, 2
=========================== ================================ =========== =========== ===========
follower_tail_slip          iip3_typ, model at tt            8.17        8.23        9.7
sequencer_hold_off_by_one   logic_bench, logic               1.90        1.90        2.2
enable_refoff_on_pin        powerdown_current, at tt         0.09        0.08        0.1
follower_tailswitch_tied_on powerdown_current_hot, ff_cold   (new)       (new)       0.1
                            at 125 C
enable_start_stuck          noise_figure_typ, noise at tt    (new)       (new)       under 0.1
ls_decade_slip              gain, ac at four corners         under 0.1   under 0.1   under 0.1
dac_bit2_swap               noise_figure, four corners       under 0.1   under 0.1   under 0.1
=========================== ================================ =========== =========== ===========

The new rows and faults cost little: the hot asleep row is one powerdown run of about 6 s, its
fault another, and the start switch's fault one noise run at tt. The wakeup bench kept its cost
a corner (its window fell from 0.9 to 0.5 us after en while the assist added devices). The rest
of the rise, about 25 CPU minutes, is spread over every transient bench. Part of it is the
assist's and the sleep switches' devices in every run, and part is the load: the detector and
function runs took 1.6 to 1.7 times their CPU of the earlier two-core run, more than their
added devices explain, with six simulations beside them sharing the machine's memory. We did not
rerun CI on an idle machine to split the two. The run stays inside the budget: 118.5 of 150 CPU
minutes and 63.9 of 100 minutes on two cores. The eight-core wall time was not measured for
c2db849; on 97435a0 it was 25.8 minutes, and its critical path (the model bench with the
follower slip's rerun) grew by about 1.5 minutes here. Each transient bench's time-out in
naikor.toml is at least three times its run above (sequence 45 min against 14, model 40 against
9.4, detector 20 against 6.4, wakeup 15 against 3.0, function 10 against 2.4). The sequence
time-out was raised from 40 to 45 minutes after this run, which it had met with 2.9 times.

With every block drawn
~~~~~~~~~~~~~~~~~~~~~~

With every block drawn and extracted, CI no longer meets the budget's CPU line. The clean-clone
run of commit 1cee6e1 on all eight cores (``taskset -c 0-7``, nothing else of ours running,
2026-12-26) took 49.4 min of wall time and 190.4 CPU minutes, and ended in SIGNOFF PASS for all
seven configurations. The run of commit d1221e8 on six cores (``taskset -c 2-7``) beside a
two-core run of the same commit took 51.4 min and 183.9 CPU minutes, and failed only on the
``powerdown`` bench at ss_cold (failures/powerdown-asleep-op-ss-cold.rst), which ran to its
time-out. The two-core run was stopped 47 min into the whole amplifier's sign-off, when that
failure was seen, so the two-core length of this revision was not measured. At half the CPU it
would be at least 95 min, against 100.

The CPU minutes of each bench, summed over its corners:

========================= =========== ================ ================ ================
bench                     c2db849,    d1221e8,         1cee6e1,         d01bd02,
                          two cores   six cores        eight cores      two cores
========================= =========== ================ ================ ================
model                     36.7        61.6             65.2             62.4
detector                  24.4        41.7             43.0             44.2
sequence                  14.0        22.7             25.4             23.3
function                  9.3         15.2             18.0             17.0
wakeup                    11.7        13.8             14.6             13.8
logic                     2.4         2.7              2.8              2.7
powerdown                 0.5         5.8, time-out    0.9              0.8
bias                      0.5         1.0              1.0              0.9
block configurations      (core 0.3)  about 5          about 5          3.7 and short
                                                                        runs
faults                    12.1        3.2              3.8              3.3
whole CI, CPU             118.5       183.9            190.4            185.2
whole CI, wall            63.9 min    51.4 min         49.4 min         98.2 min
========================= =========== ================ ================ ================

The transient benches grew by half or more, and the cause is the follower's extraction. Magic
gives the tail MT and its switch MTAILON as 110 single fingers, which the fold leaves as they
are, since it folds the RF cells alone, so the whole amplifier carries 122 follower devices
against 14 in the schematic. In the model bench's block runs at tt each follower two-tone run took
about 3.3 min (a run of 2026-12-26 at commit d1221e8). Folding the tail's and the switch's fingers back into their ng-finger
devices, as the RF cells are, is the next cut. It is not built, and the CPU line stays open in
signoff/pending. After that run the transient benches' time-outs in naikor.toml were raised to at least three
times their CPU a corner in it: sequence 80 min against 25.4, model 50 against 16.5, detector 36
against 11.7, function 15 against 4.6 (wakeup 15 against 3.7 stays).

The clean-clone run of commit d01bd02 on two cores (``taskset -c 0,1``, nothing else of ours
running, 2026-12-26) ran with those time-outs and ended in SIGNOFF PASS for all seven
configurations. It took 98.2 min of wall time, inside the budget's 100 minutes on two cores,
and 185.2 CPU minutes, still over the 150. Its column above comes from ``scripts/cpu_watch.py``
as before, and the block configurations' runs shorter than its 3 s sampling are not in it. The
model's noise clock adds about 17 s of CPU to each run of the sequencer testbench, which the
``logic`` bench and its planted fault make once each (failures/model-noise-silent-input.rst),
and that is inside the spread between the CI runs. The eight-core length of this revision was
not measured. The ``detector`` bench took 12.7 min at ss_cold in this run, so its time-out was
raised from 36 to 40 minutes afterwards, and CI was not rerun on that.

The core layout
---------------

.. image:: plots/naikor_core_layout.png

layout/naikor_core.tcl is one Magic Tcl script that places the kit's own generators
(sg13g2::sg13_lv_rfnmos for the RF cells, rppd, cap_cmim) and draws the straps, buses and ties.
``make layout`` writes build/layout/naikor_core.gds, and ``make layout-png`` the picture above.

* Ten columns at a 6.03 um pitch. Each column holds one M1 cell and, directly above it, the M2
  cell that it feeds, so each d1 strap is a short strap shared with no other pair. The
  extracted d1 nets are about 47 fF each, most of it the two cells' own diffusion and ring.
* M1's sources join on one bus that reaches s1 from the middle of the row. The gate loop is fed
  from g1 at the middle of its lower rail and reaches the cells round both ends, so every cell
  sees the same share of Ls and of the gate feed. The loop is Metal2 strapped on Metal1.
  Extraction is capacitance only, so its resistance is a hand estimate (``python3
  scripts/gate_loop.py``, sheet resistance from the kit's technology LEF): 0.63 to 0.85 ohm from
  g1 to a cell, 0.76 ohm on average, against 1.01 to 1.49 ohm when the loop was Metal2 alone and
  fed 6 um off the middle.
* M2's gates join on g2, which RB2 feeds from vb2 and CB2 holds to vss. RB1 feeds g1 from vb1.
  CB2 (4 pF) and CDD (5 pF, vdd to vss) are cap_cmim plates above the rows, CB2 on the g2
  bus that it decouples.
* A ring of substrate ties surrounds the core, and the generators' own guard rings tie each cell.
* The ports vdd, vss, g1, s1, d2, vb1, vb2 and start are labelled on metal in the top cell.
* MSTART, the start switch, sits below RB1's vb1 end: its outer diffusions are vb1 on a Metal3
  strap and its inner ones g1, joined on Metal4 and run to the gate loop's corner. The ring's
  bottom side moved down 9.5 um to make room, so the core is 64.3 x 162.2 um (10438 um^2 in
  the CI run of c2db849); the figures below are from the layout before it.

The drawn core is 64.3 x 152.7 um, 9827 um^2, with 811.3 fF of extracted wiring capacitance
(``signoff run signoff/naikor_core.toml --only drc,lvs,pex`` on the layout of commit 8c1ec4a,
2026-12-25: DRC no violation, LVS match, capacitance only; 800.8 fF before the Metal1 strap of
the gate loop). ``make rules`` (scripts/rules.py on KLayout's Python module)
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

The other blocks drawn
----------------------

Every leaf block is now drawn, each by its own short Magic Tcl script (layout/CELL.tcl) that
places the kit's generators and draws its straps and ties, with the drawing procs shared in
layout/draw.tcl. ``make layout`` draws all six into build/layout and ``make rules`` checks LU.b
and the wide-metal spacing on each. Each block has its own configuration of kind analog,
signoff/CELL.toml, which takes the locked corners from signoff/naikor_corners.toml and holds DRC,
LVS, the capacitance extraction, one row that the block alone sets and one planted layout fault.
The whole amplifier's configuration gives every block its layout key, so every locked row is
judged with all six extracted: the core and the follower folded (``make fold``), the others as
signoff extracts them. The top level stays hand-written SPICE.

The schematics are drawn by hand in xschem, repeated cells as instance arrays (M1[1:10] and
M2[1:10] over the bus label ``d1_[1..10]``, the DAC's units, MF[1:5], the enable cell's bank and
sinks). The label ``d1_[1:10]`` gave nets named ``d1_[1]``, so the range is written with two
dots (failures/schematic-array-net-names.rst). A drawn block's schematic carries no wire-estimate
capacitor, since its extraction holds its own wiring and LVS refuses the kit's cparasitic as an
ideal element. The wires between the blocks keep their estimates on the top level
(spice/naikor.spice) until the top level is drawn.

.. list-table:: Drawn blocks (``signoff run signoff/CELL.toml``, CI run of commit 1cee6e1 on eight cores, 2026-12-26)
   :header-rows: 1

   * - block
     - area (um^2)
     - extracted wiring (fF)
     - own row
     - worst corner
     - limit
   * - naikor_core
     - 13,703
     - 875
     - core_noise_figure (noise figure of the core alone)
     - 2.47 dB, ss_hot
     - at most 4.5 dB
   * - naikor_bias_dac
     - 8,584
     - 748
     - dac_code_error (largest error from (1 + code) units)
     - 0.128 LSB, ss_cold
     - at most 0.25 LSB
   * - naikor_cascode_bias
     - 244
     - 18
     - irep_source_margin (rep4 unit's VDS less VDSAT, code 7)
     - 79.2 mV, ss_hot
     - at least 0
   * - naikor_follower
     - 8,487
     - 418
     - follower_loss (d2 to rf_out, 1.9 GHz, mixer load)
     - 2.77 dB, ss_hot
     - at most 3.2 dB
   * - naikor_detector
     - 6,681
     - 218
     - detector_rise (test_pin, 250 mV less 50 mV at rf_out)
     - 103.0 mV, ss_hot
     - at least 15 mV
   * - naikor_enable
     - 54,804
     - 1366
     - enable_bias_leak (share of a bias node's feed, awake)
     - 0.234 %, ff 1.32 V 125 C
     - at most 1 %

The six blocks take 92,503 um^2 in all. The enable cell is the largest, because its one-shot's
rppd resistors (250.8, 301.4 and 83.4 um) are drawn straight under the NMOS row and its 40 um
devices are single fingers. Bending the resistors with the generator's own snake would shrink it
and has not been tried.

The mirror's reference in the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MB1, MB2 and RDEG moved from the DAC into naikor_core (review R8). The column stands at the left
end of the rows at their pitch: a dummy, MB1 under MB2, a dummy, then the first M1/M2 pair. Every
terminal of a dummy is on vss, so LVS drops them as shorted dummies and scripts/fold_rf.py drops
them too. mirror_mid is a Metal3 strap like each d1 strap, RDEG lies under the column, and the
tie ring moved 20.1 um left. The DAC lost its vb2 port. M1's current against I(code) before the
move (653ab29, DAC schematic) and after it with the DAC drawn (6a5d33b), from the ``bias`` bench:

.. list-table:: M1's current (mA) at codes 0, 4 and 7
   :header-rows: 1

   * - corner
     - before
     - after
     - code 0 / rule, after
   * - tt
     - 0.722 / 3.444 / 5.427
     - 0.724 / 3.444 / 5.422
     - 1.052
   * - ss_hot
     - 0.717 / 3.411 / 5.377
     - 0.719 / 3.409 / 5.369
     - 1.055
   * - ss_cold
     - 0.690 / 3.337 / 5.296
     - 0.694 / 3.341 / 5.297
     - 1.039
   * - ff_cold
     - 0.731 / 3.486 / 5.490
     - 0.734 / 3.486 / 5.486
     - 1.052

The move changes M1's current by under 0.7 % at every code and corner, and code 0 stays 4 to
5.5 % above I4/5 as before. Over 30 fixed seeds at tt (``make mismatch-bias``) the sigma of M1's
current at code 4 went from 0.206 to 0.211 mA, the worst code 0 from 0.590 to 0.592 mA, and no
sample breaks i0 < i4 < i7 before or after. MB1 now draws the RF model's mismatch, and these
runs do not split the MB1 to M1 ratio from the DAC's own spread. core_noise is unchanged
(1.9014 dB at tt on the extracted core, 1.9238 dB on the hand-drawn schematic against 1.9237 on
the typed-out one).

The bias DAC
~~~~~~~~~~~~

The DAC is one row of 22 units and two end dummies in a common-centroid order (slot 0 to 23):
``D det fol r0 r2 r4 r4 a4 a4 a2 a0 a1 ref r1 a2 a4 a4 r4 r4 r2 r0 fol det D``. Every weight of two
or four sits in mirror pairs about the middle, so a linear gradient moves each weight alike and
the step from code 3 to 4 keeps its full unit. Each unit is one 40 um finger, as MREF is, with
well-tie columns placed symmetrically in the row for LU.a. Two 20 um fingers a unit met LU.a more
simply, but doubled the DAC's leakage asleep and broke the asleep row at ff and 125 C (3.03 uA
against 3 uA), and the kit's model does not simulate a split finger as the single one
(failures/layout-dac-well-tie-reach.rst, dac-unit-fingers-leakage.rst). Every net has its own
Metal3 track across the block.

The ``dac_codes`` bench holds vb1 at 0.5 V and reads the extracted DAC's vb1 current at each code
in units of MREF's current. Its row holds the largest error from (1 + code) units to 0.25 LSB,
which keeps every step above 0.5 LSB. Over 30 fixed seeds at tt (``make mismatch-dac_codes``,
6a5d33b) the largest error is 0.048 LSB and the smallest step 0.978 LSB, so every sample rises at
every code.

The replica
~~~~~~~~~~~

The replica is 11 x 22 um: MREP2 directly above MREP1, so replica_mid is a few microns of Metal3,
and RDIODE beside MREP2. Its row holds the DAC's irep source in saturation at code 7: the rep4
unit's VDS less its own VDSAT, with vb2 from the extracted replica and the core's diode on vb1.
The margin is smallest at ss_hot, not at ss_cold, because the unit's VDSAT rises to 183 mV at
125 C while vb2 sits 277 mV under vdd there. The units are an instance array, whose bracketed
names ngspice's device probes can't reach, so the deck reads VDSAT from a copy of one unit held at
that unit's voltages.

The follower
~~~~~~~~~~~~

MF's five RF cells (eight 10 um fingers each) stand in a row, each guard ring laid exactly over
its neighbour's, with Metal3 straps for vdd and rf_out over the cells and the gate bus under them.
The tail MT is four rows of 25 fingers whose rf_out and tail_source combs leave on Metal3 to
opposite sides, and MTAILON sits under it. CC takes most of the area, with d2 on its top plate.
Magic gives all 40 MF fingers the same nets, so the fold splits such a group into the fewest
equal cells that match the kit's junctions, which gives back the five devices and their five gate
resistances (failures/fold-follower-row.rst). The follower's row is its loss from d2 to rf_out
into the mixer load at 1.9 GHz, at most 3.2 dB (0.4 dB over the drawn follower's worst corner).
The extraction adds about 0.22 dB to the schematic's loss. The planted tail slip (MT a tenth of
its width, in schematic and layout alike) fails this row at every corner (4.37 to 6.02 dB), so it
no longer needs the model bench's rerun at tt, and the project's iip3_typ row, kept only as its
target, is gone.

The gate pull-down is now a stack, MGATECASCODE with its gate on vdd over MGATEOFF on en_n, so that
in test mode no device takes vdd plus the d2 swing across its oxide. The test-mode strong run at
ff_cold (832 CPU s) no longer shows either device over 1.65 V.

The detector
~~~~~~~~~~~~

The detector's devices stand in one row between two sets of Metal4 tracks, one track a net, and
each terminal reaches its track by one column and one via. The three 92 to 94 um rppd are drawn
straight beside the row, so LVS compares them as the schematic has them. CCD sits above the
tracks and CH below. The row drives rf_out with 50 mV and 250 mV (about what codes 0 and 7 put
there with the -25 dBm tone) and takes the difference of the test_pin levels with the tester on
the pin, at least the locked step's 15 mV. At ss_hot the 250 mV level still approaches with
about 120 ns at the end of its 500 ns window and reads about 1 mV short, 1 % of the rise.

With the folded core and the replica and detector extracted (the DAC, the follower and the enable
cell then still schematics, commit 62d9a53), the ``detector`` bench's step at tt is 53.87 mV,
against 58.11 mV from the same files with every block but the core as a schematic, so the
extraction itself takes 4.2 mV. The likely cause is the extracted capacitance on detector_gate,
which joins CCD's divider, and no run has split it. Over 30 fixed seeds at tt on the same
netlists (``make mismatch-detector``, 209.7 CPU min with two jobs) the step stays between 52.8
and 55.3 mV (nominal 53.9 mV, sigma 0.64 mV), against the locked 15 mV.

The enable cell
~~~~~~~~~~~~~~~

The enable cell is drawn round a channel of Metal3 tracks, one a net, with the NMOS row under it
and the PMOS row over it. Each terminal reaches its track on a stub, Metal2 from below and Metal4
from above. The bank, MPROBE, MCOPY and the bank's transmission gate are single 40 um fingers: the
kit's model gives four 10 um fingers about 0.12 V less VSG at the same current density and ten
times the off leakage, which in a first cut held ref 90 mV high through the wake-up assist and
leaked 262 nA into ref at ff and 125 C (failures/layout-wide-finger-model.rst). LVS can't see
this, since it merges the fingers. The row holds what the awake cell takes from or adds to each
bias node's feed at ff, 1.32 V and 125 C to 1 %.

Planted layout faults
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - configuration
     - patch
     - slip
     - caught by
   * - naikor_core
     - core_gate_strap_swap
     - M2's gate straps land on g1
     - lvs
   * - naikor_bias_dac
     - dac_unit_track_slip
     - one MDAC4 unit tapped onto the dac2 track
     - lvs
   * - naikor_cascode_bias
     - replica_drain_vias_on_sources
     - MREP1's drain vias drawn over its sources
     - lvs
   * - naikor_follower
     - follower_gate_bus_sign
     - MF's gate bus drawn from the wrong end
     - lvs
   * - naikor_follower
     - follower_tail_slip (circuit, in schematic and layout)
     - MT a tenth of its width
     - follower_loss
   * - naikor_detector
     - detector_tg_gate_swap
     - MTP's gate on test_en instead of test_en_b
     - lvs
   * - naikor_enable
     - enable_pulldown_track_slip
     - MOFFVB1's drain on the vbf track
     - lvs

A circuit fault in a schematic alone no longer reaches any row once its block is simulated
extracted, so each circuit fault of a drawn block makes its slip in the layout script as well
(failures/fault-schematic-extracted.rst): the DAC's bit-2 swap, the follower's tail switch tied
on, and the enable cell's two.

The whole amplifier with every block extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Against the last CI run with only the core drawn (c2db849), the CI run of commit 1cee6e1 with
every block extracted gives at tt 18.11 dB of gain (18.21), a noise figure of 2.15 dB (2.17),
S11 of -16.1 dB (-15.7), a detector step of 51.6 mV (58.1), a transient gain of 17.84 dB (17.99),
0.012 uA asleep (0.013) and a wake-up of 131.1 ns (128.4). The model's intercept at tt is
-3.33 dBm (-0.55) and lies 0.52 dB above the whole circuit's two-tone run (0.12 dB under it
before), 0.38 to 0.64 dB over the corners, inside the 1 dB row. Most of the gain and step
changes come with the follower's extraction (0.22 dB more loss) and the detector's (4.2 mV, the
wiring on detector_gate in CCD's divider). Every locked row is still met at every corner.
With the model's noise drawn every step (failures/model-noise-silent-input.rst), the CI run of
d01bd02 gives the model's intercept at tt as -3.16 dBm, 0.69 dB above the circuit's, and 0.59
to 0.70 dB over the corners. Its transistor figures are those of 1cee6e1.

The folded core
---------------

signoff extracts the drawn core as 130 single-finger RF devices, one for every poly finger of
the 20 cells. scripts/fold_rf.py (``make fold``) joins the fingers of each cell back into one
kit device: the fingers that share a gate, a bulk, a length and the same two nets become one
instance with ng equal to their count and w equal to their sum. Every other line of the
extraction is kept as it was, so every net, wire capacitance, resistor and MIM stays. The
drain and source junctions of a folded device are the sums of Magic's per-finger areas and
perimeters on each net, and the script fails unless they agree within 1 % with the areas and
perimeters that the kit's rfmode=1 branch (sg13g2_moslv_mod.lib) gives an ng-finger device of
that width. It also fails on fingers of unequal width, on a finger that already has ng or m
above 1, and on an extraction with no single-finger RF device. Both configurations simulate
the folded netlist through naikor_core's ``extracted`` key.

On today's extraction the fold gives ten M1 cells of ng = 7 (70 um) and ten M2 cells of ng = 6
(60 um), all at l = 0.13 um, as in the schematic. Each M1 cell has 14.8 um2 and 82.96 um of
junction on both sides. Each M2 cell has 14.4 um2 and 82.88 um on the net that holds both ends
of the cell and 11.4 um2 and 62.28 um on the other, the kit's outer and inner junctions of a
6-finger device. The other 90 lines of the extraction (82 wire capacitances, two rppd, two
MIMs, two resistors on floating nets and the subcircuit lines) are the same text in both
netlists, and the total width, finger count, junction area and perimeter of every net agree
with the extraction. tests/test_fold_rf.py folds a hand-made netlist of a 3-finger and a
4-finger cell and checks the result against hand-computed junctions.

Both netlists compared
~~~~~~~~~~~~~~~~~~~~~~

The table gives every figure that a locked row judges, at Lg = 7.5 nH (section "The match
re-trimmed" below). signoff's netlist is its own extraction, simulated from a copy of each
configuration without the ``extracted`` key (``make signoff-netlist JOBS=2`` at d39dbb6). The
folded netlist ran through the configurations themselves (``python3 scripts/bench_set.py
--config signoff --out build/compare/folded -j 2`` at 059e130, which changes no bench or
netlist). Both sets are ``signoff sim CONFIG BENCH --corner C --samples 0 -j 1``, run two at a
time on 2026-12-25. The difference is folded less signoff's.

============================ ======= ================ ======== ==========
figure                       corner  signoff's netlist folded  difference
============================ ======= ================ ======== ==========
gain (dB)                    tt      17.66            18.28    +0.62
gain (dB)                    ss_hot  17.91            18.40    +0.49
gain (dB)                    ss_cold 18.88            19.66    +0.78
gain (dB)                    ff_cold 17.03            17.80    +0.76
noise figure (dB)            tt      2.09             2.16     +0.07
noise figure (dB)            ss_hot  2.65             2.77     +0.12
noise figure (dB)            ss_cold 1.60             1.65     +0.05
noise figure (dB)            ff_cold 1.76             1.79     +0.03
core noise figure (dB)       tt      1.79             1.91     +0.12
core noise figure (dB)       ss_hot  2.32             2.49     +0.16
core noise figure (dB)       ss_cold 1.38             1.47     +0.09
core noise figure (dB)       ff_cold 1.48             1.56     +0.08
largest S11 (dB)             tt      -15.43           -15.55   -0.13
largest S11 (dB)             ss_hot  -15.68           -13.63   +2.05
largest S11 (dB)             ss_cold -15.39           -16.37   -0.98
largest S11 (dB)             ff_cold -14.29           -17.97   -3.69
smallest K                   tt      31.2             27.4     -3.8
smallest K                   ss_hot  29.1             26.0     -3.1
smallest K                   ss_cold 27.8             23.6     -4.1
smallest K                   ff_cold 33.8             29.2     -4.7
largest abs(Delta)           tt      0.603            0.600    -0.003
largest abs(Delta)           ss_hot  0.641            0.639    -0.002
largest abs(Delta)           ss_cold 0.625            0.623    -0.002
largest abs(Delta)           ff_cold 0.572            0.569    -0.003
model IIP3 (dBm)             tt      0.02             -0.84    -0.87
model IIP3 error (dB)        tt      -0.38            -0.44    -0.06
model gain error (dB)        tt      -0.010           -0.010   0.000
detector step (mV)           tt      51.0             58.6     +7.6
transient gain (dB)          tt      17.42            18.06    +0.64
============================ ======= ================ ======== ==========

Every row was met on both netlists. The noise bench's share of M1 and M2's gate resistance in
the output noise (core_rgate_share_pct) is 2.7 % on signoff's netlist and 11.1 % folded at tt.

``make signoff-netlist JOBS=6`` was run once more on signoff's netlist after the transient
benches were cut (commit 7f32dfa, 2026-12-25). The RF figures were the same as in the table,
and with the cut decks the detector step read 51.1 mV, the transient gain 17.42 dB and the
model's intercept +0.02 dBm at tt, every row met. It took 15.9 min of wall time, most of it
the model run (16 CPU minutes) and the detector run (10 CPU minutes).

The folded core costs about a third of the CPU in the transient benches:

======== ================== ============== =====
bench    signoff's netlist  folded         ratio
======== ================== ============== =====
model    989 s              497 s          2.0
detector 702 s              254 s          2.8
function 299 s              102 s          2.9
======== ================== ============== =====

The model bench gains less, because part of it (its Icarus runs and the decks of the other
blocks) does not simulate the core. ``ac``, ``noise``, ``sparam`` and ``core_noise`` take 2 to 7 s a corner on either.

Why they differ
~~~~~~~~~~~~~~~

The kit's RF model is PSP with ng fingers, each simulated as one finger whose currents are
multiplied by ng. Its parameters in sg13g2_moslv_parm.lib, and how PSP scales them
(PSP103_module.include), give four parts that depend on the instance rather than on the
finger:

* rgo = 40 ohm of gate resistance enters PSP as ng times rgo a finger, so it is 40 ohm once an
  instance. The rest of the gate resistance, rshg = 3 ohm per square along each finger and
  rint over the finger's area, scales a finger and is the same in both netlists. A cell of
  seven single-finger devices carries 40 / 7 = 5.7 ohm of rgo, the folded cell 40 ohm.
* dlq, the channel length offset of the gate charge, gains 40 nm for devices of fewer than
  three fingers (``ng<3 ? 4e-08 : 0``). With l = 0.13 um, lap and the pre_layout = 0 terms the
  charge length is about 22 nm at ng >= 3 and 62 nm at ng = 1, so every one of signoff's
  fingers holds more intrinsic gate charge than a finger of the folded device. Overlap, the
  rfmode width term dwq and the fringe do not change, so the whole gate capacitance rises by
  about a quarter.
* rbulko and rwello are 0.002 ng / w, 200 ohm an instance for 10 um fingers, so the substrate
  network under a cell is 200 ohm folded and 29 ohm as seven fingers. rjunso and rjundo
  (5000 l / w) come to the same 9.3 ohm a cell both ways.
* cfrw is divided by ng, but at pre_layout = 0 it is 1e-18 F/um, about 0.01 fF a finger, which
  is negligible.

NQS (swnqs = 5) splits the channel of each finger into the same five sections whatever ng, so
it adds no difference of its own. The junctions are equal by construction.

A single M1 cell shows the first two parts alone (benches/blocks/fold_cell.sp, ``python3
scripts/blocksim.py benches/blocks/fold_cell.sp CORNER -o build/fold_cell/CORNER`` at 059e130,
2026-12-25). Each gate is biased at M1's current a cell at code 4 and fed 1 V AC at 1.9 GHz,
with drain and source at AC ground. Every case draws the same drain current (326.7 uA at tt),
so the DC model is the same. Rin and Cin are the real part and the capacitance of the input
impedance.

================================ ========== ========== ========== ==========
case at 1.9 GHz                  tt Rin     tt Cin     ss_hot Cin ff_cold Cin
================================ ========== ========== ========== ==========
seven ng=1 fingers (signoff's)   12.7 ohm   62.7 fF    58.1 fF    68.5 fF
one ng=7 device (folded)         45.1 ohm   49.7 fF    46.6 fF    53.2 fF
the schematic's ng=7 instance    45.6 ohm   75.7 fF    70.8 fF    81.3 fF
three ng=2 devices, 6 fingers    21.7 ohm   53.7 fF    49.7 fF    58.7 fF
two ng=3 devices, 6 fingers      25.8 ohm   42.6 fF    39.9 fF    45.6 fF
================================ ========== ========== ========== ==========

Finger by finger the cell has 26 % more input capacitance at tt. A finger of an ng=2 device
holds 8.95 fF and one of an ng=3 device 7.10 fF, as do a single finger (8.96 fF) and a finger
of the folded cell (7.10 fF), so the whole difference sits at the dlq step between two and
three fingers. Rin falls by 32.5 ohm a cell against the 34.3 ohm that rgo alone accounts for.
Over ten cells M1's input is 1.3 ohm and 627 fF finger by finger, 4.5 ohm and 497 fF folded.
The schematic is larger again, because pre_layout = 1 drops the 20 nm dlq and 9 nm lov
reductions that the kit applies to extracted devices.

These two parts explain the table. The folded M1 has less capacitance, so its wT is higher and
its input resonates higher, and at fixed Lg and Ls the input network delivers more voltage to
the gate: the gain rises by 0.5 to 0.8 dB, and with it the detector step and the model's gain.
Its gate resistance is 3.2 ohm more, which shows as the larger gate-resistance share and 0.03
to 0.16 dB more noise figure. The higher gain lowers the model's IIP3 by 0.87 dB. The match
moves because the resonance does.

The layout has ten M1 cells and ten M2 cells, each one kit PCell with its gate ring, which
the kit's model describes as one instance of 6 or 7 fingers. The folded netlist gives each
cell the gate resistance and gate charge of that instance and keeps the extraction's wiring,
while the finger-by-finger netlist applies the model's one-finger terms seventy times to M1.
We have no measurement to tell which is nearer the silicon, so the re-trim below keeps both
netlists in view.

The match re-trimmed
~~~~~~~~~~~~~~~~~~~~

Lg (7.0 nH) and Ls (0.9 nH) were trimmed on signoff's finger-by-finger netlist, and the shunt
RSH (168 ohm) for 18.0 dB there. At those values the folded core gave the figures below
(``signoff sim CONFIG BENCH --corner C --samples 0`` with either configuration, in a scratch copy
of the tree at 899e6e4 whose Lg and Ls lines were edited for each point, 2026-12-25).

======= ==================== ==================== ============== ==============
corner  S11 signoff's (dB)   S11 folded (dB)      NF signoff's   NF folded
======= ==================== ==================== ============== ==============
tt      -15.59               -13.05               2.05           2.14
ss_hot  -13.94               -11.54               2.62           2.76
ss_cold -17.09               -13.63               1.57           1.63
ff_cold -16.21               -14.92               1.72           1.76
======= ==================== ==================== ============== ==============

The limit of -7 dB held, but the worst corner lost 2.4 dB and the folded match centred above
the band: at tt it was best near Lg = 8.0 nH (-18.6 dB), and finger by finger near 7.0 to
7.5 nH. Since the sign-off now runs on the folded core, we re-trimmed Lg. At tt, on the folded
core:

====== ====== ========= ======= ========
Lg     Ls     S11 (dB)  NF (dB) gain (dB)
====== ====== ========= ======= ========
6.5 nH 0.9 nH -11.06    2.13    18.23
7.0 nH 0.9 nH -13.05    2.14    18.28
7.5 nH 0.8 nH -14.95    2.12    18.62
7.5 nH 0.9 nH -15.56    2.16    18.28
7.5 nH 1.0 nH -15.75    2.20    17.96
8.0 nH 0.8 nH -17.21    2.15    18.57
8.0 nH 0.9 nH -18.57    2.19    18.25
8.5 nH 0.9 nH -17.28    2.22    18.18
====== ====== ========= ======= ========

and finger by finger at Ls = 0.9 nH: -11.71, -13.63, -15.59, -15.43 and -13.48 dB at 6.0, 6.5,
7.0, 7.5 and 8.0 nH. Lg = 7.5 nH gives both netlists about -15.5 dB at tt, with -13.6 dB
(folded, ss_hot) and -14.3 dB (finger by finger, ff_cold) at their worst corners, for 0.02 dB
more noise figure folded and 0.04 dB finger by finger. Lg = 8.0 nH would suit the folded core
alone and take the other netlist back to -13.5 dB.

Ls stays at 0.9 nH. At Lg = 7.5 nH, 1.0 nH buys 0.2 dB of S11 for 0.04 dB of noise figure and
0.3 dB of gain, and 0.8 nH loses 0.6 dB of S11. RDEG in the bias DAC follows Ls and stays too.

RSH stays at 168 ohm. The gain at tt is 18.28 dB folded and 17.66 dB finger by finger, either
side of the 18 dB of the budget and 0.6 dB apart because of the netlists, and the gain follows
the rppd corner more than that. The highest gain at a locked corner, 19.66 dB folded at ss_cold,
stays under the budget's ceiling of 20 dB.

The first table of this section is at the re-trimmed values, and every row held on both
netlists there. tests/cases/ls_decade_slip.patch was remade against the new top level and
applies (``patch -p1 --dry-run``), and benches/core_noise.sp carries the new Lg, which
tests/test_bench_copies.py checks. On the folded core at tt and the new Lg, ``bias``, ``power``,
``powerdown`` and ``wakeup`` also met their rows (``signoff sim signoff/naikor.toml BENCH
--corner tt --samples 0`` at 3dcba3b, 2026-12-25): M1 at 0.722 mA at code 0, 7.02 mW, 0.088 uA
asleep and a wake-up of 657 ns. With the Ls slip patched into a copy of 4454a9d, ``ac`` on the
folded core gave 7.11, 7.30, 7.95 and 6.73 dB at tt, ss_hot, ss_cold and ff_cold, so the gain
row still catches it (``signoff sim signoff/naikor.toml ac --corner C --samples 0``,
2026-12-25). The whole faults check was not run. ``sequence``,
``logic`` and ``flow`` were not run at the new Lg, nor any bench at the mismatch samples.

The schematic core as drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RF devices of the schematic core carry the junction areas and perimeters of the drawn
cells and pre_layout=0, as the extraction does. The kit's default pre_layout=1 is its estimate
of the wiring of a device not yet drawn. It lengthens the gate overlap by 9 nm a side, which
on M1 put about 200 fF more at g1 than the drawn core has, and left the schematic 1.8 to 2.0 dB
under the folded core's gain at every locked corner (failures/schematic-core-gain.rst). The
drawn junctions also put the end diffusions of each six-finger M2 on d2, where the kit's
default puts them on d1. The wiring itself stays out of the schematic, since sign-off's LVS
refuses cparasitic in a drawn cell and the hand-written top level is shared with the extracted
runs. ``make core-gap`` gives each net's share. At tt the wiring at d2, d1 and g1 moves the gain
by +0.68, -0.36 and -0.28 dB, which nearly cancel.

The figures below are from ``signoff sim signoff/naikor.toml ac noise sparam --corner
tt,ss_hot,ss_cold,ff_cold --samples 0``, with ``--schematic`` for the schematic columns, at
commit 7f32dfa with Lg = 7.5 nH (2026-12-25). The gap is the folded core's gain less the
schematic's. With pre_layout=1 the gap was 1.8 to 2.0 dB at every corner (Lg = 7.0 nH, commit
899e6e4).

======= ============== =========== ====== ============ ========= ============ =========
corner  gain schematic gain folded gap    NF schematic NF folded S11 schematic S11 folded
======= ============== =========== ====== ============ ========= ============ =========
tt      18.33          18.28       -0.05  2.19         2.16      -9.3         -15.6
ss_hot  18.34          18.40       +0.06  2.83         2.77      -8.0         -13.6
ss_cold 19.61          19.66       +0.05  1.69         1.65      -9.5         -16.4
ff_cold 17.95          17.80       -0.16  1.79         1.79      -10.7        -18.0
======= ============== =========== ====== ============ ========= ============ =========

Gain, noise figure and S11 are in dB. The gain and the noise figure of the schematic now follow
the drawn core, and the noise figure is no longer 0.3 dB worse on the schematic. S11 does not
follow. Without the wiring at g1 and d1 the schematic's input resonates higher, and its worst
S11 in the band is 5 to 7 dB above the folded core's, -8.0 dB at ss_hot against the -7 dB
limit. With pre_layout=1 it was 8 dB below the folded core's instead. The locked rows are
judged on the folded core, so the schematic's S11 is a designer's figure only, and the match
is trimmed on the folded core.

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
and the gain (1.3 to 1.4 dB lower on the schematic core). Every row holds on both; the
schematic's 2.99 dB at ss_hot is the worst noise figure, 1.5 dB inside the limit. Most of both
differences came from the kit's pre_layout=1 on the schematic's devices, since removed (section
"The schematic core as drawn").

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
blocks, -40 dBm a tone at 1.89 and 1.90 GHz, each started from its operating point. Every
product is a multiple of 10 MHz, so one 100 ns window holds whole periods of them all. The core
runs are read over 50 to 150 ns and the follower runs over 150 to 250 ns (section "Tone grid,
windows and solver" below):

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
was first run at tt with the step left to the error control, whose scatter (next section) was
as large as the change between passes, so it settled nothing. With today's tone grid it was run
once more at tt (``python3 model/params.py --corner tt --passes 3``, commit e5f5ba3, folded core,
2026-12-25, 502 s of CPU). The three passes gave -2.12, -0.49 and -0.12 dBm at code 4, so the
third moves the intercept by 0.37 dB against 1.63 dB from the first to the second. The bench
stops after the second pass, which leaves the model's intercept about 0.4 dB under what a third
would give, on the side of the specification's limit.

The same passes with the tone grid and windows of today's bench (``make model``, commit
2aa394b, 2026-12-25):

=========================================== ======= =======
intercept (dBm)                             tt      ss_cold
=========================================== ======= =======
pass 0, core with d2 held                   -1.32   -4.83
pass 1, core with d2 driven                 -0.06   -4.27
the model's intercept (iip3_dbm)            -0.30   -4.38
whole circuit, -40 dBm a tone               +0.13   -4.27
=========================================== ======= =======

Tone grid, windows and solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first two-tone bench put its tones at 1.895 and 1.905 GHz, whose products repeat only every
200 ns, and read them over 100 to 300 ns. Its core deck ran on the default solver, since KLU
stopped it on its first step at ss_cold. With the extracted core it took 41 to 42 min of wall
time a corner in the CI run of 4ad6a1e, 23 min of that in the two core runs. We cut it three
ways, and kept the cuts because the intercepts moved by less than the 0.3 dB we allow (three
times the 0.1 dB that the step convergence below gives the whole circuit's figure):

* The tones moved to 1.89 and 1.90 GHz, so the window is 100 ns. The whole circuit's run was
  made 300 ns long at -45, -40 and -35 dBm (``python3 scripts/im3_slope.py``, tt, 2026-12-25),
  and its intercept read over 50 to 150, 100 to 200 and 200 to 300 ns agreed within 0.04 dB
  at every level, so the whole circuit and the core read from 50 ns on.
* The follower run is fed with sine currents that start at full size, and it settles more
  slowly. Its tt runs extended to 300 ns gave these intercepts by window start:

  ============ ======== ======== ======== ========
  pass         50 ns    100 ns   150 ns   200 ns
  ============ ======== ======== ======== ========
  pass 0       -1.76    -1.33    -1.32    -1.32
  pass 1       -1.15    -0.34    -0.07    -0.16
  ============ ======== ======== ======== ========

  A model read from 50 ns gave -1.34 dBm at tt, 1.47 dB under the circuit, so the follower
  runs read from 150 ns on (failures/model-follower-window.rst).
* The core decks run on KLU with ``gmin=1e-15``. With that gmin KLU starts the ss_cold deck
  that stopped before, and at tt the core current's tones and IM3 products came out the same
  with and without it, to the last printed digit, over every window.

=========================================== ============== ============
figure                                      before         after
=========================================== ============== ============
iip3_dbm, tt                                -0.43 (a)      -0.30
iip3_circuit_dbm, tt                        +0.09 (a)      +0.13
iip3_error_db, tt                           -0.53 (a)      -0.43
iip3_dbm, ss_cold                           -4.50 (b)      -4.38
iip3_circuit_dbm, ss_cold                   -4.27 (b)      -4.27
iip3_error_db, ss_cold                      -0.23 (b)      -0.10
gain_error_db, tt / ss_cold                 -0.010 / 0.010 -0.010 / 0.010
wall time a corner                          41 to 42 min   18 min
=========================================== ============== ============

(a) The CI run of 4ad6a1e. (b) ``make model CORNER=ss_cold`` on 97a1420. The after column is
``make model`` at tt and ss_cold on 2aa394b, side by side with about five other simulations on
the eight cores, so its wall times carry that load.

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

The circuit's IM3 slope at tt, whole circuit, extracted core, 2.5 ps step, tones at 1.89 and
1.90 GHz, read over 50 to 150 ns (``python3 scripts/im3_slope.py --corner tt``, 2026-12-25):

========== ===================== ============
level      worse IM3 (dBc)       intercept
(dBm)                            (dBm)
========== ===================== ============
-45        -90.45                +0.22
-40        -80.25                +0.13
-35        -69.60                -0.20
========== ===================== ============

From -45 to -40 dBm the worse product rises 15.2 dB for 5 dB of input, a 3.04 to 1 slope, and
from -40 to -35 dBm 15.65 dB, 3.13 to 1. The intercept moves by 0.09 dB from -45 to -40 dBm, so
-40 dBm is inside the weakly nonlinear range, and by 0.33 dB from -40 to -35 dBm, where the
slope begins to steepen towards the 3.25 to 1 seen at -30 dBm.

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

The CI run of commit 4ad6a1e (2026-12-25), with the wires to g1 and s1 and the power-down mode
in, stopped at ss_cold in the core's two-tone deck on KLU. The CI run of commit b1d7db6
(2026-12-25), with the tone grid, windows and solver of section "Tone grid, windows and
solver", gave the figures below at the four corners.

========================================= ====== ====== ======= ======= ================
figure                                    tt     ss_hot ss_cold ff_cold limit
========================================= ====== ====== ======= ======= ================
model two-tone, iip3_dbm (dBm)            -0.30  -3.04  -4.38   +1.17   at least -12
whole circuit two-tone, iip3_circuit_dbm  +0.13  -2.76  -4.27   +1.51
iip3_error_db (dB)                        -0.43  -0.28  -0.10   -0.35   within 1
gain_error_db, worst of codes 0, 4, 7     -0.010 -0.009 0.010   -0.010  within 0.5
========================================= ====== ====== ======= ======= ================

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
model bench on a patched copy (``make model CORNER=tt``, 2026-12-25, with the tone grid of
2aa394b but every window read from 50 ns) gave an intercept of -21.33 dBm against the
circuit's -20.29 dBm. A planted fault reruns its row's bench at each of the row's corners in
turn. In the CI run of 4ad6a1e here the four model runs of this fault ran one after another,
about 30 min each, and the landing CI of that work ran past its limit in its faults phase, so
the fault named iip3_typ, the locked iip3 row repeated at tt alone in the project's
configuration, and the locked row still holds every corner. It now names the drawn follower's
own loss row.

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

Strong input
------------

We rate the largest input on each device's own stresses. ``scripts/strong_input.py`` reads the
schematic netlists and lists every sg13_lv device inside the IP with its kind and its four
nodes (104 devices in 86 groups that share them), and checks that each finger of the extracted
core sits on the nodes of a schematic device. For each group ngspice forms abs(vgs), abs(vgd),
the drain-source voltage while the device conducts and while it is off, and the forward and
reverse voltage of its source and drain junctions, and takes the largest of each in every level's
window. A device counts as conducting when its gate is more than 0.3 V above the lower of drain
and source (below it, for a PMOS), under the least short-channel threshold of the process
specification, so moderate inversion is held to the tighter limit. The limits are in the
datasheet, section "Largest input".

One run covers a mode at a corner (``make strong MODE=normal CORNER=ff_cold_wcs LEVELS="-25
-20"``). It starts from the operating point at -30 dBm and steps the tone upwards, each step
ramped over one period, holding each level for five of the mode's slowest constant. That constant
is M1's gate through RB1 in every mode: 93 to 129 ns awake at ff_cold (section "Settling and
transient windows"), against 65 to 100 ns for the detector's hold node in test mode and 40 ns for
the follower's coupling. Asleep, RB1 and the vb1 switch discharge the board block in about 100 ns
(estimated, not measured). In normal and power-down modes MS is off, so the hold node is a peak
detector that only leakage discharges. It charges within a few periods and has no discharge
constant to wait for. We hold 130 ns x 5 in normal mode, 100 ns x 5 in test mode and 110 ns x 5
asleep. To check the hold, the envelope of every stress is compared between the last fifth of a
level and the fifth before it (the "late rise"), which stayed at or under 1.7 mV in
every run. After the last level the tone drops to -30 dBm (and en rises in power-down mode) and the
gain is read in 20-period windows after it.

The awake runs use reltol 1e-3. On 8 periods of 0 dBm in normal mode at ff_cold_wcs it took
3,884 points against 21,787 at 1e-4 (8.9 against 38.5 CPU s), the largest peak moved from
2.0657 to 2.0597 V and the gain after it by 0.001 dB. Asleep, 1e-3 stopped with a timestep too
small 1.4 ns into a 0 dBm level, with or without KLU, gmin 1e-15 or itl4 = 100, so that mode keeps
1e-4. A run that stops short is rated on the levels it completed, and its table says so.

The runs at ff_cold_wcs, on the folded extracted core, 2026-12-25:

============ ======== ================================ =========== =========== ==========
mode         commit   levels (dBm, after -30)          points      CPU (s)     outcome
============ ======== ================================ =========== =========== ==========
normal       b1f2724  -25 -22.5 -20 -10 -7.5 -5 -2.5   1,284,410   2985        stopped at
                      0 +5                                                     +5 dBm
normal       7aa8071  -7.5                             239,340     542         finished  
test         7aa8071  -25 -22.5 -20 -10 -7.5 -5        582,571     1324        finished
power-down   b1f2724  -20 -10 -7.5 -5 -2.5 0 2.5 5     472,133     971         stopped at
                                                                               0 dBm
power-down   4ef1335  -2.5 0 2.5 5                     170,864     366         stopped at
                                                                               0 dBm
power-down   7aa8071  0                                1,064,270   2137        finished  
============ ======== ================================ =========== =========== ==========

The ratings and the normal-mode table are in the datasheet, section "Largest input". The
stepped runs cost far more than planned: the strong levels take 200 to 1000 points a nanosecond
against 100 at -30 dBm, and the full normal-mode run alone took 50 CPU minutes. A level of
2.5 dB was used only near the ratings, and test mode stopped at -5 dBm, past both of its ratings.

M2 sets every rating awake. It conducts with 1.13 to 1.15 V across it at rest (d2 on vdd
through Ld), so the 1.32 V limit for a conducting device leaves under 0.2 V of swing at d2, and
its drain-gate voltage reaches the oxide's 1.65 V between -7.5 and -5 dBm. The conducting
column falls from -5 to -2.5 dBm because there the highest d2 comes while M2's drive is under
0.3 V, so the peak moves to the off column (1.991 V). The oxide of the logic (code and test_en inverters, the
vb1 switch asleep) holds the supply at every level, 0.33 V inside the limit.

With en low the input network is not matched and M1 is off, so g1 swings freely and d1 follows
it through Cgd1. From 0 dBm, d1's trough is deep enough below vss that M2's gate, held at vss, is
0.3 V above it, and M2 conducts backwards from d2 with 1.59 V across it. The first two
power-down runs stopped at 0 dBm (failure note "Strong-input runs stopped by a timestep too
small"). Levels up to -2.5 dBm come from the first run, at reltol 1e-3, and -2.5 dBm was run
again in the second, within 9 mV of the first. 0 dBm comes from the third, at reltol 1e-4. The
gain after it was read against the settled normal-mode gain at -30 dBm (19.222 dB, from the first
normal-mode run's -30 dBm level).

These runs were made before the follower's sleep switches and the wake-up assist came in. On
the present circuit (commit c2db849) the test-mode run at ff_cold with 500 ns holds gives
-22.5 dBm for both ratings, set by the follower's new gate pull-down MGATEOFF, whose drain
(gate_ac) rests at vdd through RG with the d2 swing on it while its gate sits at vss: 1.43 V from
drain to gate at -30 dBm, 1.68 V at -20 dBm, and 2.24 V from drain to gate and from drain to
source at -10 dBm (2016 s of CPU, 530,851 points, 2026-12-26). A pull-down of two devices in
series, the upper one's gate at vdd, would leave the upper device only the swing and the lower
one under 1 V, and is the next repair (failure note "Follower gate pull-down over its oxide
rating in test mode"). The first attempt at these runs stopped on the enable cell's probe
nets, since ngspice saves no node whose name begins with "probe"; the nets are now sense and
sense_stack. The power-down run at ff_cold on the present circuit (levels
-10, -5, -2.5 and 0 dBm, 550 ns holds, 997,012 points, 3589 s of CPU) gives -10 dBm for the
operating limits and -2.5 dBm for breakdown: the start switch's diffusion on g1 is forward
biased by 0.52 V at -5 dBm, and MOFFVB1 has 1.80 V from drain to gate at 0 dBm. The same run
at ff_cold_wcs gives the same ratings (998,643 points, 3745 s of CPU). The normal-mode run at
ff_cold on the present circuit was started but had not finished when this revision was
written.

What was not run
----------------

* The model's bench at the crossings outside the locked corners, and its block two-tone passes
  at codes other than 4.
* The strong-input runs at corners other than ff_cold_wcs, awake above 0 dBm (the normal-mode
  run stopped at +5 dBm), in test mode above -5 dBm, asleep above 0 dBm, and on the schematic
  core. The recovery in normal mode comes from one run after -7.5 dBm alone. The power-down
  constant (about 100 ns) is an estimate, not a measurement, and the clamp's effect on the stress
  asleep was not run.
* Since the core was folded and Lg re-trimmed to 7.5 nH, the runs of sections "Crossings outside
  the locked corners", "Mismatch", "Two-tone runs" and "Eq. 8 at the locked corners" and the
  sizing sweeps were not rerun. Their figures are from signoff's
  finger-by-finger extraction at Lg = 7.0 nH. The sizing sweeps (scripts/sweep_cells.py,
  sweep_m1.py) still write their resized devices with the kit's default pre_layout=1 and
  junctions, unlike the schematic core as drawn.
* The schematic core as drawn (section "The schematic core as drawn") ran ``ac``, ``noise`` and
  ``sparam`` alone, not the transient, model or wake-up benches.
* The ``sequence`` bench at corners other than tt (its row is at tt alone), a gate-level run of
  the flow's routed netlist against the logic bench, KLayout DRC of the flow's GDS and the flow's
  ``make lvs``, which fails as installed.
* ``power`` and ``twotone`` at the crossings other than ff_cold_wcs, and mismatch of rows other
  than the gain, the bias figures and the detector step.
* The two-tone level sweep on the extracted core above -35 dBm, with the step held.
* Extraction of wiring resistance: the core's extraction is capacitance only, as its
  configuration asks, so the gate bus and d1 straps carry no series resistance in the runs.
* Antenna and density rules on the core (sign-off does not run them on this cell).
* The asleep current at the crossings other than ff, 1.32 V, 125 C was run before the wake-up
  assist (commit 0bc21f5), which adds about 0.14 uA at that crossing. The generator runs (2 pF on
  the pin, a slowly recovering generator) were run with the 10 um start switch, and the wake-up
  deck's KLU was compared with the default solver at tt alone. ``make wake-modes`` was not rerun
  on the present circuit; only the long sleep in test mode was.
* With every block drawn: the strong-input runs (only test mode at ff_cold ran, on the follower
  schematic with the stacked pull-down), the crossings, the two-tone corners, ``make
  signoff-netlist``, ``make core-gap``, ``make wake-modes``, the generator runs and the sizing
  sweeps were not rerun. scripts/crossings.py and ``make block`` still simulate the DAC, replica,
  detector and enable schematics, and benches/blocks/bias_chain.sp probes core nets that the core
  no longer has. ``make mismatch-detector`` ran with the replica and detector extracted and the DAC,
  follower and enable cell as schematics, before the delay resistors were shortened.
* The wires between the blocks are estimates on the top level, and the top level is not drawn.
  The replica's MREP1 and MREP2 are plain MOS in their own cell, away from M1's and M2's RF
  cells, so vb2's margin rests on the plain and RF models agreeing (as review R8 said of MB1 and
  MB2). The enable cell's vb1 bank (MVB1BANK, seven 10 um plain MOS) is no longer a copy of MB1,
  which is now an RF cell with MB2 and RDEG.
* No block has a bent resistor: the long rppd of the detector and the enable cell are straight,
  which sets most of their area.
