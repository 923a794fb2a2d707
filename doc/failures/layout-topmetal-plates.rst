TopMetal1 plates of CB2 and CDD too close
=========================================

With the two MIM capacitors' Metal5 bottom plates abutted, their TopMetal1 top plates stood
1.6 um apart, under the 1.64 um of TM1.b. CDD was moved up by 0.3 um and a Metal5 bridge
joins the two bottom plates.
