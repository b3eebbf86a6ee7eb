* Clavarn neural recording front end

.subckt clavarn IN OUT VREF IBIAS EN TEST VDD VSS

* BLOCKS
XA1 IN INN OUT VD VS PBIAS VDD VSS clavarn_a1
XA2 VS X AOUT X VDR NBIAS VDD VSS clavarn_a2
XFB IN INN OUT VREF SETB VSS clavarn_fb
XBIAS IBIAS EN TEST VREF INN OUT X AOUT VDR VD PBIAS NBIAS SETB VDD VSS clavarn_bias

.ends clavarn

* ESTIMATED WIRE LOADS
* Estimates for the loop testbenches, which place the blocks one by one. The core
* itself is simulated from its extracted layout.
.subckt clavarn_wires IN INN VS OUT X VD VDR VSS
CWIN IN VD 30f ; input route under its V_D guard
CWINF IN VSS 10f ; input route fringe to other nets
CWINN INN VSS 20f ; INN route to C1 and C2
CWVS VS VSS 50f ; pair source route
CWOUT OUT VSS 50f ; output route to the pin
CWX X VSS 5f ; A2 feedback node
CWELL VD VSS 300f ; V_D well to substrate, pair and guard
CWVDR VDR VSS 20f ; R_bw to S_vd
.ends clavarn_wires
