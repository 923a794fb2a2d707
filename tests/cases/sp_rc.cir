* Naikor S-parameter test: asymmetric, non-reciprocal RC two-port
* r1 in-mid 30, c1 mid-0 2p, r2 mid-out 60, r3 out-0 200,
* g1 drives 0.02*v(mid) into node out (so S21 differs from S12)
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 30
c1 mid 0 2p
r2 mid out 60
r3 out 0 200
g1 0 out mid 0 0.02
.control
sp lin 11 1e9 2e9
let Rbase = 50
wrs2p sp.s2p
.endc
.end
