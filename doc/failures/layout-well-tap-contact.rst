PMOS wells left floating by their tap's via stack
=================================================

The first detector layout gave each PMOS a well tap of nsubdiff under an nsc contact, with the
via stack to its Metal3 column painted over the contact's middle. Magic keeps one contact type
for each tile, so the via1 of the stack replaced the nsc there and the tap lost its contact.
LVS found the four wells (MPE, MPS, MTP, MPI) on nets of their own, off vdd.

Fix: Metal1 now reaches 0.9 um past the tap and the stack sits there, clear of the nsc.
