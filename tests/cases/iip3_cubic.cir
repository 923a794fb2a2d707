* Naikor IIP3 test: ideal cubic y = 10 v(in) + 3 v(in)^2 - 40 v(in)^3 behind a
* matched 50 ohm input, two tones of 50 mV EMF each (available power
* (0.05)^2 / (8 * 50) = -22.04 dBm per tone) at 1.895 and 1.905 GHz.
* Expected IIP3 = 10 log10((4/3 * 10/40) / (2 * 50) / 1e-3) = 5.229 dBm.
v1 src1 0 dc 0 sin(0 0.05 1.895e9)
v2 src src1 dc 0 sin(0 0.05 1.905e9)
rs src in 50
rin in 0 50
bnl out 0 v = 10*v(in) + 3*v(in)*v(in) - 40*v(in)*v(in)*v(in)
rl out 0 50
.control
tran 5p 600n 0 5p
wrdata tran.dat v(out)
.endc
.end
