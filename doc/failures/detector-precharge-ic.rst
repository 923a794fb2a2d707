Test pin precharge lost at power-up
===================================

The ``detector`` bench set ``.ic v(test_pin)={vdd}`` to start the test pin high, as another
test on the shared pin would leave it. The initial condition acts at t = 0, while the supply
still starts from 0 V. The charge on the tester's 50 pF drained through the transmission gate's
PMOS drain-to-well diode as the supply ramped, so the pin sat near 0.9 V at test entry. The
step still held, but the bench never ran the case it claimed.

Fix: a relay on the tester side of the bench, outside the IP, now ties test_pin to the supply
until test entry and opens with test_en. The bench prints the pin's level 10 ns before entry
(pin_at_entry_mv), which reads vdd at every corner in CI. Its parameter from_vdd picks the start:
``make detector-start`` runs the bench at the four locked corners with the pin held at vdd and
at 0 V. In its run of 2026-12-24 with the extracted core, the code 0 level from the two starts
agrees to within 10 uV at every corner (401.10 mV at tt, 296.17 mV at ss_cold) and the step to
within 4 uV, so the clear sets the starting level and not the pin's history. The table is in
the design notes, section "Detector and test pin".
