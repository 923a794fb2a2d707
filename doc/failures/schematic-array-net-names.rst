Bus labels that put brackets in net names
=========================================

The hand-drawn core draws M1 and M2 as instance arrays, M1[1:10] and M2[1:10], joined pair by
pair over a bus label. On a trial netlist the label ``d1_[1:10]`` gave nets named d1_[1] to
d1_[10], which neither the bias bench's probe of xdut.xcore.d1_5 nor the layout's d1 labels
would have found. The label is now ``d1_[1..10]``, which xschem expands to d1_1 to d1_10. The
instances keep the bracketed names (XM1[1] and so on). ngspice and netgen accept them, and the
cell sweep's pattern now reads both forms. scripts/noise_parts.py reads any instance name up
to its first dot, but ``make noise-parts`` was not run on the new names.
