* Clavarn floating n-wells to the substrate
* Written by python3 layout/clavarn.py (make layout) from the drawn wells. Regenerate it, never edit it.

* Magic's extraction gives each well its capacitance to VSS but no diode, so the junctions
* are a cell of their own that every bench places beside the block by node name, in the
* schematic runs and the extracted ones alike. They carry no capacitance for that reason.
.subckt clavarn_wells XA2_RA XFB_FA VSS
XXA2_RA XA2_RA VSS nwell_junction area=7.3968 perimeter=13.72 ; drawn in clavarn_a2
XXFB_FA XFB_FA VSS nwell_junction area=11.4168 perimeter=19.72 ; drawn in clavarn_fb_array
.ends clavarn_wells

* N-WELL JUNCTION
* The kit's n-well diode in DC, written as a current source, because ngspice puts gmin across
* every diode, and at 0.6 V of reverse bias that draws ten times the junction's own current at 27 C.
.subckt nwell_junction WELL VSS area=0 perimeter=0
B1 WELL VSS I = ({area})*4.21e-18*exp(12582.051/303.15 - 12582.051/(temper + 273.15) + 4.8188305*ln((temper + 273.15)/303.15))*(1 - ((-v(WELL, VSS)*10753.889/(temper + 273.15)) < 10 ? exp((-v(WELL, VSS)*10753.889/(temper + 273.15))) : 22026.466*((-v(WELL, VSS)*10753.889/(temper + 273.15)) - 9))) + ({perimeter})*4.94e-18*exp(13577.291/303.15 - 13577.291/(temper + 273.15) + 5.2*ln((temper + 273.15)/303.15))*(1 - ((-v(WELL, VSS)*10753.889/(temper + 273.15)) < 10 ? exp((-v(WELL, VSS)*10753.889/(temper + 273.15))) : 22026.466*((-v(WELL, VSS)*10753.889/(temper + 273.15)) - 9)))
.ends nwell_junction
