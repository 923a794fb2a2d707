MIM capacitors cut to 30 um
===========================

The kit's Magic generator for cap_cmim limits width and length to 30 um by default and cuts
larger requests to that size, so CB2 (52 um) and CDD (58 um) came out at less than a third of
their capacitance. The kit allows up to 5625 um2 for one MIM (MIM.g), so the layout script
passes ``wmax 75 lmax 75`` to the generator.
