* naikor_inductor: lumped spiral, Q = 10 at 1.9 GHz

.subckt naikor_inductor a b l=1n
.param q=10 f0=1.9e9
L1 a mid {l}
* series loss w0 L / Q, held at its 1.9 GHz value at every frequency
R1 mid b {2*3.14159265*f0*l/q}
.ends naikor_inductor

* naikor_wire: an undrawn top-level wire as a pi of the kit's parasitic R and C
.subckt naikor_wire a b vss r=0.1 c=1f
xr a b rparasitic r={r}
xca a vss cparasitic c={c/2}
xcb b vss cparasitic c={c/2}
.ends naikor_wire
