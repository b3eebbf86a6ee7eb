* clavarn bias and switches
.subckt clavarn_bias IBIAS EN TEST VREF INN OUT X AOUT VDR VD VS PBIAS NBIAS SETB SETB_IN VDD VSS

* INPUT BUFFERS
* Logic devices are 0.5 um long because minimum-length ones leak about 0.3 uA in total at ff_hot.
XMENBN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMENBP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit, twice the nfet for a centred trip
XMENIN eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMENIP eni enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit, also feeds the timing resistor
XMTSBN testb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMTSBP testb TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMTSIN testi testb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMTSIP testi testb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit

* BIAS REFERENCE
XMPASS IBIAS eni NBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; enable switch, triode at 1 uA at tt and ff_hot but near saturation at ss_cold, where the IBIAS pin follows VDD
XMNDIO NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; NMOS 1 uA unit, long for low flicker
XMNOFF NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; only holds a gate line
XMIOFF IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; sinks the bench current in a few mV

* PMOS BIAS BRANCH
XMNMIR PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; NMOS 1 uA unit
XMPDIO PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.24 as=2.24 pd=16.56 ps=16.56 ; PMOS 1 uA unit, one finger of 8 um as in A1's tail and load
XMPOFF PBIAS eni VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; only holds a gate line
XMVSOFF VS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; holds VS, which the off pair and tail leave at a few fS

* TEST EDGE DETECTOR
XRDLY1 testi delay1 VSS sky130_fd_pr__res_high_po w=0.35 l=360 ; three segments of 335 kOhm
XRDLY2 delay1 delay2 VSS sky130_fd_pr__res_high_po w=0.35 l=360
XRDLY3 delay2 delayrc VSS sky130_fd_pr__res_high_po w=0.35 l=360
XCDLY delayrc VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, with 1 MOhm about 0.5 us, top on delayrc, bottom on VSS
XMDLBN delayb delayrc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMDLBP delayb delayrc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMDLIN delayed delayb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMDLIP delayed delayb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit

* Pulse of one delay after each TEST edge
XMXN1 pulse testi xn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMXN2 xn1 delayed VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMXN3 pulse testb xn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMXN4 xn2 delayb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMXP1 xp1 testi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMXP2 xp1 delayed VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMXP3 pulse testb xp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMXP4 pulse delayb xp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit

* SETTLE TIMER
* The resistor is fed from the buffered EN, so it draws no current while EN is low and the reset
* holds the capacitor empty. It is tapped after 98 of its 124 drawn segments for the release of S_in.
XRTIM1 eni timer1 VSS sky130_fd_pr__res_high_po w=0.35 l=490 ; 12 segments of 456 kOhm to the tap, drawn as 98 of 60 um
XRTIM2 timer1 timer2 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM3 timer2 timer3 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM4 timer3 timer4 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM5 timer4 timer5 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM6 timer5 timer6 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM7 timer6 timer7 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM8 timer7 timer8 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM9 timer8 timer9 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM10 timer9 timer10 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM11 timer10 timer11 VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM12 timer11 tap VSS sky130_fd_pr__res_high_po w=0.35 l=490
XRTIM13 tap timer13 VSS sky130_fd_pr__res_high_po w=0.35 l=390 ; 4 segments of 363 kOhm to the capacitor, drawn as 26 of 60 um
XRTIM14 timer13 timer14 VSS sky130_fd_pr__res_high_po w=0.35 l=390
XRTIM15 timer14 timer15 VSS sky130_fd_pr__res_high_po w=0.35 l=390
XRTIM16 timer15 timer VSS sky130_fd_pr__res_high_po w=0.35 l=390
XCTIM timer VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 9.8 pF, top on timer, bottom on VSS
XMRSTE timer enb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; 1 kOhm empties 10 pF within a 50 ns EN glitch, long against leakage
XMRSTT timer pulse VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; 1 kOhm, 25 time constants inside the shortest pulse

* WINDOW DETECTOR
* Schmitt inverter, so window is high until the timer crosses the upper threshold. Every device
* is 1 um long because the threshold then moves least with supply, temperature and N/P skew.
XMSN1 window timer sn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; long for a steady threshold
XMSN2 sn timer VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; long for a steady threshold
XMSN3 VDD window sn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; equal to XMSN2, upper threshold near 0.6 VDD
XMSP1 window timer sp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; long for a steady threshold
XMSP2 sp timer VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; long for a steady threshold
XMSP3 VSS window sp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; sets the lower threshold
XMWBN setb window VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMWBP setb window VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit

* RELEASE DETECTOR
* A copy of the window detector on the tap, so hold falls where the tap crosses the same
* threshold. The tap lies between EN and the timer and crosses first, by tau ln(124/98),
* about 0.24 of the timer's time constant. No threshold enters the gap, only the RC, and
* S_in opens 12 to 25 us before S_set and S_a2 over the corners and crossings.
XMHN1 hold tap hn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; equal to XMSN1
XMHN2 hn tap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; equal to XMSN2
XMHN3 VDD hold hn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; equal to XMSN3
XMHP1 hold tap hp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; equal to XMSP1
XMHP2 hp tap VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; equal to XMSP2
XMHP3 VSS hold hp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; equal to XMSP3
XMHBN SETB_IN hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMHBP SETB_IN hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit

* SETTLE SWITCHES
* S_set is a T-switch, because a single pfet with its well on OUT forward-biased its drain
* on INN once a negative input took OUT - INN past 0.3 V, and leaked OUT into INN with
* 0.1 V of reverse gate drive once a positive input took OUT near VDD. While it is open,
* XMSETC holds the midpoint sm at VREF, so INN's drain sees only INN - VREF and the gate
* is about 1 V beyond it. sm's well is never left floating, since the clamp or the closed
* switch always drives it, so it has no junction in clavarn_wells. S_a2's well sits at AOUT,
* the DC level of X.
XMSET INN setb sm sm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1176 as=0.1176 pd=1.4 ps=1.4 ; smallest lvt, since overload biases its drain on INN by the input
XMSETO sm window OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; nfet, since a pfet's well on sm or OUT forward-biases at OUT's swing
XMSETC sm setb VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; holds sm only
XMSA2 X setb AOUT AOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; lvt, 6 kOhm at AOUT of 1 V
XMSOUT OUT enb VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; holds 5 pF only, little injection

* WELL SWITCHES
XMVGN vdgate eni vgn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMVGN2 vgn testb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.28 as=0.28 pd=2.56 ps=2.56 ; logic unit
XMVGP vdgate eni VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMVGP2 vdgate testb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; logic unit
XMSVD VD vdgate VDR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; lvt, 14 kOhm at VD of 1 V, l=1 against off leakage
XMTIEE VD eni VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; full drive, only leakage to carry
XMTIET VD testb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.56 as=0.56 pd=4.56 ps=4.56 ; full drive, only leakage to carry

.ends clavarn_bias
