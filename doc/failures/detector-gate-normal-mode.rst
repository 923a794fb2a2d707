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

Fix: MPS now takes its gate from a local inverter on en (MPE, MNE) rather than from test_on, so
the detector's bias stack is on whenever the IP is awake. MD's gate rests near its test-mode
bias, about 0.7 V, and its drain-gate voltage at rest falls from 1.25 V to about 0.6 V. MS stays
off in normal mode, so MD carries only leakage once the hold node has charged, and the clear at
test entry discharges the hold node as before. Asleep the stack is off, so the asleep current
does not change. The cost is the stack's 8 uA at tt in normal mode. With the fix
(``signoff sim`` at commit a78bf78, folded extracted core, 2026-12-25) the detector step is
58.67 mV at tt and 58.86 mV at ss_hot, the gain at tt is 18.28 dB and the noise figure 2.16 dB,
the same as before to the last digit printed. The strong-input runs of the new form are in the
design notes, section "Strong input".
