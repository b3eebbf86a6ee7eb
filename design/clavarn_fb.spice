* Clavarn gain network, 9:1 MIM feedback with pseudo-resistors for DC

.subckt clavarn_fb IN INN OUT VREF SETB_IN VSS

* C1
* A MIM's top plate comes first. Its met3 bottom plate carries the substrate and wiring
* parasitic, so every bottom plate here sits on OUT or VSS and none on INN.
XC1 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF unit, top on INN, bottom on the driven OUT

* C2
XC2A INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; nine units, gain 1 + C2/C1 = 10, top on INN, bottom on VSS
XC2B INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2C INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2D INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2E INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2F INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2G INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2H INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS
XC2I INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; top on INN, bottom on VSS

* PR_FB
* One back-to-back pfet pair with gate, source and well at its midpoint, so no junction
* on INN has DC bias. A stack of two left INN unresolved at 0 C, where the pair conducts
* 0.26 fS, and the operating point failed there at a gmin of 1e-15 S.
* The midpoint well leaks about 45 fA to the substrate at 70 C, and INN has no other DC
* path, so the OUT side is lvt and carries that current at a few mV. It is 5 um long
* because it passes its off current from FA to OUT while a negative input holds OUT at
* the rail: 2 um lost 9.7 mV on C1 in a 10 ms step at tt, and 10 um left INN 7.3 mV below
* OUT at ss, 1.98 V, 70 C. The INN side stays regular, since lvt there passes the same
* current in a positive overload.
XMF1 INN FA FA FA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02 ; regular Vt, sets the corner on C1
XMF2 OUT FA FA FA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1176 as=0.126 pd=1.4 ps=1.02 ; lvt, feeds FA's well from OUT, 5 um long against its off current in an overload

* PR_IN
* Smallest junctions on IN, because they are the one input capacitance not bootstrapped.
* lvt elements return the 70 C leakage of IN's junctions at tt, where regular ones let IN
* run away. At L = 20 um the 1 nF electrode puts the stack's corner far below 1 Hz. With
* the bodies on VREF the channels load IN at ff_hot, where the net input conductance is
* +0.11 nS and |Zin| 3.26 GOhm on the extracted core (run of .ci/run at 4673584).
* Both wells sit on VREF, as S_in's does. A midpoint well leaks about 200 fA at 70 C,
* which only the current-limited direction of an element could feed, and IN ran away.
XMI1 IN IA IA VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; lvt, 6 fS to 260 pS an element over the corners
XMI2 IB IA IA VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; well on VREF
XMI3 IB IC IC VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; well on VREF
XMI4 VREF IC IC VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7 ; well on VREF

* S_IN
* Closes in the settle window, so IN is released at VREF behind a source with no DC
* path. It opens on SETB_IN, before S_set and S_a2, so that C1 is reset with IN at its
* released level behind an electrode that holds an offset. Its well is at VREF, so its
* junction on IN has no DC bias.
XMSIN IN SETB_IN VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1176 as=0.1176 pd=1.4 ps=1.4 ; smallest lvt, under 1 fF on IN

.ends clavarn_fb
