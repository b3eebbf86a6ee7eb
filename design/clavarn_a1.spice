* Clavarn A1, two-stage Miller OTA with the input pair in the V_D well

.subckt clavarn_a1 INP INM OUT VD VS PBIAS VDD VSS

* TAIL
XMT1 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.68 pd=8.28 ps=12.42 ; 4 PMOS units, 4 uA
XMT2 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.68 pd=8.28 ps=12.42
XMT3 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.68 pd=8.28 ps=12.42
XMT4 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.68 pd=8.28 ps=12.42

* INPUT PAIR
* Both devices sit in the dedicated V_D well, so their body is the VD port.
XMP1 N1 INP VS VD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=14 as=21 pd=104.48 ps=156.72 ; 400 um2 for flicker, gm/ID 16 at 2 uA
XMP2 N2 INM VS VD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=14 as=21 pd=104.48 ps=156.72 ; matched to MP1

* MIRROR
* Each mirror device is two L = 20 um devices in series, since the kit bins end
* at L = 20 um and the mirror's flicker share falls as 1/L^2. The lvt devices
* and W = 40 um hold the mirror near 0.54 V, so the pair keeps 0.3 V of drain
* headroom at fs, 1.98 V, 70 C, where VS falls to 0.85 V.
XMN3A N2 N2 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=5.6 as=11.2 pd=40.56 ps=81.12 ; composite L = 40
XMN3B N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=5.6 as=11.2 pd=40.56 ps=81.12
XMN4A N1 N2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=5.6 as=11.2 pd=40.56 ps=81.12
XMN4B N4 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=5.6 as=11.2 pd=40.56 ps=81.12

* SECOND STAGE
* 8 uA puts the second pole near 3 MHz, so that A1 is also stable as a follower
* while the settle window shorts INN to OUT.
XMN5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=2.24 as=3.36 pd=16.56 ps=24.84 ; 4 uA each at the mirror's VGS, 1/gm5 of the pair about 9 kOhm
XMN6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=2.24 as=3.36 pd=16.56 ps=24.84
XML1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35 ; 8 PMOS units, 8 uA
XML2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML4 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML5 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML6 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML7 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35
XML8 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=1.12 as=1.4 pd=8.28 ps=10.35

* COMPENSATION
XCC N1 NZ sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, crossover near 100 kHz at beta 0.1, top on N1, bottom on NZ behind RZ
XRZ NZ OUT VSS sky130_fd_pr__res_high_po w=0.35 l=107 ; about 100 kOhm, zero near 0.45 MHz

.ends clavarn_a1
