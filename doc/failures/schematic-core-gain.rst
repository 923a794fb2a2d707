Schematic core short of the drawn core's gain
=============================================

Once both configurations simulated the folded core, the schematic core gave 16.43 dB of ac
gain at tt against 18.27 dB on the folded core, and 1.79 to 1.96 dB less at the other locked
corners (``signoff sim signoff/naikor.toml ac --corner tt`` with and without ``--schematic``,
and ``scripts/blocksim.py benches/ac.sp`` at the other corners, commit 899e6e4, 2026-12-25).
Its RF devices had no junctions and the kit's default pre_layout=1. That setting is the kit's
stand-in for the wiring of a device that is not drawn yet. It lengthens the gate overlap by
9 nm on each side and adds fringe capacitance. At the tt operating point it raised one M1
cell's gate-source overlap from 21.8 to 31.8 fF and its gate-drain overlap from 21.3 to
31.0 fF (ngspice's cgsol and cgdol). Over the ten cells that is about 200 fF more at g1,
which moved the input network's resonance and lowered its voltage gain.

``make core-gap`` (scripts/core_gap.py) adds the folded core's parts to the schematic core one
at a time. Run at tt at commit c5a4e89 with ``--schematic`` naming the netlist of 899e6e4's
schematic (2026-12-25):

.. list-table::
   :header-rows: 1

   * - part
     - alone (dB)
     - added in turn (dB)
     - share of the gap (%)
     - S11 added in turn (dB)
   * - none (schematic)
     - 16.43
     - 16.43
     -
     - -21.2
   * - pre_layout=0
     - 18.11
     - 18.11
     - 91
     - -8.2
   * - junctions as drawn
     - 16.51
     - 18.23
     - 6
     - -8.2
   * - d2 wiring
     - 16.90
     - 18.90
     - 37
     - -8.3
   * - d1 wiring
     - 15.95
     - 18.54
     - -20
     - -10.3
   * - g1 wiring
     - 15.99
     - 18.26
     - -15
     - -13.1
   * - s1 wiring
     - 16.42
     - 18.26
     - 0
     - -13.1
   * - other wiring
     - 16.45
     - 18.28
     - 1
     - -13.0

All of pre_layout's share is M1's: pre_layout=0 on M1 alone gave 18.17 dB and on M2 alone
16.48 dB (``scripts/blocksim.py benches/ac.sp tt`` with the change on one device kind). The
drawn junctions put the end diffusions of every six-finger M2 on d2, where the kit's default
puts them on d1. The wiring's shares at d2, d1 and g1 nearly cancel at 1.9 GHz.

The RF devices in the schematic now carry the drawn junctions and pre_layout=0, as the
extraction does. The wiring stays out of the schematic, because
sign-off's LVS refuses cparasitic in a drawn cell as an ideal element and the hand-written top
level is shared with the extracted runs. At commit 0e182ff (2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - schematic before (dB)
     - schematic (dB)
     - folded (dB)
     - gap (dB)
   * - tt
     - 16.43
     - 18.23
     - 18.28
     - 0.05
   * - ss_hot
     - 16.59
     - 18.21
     - 18.37
     - 0.16
   * - ss_cold
     - 17.70
     - 19.51
     - 19.66
     - 0.15
   * - ff_cold
     - 15.88
     - 17.87
     - 17.81
     - -0.06

The schematic and folded columns are from ``signoff sim signoff/naikor.toml ac --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` with and without ``--schematic``, and the column before
from ``scripts/blocksim.py benches/ac.sp`` on 899e6e4's schematic. The noise figure at tt is
now 2.18 dB on the schematic against 2.14 dB on the folded core (2.49 dB before, from
blocksim), from ``signoff sim ... noise sparam --corner tt``. S11 does not track. Without the wiring at g1 and
d1 it is -8.2 dB at tt and -7.15 dB at ss_hot on the schematic, against -13.0 and -11.5 dB on
the folded core and a limit of -7 dB. Before the change the schematic was 8.2 dB off the other
way (-21.2 dB at tt).
