Gate bar of a 0.5 um finger too close to its strips
====================================================

On an nf=1 device 0.5 um wide at L = 0.13 um the kit's Magic generator puts the Metal2 gate bar
0.105 um beyond the end of the Metal2 source and drain strips and only 0.055 um to one side, a
0.12 um corner gap against the 0.21 um of M2.b. KLayout flagged MDETCLAMP and the four inverter
NMOS. These devices are now drawn with ``viagate 0``, so the generator stops at the Metal1 gate
bar, and the layout script carries the gate up on Metal1 to its own Via1 0.8 um from the centre.
The strips and the unused Metal1 bar are enlarged to the minimum areas (M2.d, M1.d). On the
wider devices the gate leaves from one bar, and the unused Metal2 bar at the other end was under
M2.d as well, so it is lengthened by 0.5 um.
