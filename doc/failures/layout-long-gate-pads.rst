Gate bars too close to the strips of a long device
==================================================

The gate bars of the detector run from each device's gate pads out to its gate column. For
devices at L = 0.13 um the generator leaves 0.21 um of Metal2 between the pads and the
source and drain strips, so a bar at the pads' height passed M2.b. For MS (L = 0.5 um) the
generator leaves only about 0.1 um there, and the bar failed M2.b where it crossed the strips.

Fix: every bar now runs 0.15 um outside its pads and overlaps them, so it clears the strips of
either length.
