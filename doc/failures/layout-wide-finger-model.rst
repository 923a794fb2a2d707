Enable cell's 40 um devices drawn as 10 um fingers
==================================================

The first enable layout drew every 40 um device (the twelve MBANK copies, MPROBE, MCOPY and
the bank's transmission gate MBANKTGN and MBANKTGP) as four 10 um fingers, to keep the rows
short. LVS matched, but the kit's model does not treat four 10 um fingers as one 40 um finger.
With the enable cell alone from en rising (extracted cell against its schematic, ngspice on
2026-12-26) the bank held ref at 0.714 V during pull against 0.591 V, with the same 0.22 mA in
the pull-down, and a schematic copy with MBANK split into 10 um fingers reproduced the 0.709 V.
In the whole circuit at tt the bank then left ref about 90 mV high through the wake-up assist,
and ref and vb1 were still 5 mV and 6 mV off their levels 500 ns after en rose. The split
transmission gate also leaked ten times more into ref at ff, 1.32 V and 125 C (262 nA against
23 nA, the enable row's bias_leak_pct 2.62 % against 0.23 %).

Fix: these devices are drawn as single 40 um fingers, as the schematic and MREF have them,
with n-tap and p-tap columns beside them for LU.a and LU.b. The bank's isolated wake-up then
follows the schematic within 4 mV after the first 30 ns. MREF must be drawn the same way when
the DAC is drawn, because the bank is meant to copy it.
