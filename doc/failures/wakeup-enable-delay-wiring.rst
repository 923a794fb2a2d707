Start pulse stretched by the enable cell's wiring
=================================================

With the drawn enable cell extracted in the whole amplifier, the wake-up at tt took 142.6 ns
against 128.4 ns with its schematic (``signoff sim signoff/naikor.toml wakeup --corner tt``,
2026-12-26). The mirror gate line settled as before (ref within 5 mV at 32.2 ns against
31.0 ns), but vb1 settled 11 ns later (141.6 ns against 130.6 ns), which is where start falls.
The extraction puts 42.5, 46.3 and 56.1 fF of wiring on delay1, delay2 and delay3, most of it
the long rppd's coupling to the nets around them and the MIM bottom plates' own wiring. Beside
the 489 fF of each 18 x 18 um MIM that lengthens every RC stage by 9 to 11 %, and the start
pulse with them.

Fix: RDELAY1 to RDELAY3 are shortened in the schematic and in the layout by the ratio of each
MIM to the MIM plus its node's wiring, from 250.78, 301.38 and 83.41 um to 230.70, 275.30 and
74.82 um, so that the drawn stages keep the timing the schematic had. At tt the wake-up is
131.1 ns again and vb1 settles in 130.1 ns.

Note that the schematic alone now gives a start pulse about 9 % short. The whole amplifier
simulates the enable cell extracted, and its own sign-off runs on the extraction too.
