* Clavarn neural recording front end

.subckt clavarn IN OUT VREF IBIAS EN TEST VDD VSS

* BLOCKS
XA1 IN INN OUT VD VS PBIAS VDD VSS clavarn_a1
XA2 VS X AOUT X VDR NBIAS VDD VSS clavarn_a2
XFB IN INN OUT VREF SETB_IN VSS clavarn_fb
XBIAS IBIAS EN TEST VREF INN OUT X AOUT VDR VD VS PBIAS NBIAS SETB SETB_IN VDD VSS clavarn_bias

.ends clavarn

* WIRE LOADS FROM THE EXTRACTED CORE
* For the loop testbenches, which place the blocks one by one. The values are the
* extracted core's (make layout, signoff sim signoff/clavarn.toml wiring), rounded,
* with the wiring that Magic puts beside each MIM included, since it changes k and
* the feedback ratio. The core itself is simulated from its extracted layout.
.subckt clavarn_wires IN INN VS OUT X AOUT VD VDR VSS
CWIN IN VD 29f ; input route under its V_D guard
CWINVS IN VS 21f ; MP1 gate to source fringe
CWININN IN INN 10f ; input route beside INN
CWINF IN VSS 21f ; unbootstrapped rest, MP1 gate to drain fringe included
CWINN INN VSS 431f ; C2 units, wiring beside each MIM
CWINNOUT INN OUT 54f ; C1 unit and its route
CWVS VS VSS 17f ; pair source route
CWVSVD VS VD 22f ; pair source route over the V_D well
CWOUT OUT VSS 65f ; output route to the pin
CWX X VSS 14f ; A2 feedback node
CWXA X AOUT 90f ; wiring beside Ca
CWELL VD VSS 281f ; V_D well to substrate, pair and guard
CWVDR VDR VSS 92f ; C_BW wiring and the route to S_vd
.ends clavarn_wires
