* Clavarn A2, well driver following VS with a gain just above one

.subckt clavarn_a2 INP INM AOUT X VDR NBIAS VDD VSS

* TAIL
XMT1 TL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.12 as=1.12 pd=8.56 ps=8.56 ; 2 NMOS units, 2 uA
XMT2 TL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.12 as=1.12 pd=8.56 ps=8.56

* INPUT PAIR
* The non-inverting input is on the diode side of the mirror. INM is tied to X
* in the top and kept apart here so that the loop can be broken in a testbench.
* The pair sits in an isolated p-well with its body on the tail, so its Cgb is
* bootstrapped and does not load X.
XMN1 DA INP TL TL sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.6 as=5.6 pd=41.12 ps=41.12 ; 200 um2, nfet flicker is high
XMN2 AOUT INM TL TL sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.6 as=5.6 pd=41.12 ps=41.12 ; matched to MN1

* MIRROR
* lvt and a wide device keep the diode high enough that the pair holds 0.2 V of
* drain headroom at sf, 1.62 V, 0 C. L = 8 um keeps A2's gain, which sets k.
* Each device is drawn as two units of W = 16 um in the order 3 4 4 3, written here unit by unit.
XMP3A DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.48 as=4.48 pd=32.56 ps=32.56 ; MP3, 1 uA, VSG about 0.55 V
XMP3B DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.48 as=4.48 pd=32.56 ps=32.56
XMP4A AOUT DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.48 as=4.48 pd=32.56 ps=32.56 ; MP4
XMP4B AOUT DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.48 as=4.48 pd=32.56 ps=32.56

* GAIN DIVIDER
* k = 1 + Cb/Ca, with MN2's gate and the pseudo-resistor adding to Cb. Cb sets
* the net input capacitance near 24 fF at tt on the extracted core. A MIM's top plate comes first, and its
* met3 bottom plate carries the substrate and wiring parasitic. Every fF of it on X
* would move the net input capacitance by about -0.5 fF, so both top plates face X.
XCA X AOUT sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 ; 2 pF, top on X, bottom on the driven AOUT
XCB X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; trims k, top on X, bottom on VSS

* COMPENSATION
XCAO AOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF, holds the A2 crossover near 2 MHz, top on AOUT, bottom on VSS

* PR_A2
* One element with its well at its midpoint, so no junction on X has DC bias. As in
* PR_fb, a stack of two left X unresolved at 0 C, and the AOUT side is lvt so that
* AOUT feeds the midpoint well's leakage, which X alone could not.
XMR1 X RA RA RA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02 ; regular Vt, sets the corner on Ca
XMR2 AOUT RA RA RA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02 ; lvt, feeds RA's well from AOUT

* WELL DRIVE BANDWIDTH
* R_bw with the well, guard and CBW sets a pole near 100 kHz from passives alone.
XRBW AOUT VDR VSS sky130_fd_pr__res_high_po w=0.35 l=690 ; about 0.7 MOhm as drawn in 24 segments
XCBW VDR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, with about 0.5 pF of well and guard, top on VDR, bottom on VSS

.ends clavarn_a2
