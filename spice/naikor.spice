* naikor: 1.9 GHz cascode LNA, top level

.subckt naikor vdd vss rf_in rf_out iref code0 code1 code2 test_en test_clear test_pin en

* lumped inductors outside the drawn core
* Lg and Ls resonate M1's gate with the board block at 1.9 GHz, and wT Ls plus
* their 9 ohm of loss and M1's gate resistance (4.5 ohm on the kit's ng-finger
* devices, 1.3 ohm finger by finger) make the 50 ohm input. Lg is trimmed in the
* sparam bench so that the folded core and signoff's own finger-by-finger
* netlist both give about -15.5 dB of S11 at tt.
xlg rf_in lg_end naikor_inductor l=7.5n
xls ls_end vss naikor_inductor l=0.9n
* estimated wires from the spirals to the core's g1 and s1 on TopMetal1 (kit LEF:
* 0.021 ohm/sq, 5.64 aF/um^2 and 50.8 aF/um of edge), until the spirals are drawn:
* Lg's end sits about 150 um from g1 (4 um wide), Ls's about 100 um from s1 (6 um wide)
xwg lg_end g1 vss naikor_wire r=0.79 c=18.6f
xws s1 ls_end vss naikor_wire r=0.35 c=13.5f
* Ld tunes out the capacitance at d2 (M2's drain and the follower's coupling)
xld vdd d2 naikor_inductor l=8n

xcore vdd vss g1 s1 d2 vb1 vb2 start naikor_core
xdac vdd vss ref code0 code1 code2 test_on vb1 irep vbf vbd naikor_bias_dac
xrep vdd vss vb1 irep vb2 naikor_cascode_bias
xfollow vdd vss d2 vbf rf_out en_n en naikor_follower
* en keeps the detector gate biased in normal mode as well as in test mode
xdetect vdd vss rf_out vbd test_on test_clear test_pin en naikor_detector

* power-down: the pin reaches the DAC's reference diode (ref) through a switch, and
* test_en reaches the DAC and the detector as test_on, low whenever en is. en_n
* opens the follower's gate feed and pulls its gate to vss, and start closes the
* core's start switch for a short time after en rises
xenable vdd vss en test_en iref ref test_on vb1 vb2 vbf en_n start naikor_enable

* estimated wires between the blocks, until the top level is drawn; each drawn block's
* own wiring is in its extraction
xwref ref vss cparasitic c=30f
xwvb1 vb1 vss cparasitic c=20f
xwirep irep vss cparasitic c=10f
xwvbf vbf vss cparasitic c=20f
xwvbd vbd vss cparasitic c=20f
xwvb2 vb2 vss cparasitic c=20f
xwd2 d2 vss cparasitic c=20f
xwrfout rf_out vss cparasitic c=40f
xwteston test_on vss cparasitic c=10f
xwenn en_n vss cparasitic c=10f
* test_pin runs to the pad
xwtestpin test_pin vss cparasitic c=150f
.ends naikor
