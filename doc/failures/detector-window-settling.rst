Detector windows opened before the bias settled
===============================================

The ``detector`` bench opened its windows 0.4 us after the clear and 0.45 us after the step to
code 7, taken as five of the constants in the notes then (RB1 with the board block, 86 ns, and
the detector with the tester's 50 pF, 60 to 76 ns). Those left out MB1's 1/gm, which sits in
series with RB1 and grows as the code falls. Measured on the extracted core, M1's gate settles
with 146 ns at code 0 and 102 ns at code 7 at tt (164 and 114 ns at ss_hot), and the detector
itself with 73 to 100 ns. The code 7 window was still rising: in the run of 2026-12-25 at tt
the code 7 level read 454.09 mV against 454.52 mV settled and the code 0 level 401.10 mV
against 400.65 mV, so the step read 0.87 mV short. The ``bias`` bench read its code 0 current
0.6 us after the step, 3.7 gate constants at ss_hot.

Fix: the constants are measured at every locked corner (benches/blocks/gate_settling.sp and
benches/blocks/detector_settling.sp), and every window opens after at least five of the slowest
that acts on it. ``detector`` now starts from the operating point, reads code 0 0.85 us after
entry and code 7 0.7 us after its step, where the gate and the detector settle in cascade.
``bias`` reads codes 0 and 7 0.9 us after their steps. The table is in the design notes,
section "Settling and transient windows".
