Detector input device over the supply rating in normal mode
===========================================================

The strong-input runs of 2026-12-25 (``make strong``, extracted core) rate the IP at -35 dBm for
the 1.32 V supply rating, and the device that sets it is the detector's input device MD, which
does nothing in normal mode. With test_on low, MPS is off and the detector's bias line falls
through MR and RB, so MD's gate rests at about 0.07 V through RBD while its drain is on vdd.
That leaves 1.25 V of drain-gate voltage at rest, and CCD adds the whole swing of rf_out on top
of it. At ff_cold_wcs MD reaches 1.296 V at -35 dBm, 1.332 V at -30 dBm and 1.394 V at
-25 dBm, while the RF devices stay under 1.32 V up to -25 dBm (M2's drain-source peak is
1.215 V there and 1.342 V at -20 dBm).

Fix, not made here: keep MD's gate near its test-mode bias whenever en is high, for example by
driving MPS from en rather than from test_on, so that the output's swing rides on a gate well
above vss. MS stays off in normal mode, so MD carries no current once the hold node has charged,
and the clear at test entry discharges the hold node as it does now. The cost is the replica
branch's current in normal mode. The change needs its own ``detector``, ``power`` and
strong-input runs before the rating can move to -25 dBm, where M2 would set it.
