Guard ring links broke the wide Metal1 spacing
==============================================

The RF MOS generator draws a guard ring 0.185 to 0.2 um from the gate ring. Joining
neighbouring guard rings with wide Metal1 made the ring locally wider than 0.3 um, so the
wide-metal space of 0.22 um (M1.e) applied to that gap and failed. The links are now narrower
than 0.3 um and several of them join each pair of cells.
