Magic batch runs that failed silently
=====================================

Three habits of Magic in batch mode cost runs of the layout script. ``magic::gencell`` stops
with "Box tool must be present" unless a box is set, so the script sets one before each
device. Generated cells are placed by their fixed bounding box and not their origin, so the
script centres each one by its box. A Tcl error in a ``-noconsole`` script still exits with 0,
so ``make layout`` deletes the GDS first and fails unless a new one was written.
