* Written by python3 layout/clavarn.py (make layout). Regenerate it, never edit it.
.include ../design/clavarn_wells.spice
XWELLS xdut.xa2.ra xdut.xfb.fa 0 clavarn_wells
