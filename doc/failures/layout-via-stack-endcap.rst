Via stacks failed their endcap rules
====================================

The first via stacks to CB2's top plate and to the tie ring painted each metal exactly over
the via box. Boxes of about 1.4 um and more switch Magic to the wider spacing of large via
arrays, and the border left round the cuts fell under 0.05 um, so M3.c1, V2.c1 and their
neighbours failed. Each metal now reaches 0.1 um past the via box.
