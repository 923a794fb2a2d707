* naikor_inductor: lumped spiral, Q = 10 at 1.9 GHz

.subckt naikor_inductor a b l=1n
.param q=10 f0=1.9e9
L1 a mid {l}
* series loss w0 L / Q, held at its 1.9 GHz value at every frequency
R1 mid b {2*3.14159265*f0*l/q}
.ends naikor_inductor
