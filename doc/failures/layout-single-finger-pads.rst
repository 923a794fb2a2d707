Single-finger switches broke Metal2 rules
=========================================

The first follower layout drew MGATEFEED and MGATEOFF with the generator's defaults. On a
single finger the generator puts small Metal2 pads on the gate and on both diffusions, and
they failed M2.d (area under 0.144 um2) wherever no wire landed on them, while wires brought to
them came 0.055 um from the neighbouring pad (M2.b). Dropping one gate contact with the
``topc`` or ``botc`` switch moves the whole device off centre, so the computed pad positions
no longer held and LVS lost the connections.

Fix: the small switches are drawn with ``viagate 0 viasrc 0 viadrn 0`` and wired on Metal1,
with our own 0.2 um vias away from the device. The MT rows keep their diffusion vias and lose
only the gate vias, and their gate contacts are joined by a Metal1 bar. Note that ``gtc`` and
``gbc`` set the guard ring's contacts, not the gate's. A via drawn at the 0.19 um cut size did
not connect in Magic's extraction, and one of 0.2 um did.
