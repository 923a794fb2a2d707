Wake-up set by the generator's 10 uA
====================================

With en low the enable cell opens the iref pin and holds the DAC's PMOS gate line (ref, 1760
um^2 of gate under MREF and its 21 copies) at vdd. At wake only the generator's 10 uA pulled
that line down, and MREF alone set its last approach, with a constant of about 117 ns at tt
(C of the line over MREF's gm). ``signoff sim signoff/naikor.toml wakeup --corner tt`` on
1fb4a69 (extracted core, 2026-12-25) gave ref within 5 mV of its level 515 ns after en, vb1 612 ns, and a
wake-up of 658.4 ns. M1's gate then charged the board's 10 pF through RB1 behind it. A slower
generator or a larger pin capacitance moved all of it.

A strong pull on ref for a fixed time is not enough by itself, because the level that the pull
leaves is only as good as the pulling current, and the last few millivolts then settle with
MREF's 117 ns again. A pull set by rppd from ref to vss left ref 13 to 18 mV off at ss_hot,
ss_cold and ff_cold (failures/wakeup-resistor-sink.rst), which is 20 to 30 % of the unit
current.

Fix: the enable cell carries a one-shot of three RC stages and a wake-up assist. For about
35 ns ref, vb1 and vb2 are pulled hard. Until about 115 ns a bank of twelve MREF copies sits on
ref and is fed with thirteen times the pin's own current, measured on a probe (a copy of MREF)
that takes the pin for that time. ref then settles at its own level with thirteen times MREF's
gm. Until about 125 ns MSTART ties g1 to vb1, so MB1's diode sets M1's gate instead of RB1 and
the board block. The ``wakeup`` bench gave 124.7 ns at tt (schematic core, the deck still
stopping at 1 us, 2026-12-25). The assist is off while the IP sleeps and once its pulse ends.
The same run read 0.061 uA asleep, against 0.058 uA before it.
