rppd resistors lost from the drawn core's GDS
=============================================

Magic writes the rppd body without the EXTBlock layer (111/0). Without it the kit's DRC deck
and a GDS read back into Magic no longer see a resistor, so RB1 and RB2 vanished from LVS and
the poly failed the resistor rules. The layout script now adds EXTBlock after writing the GDS,
over each resistor's poly grown by 0.2 um (Rppd.d asks for 0.18 um), and stops with an error
if that step fails.
