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
* headroom at fs, 1.98 V, 70 C, where VS falls to 0.85 V. Each device is drawn as
* two fingers of W = 20 um and is written here finger by finger, so that the
* schematic takes the model of the drawn finger.
XMN3A1 N2 N2 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56 ; MN3A, composite L = 40
XMN3A2 N2 N2 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56
XMN3B1 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56 ; MN3B
XMN3B2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56
XMN4A1 N1 N2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56 ; MN4A
XMN4A2 N1 N2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56
XMN4B1 N4 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56 ; MN4B
XMN4B2 N4 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=2.8 as=5.6 pd=20.28 ps=40.56

* SECOND STAGE
* 8 uA puts the second pole near 3 MHz, so that A1 is also stable as a follower
* while the settle window shorts INN to OUT.
* MN5 and MN6 are drawn as one device of four fingers of W = 8 um, written here finger by finger.
XMN5A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=1.12 as=1.68 pd=8.28 ps=12.42 ; 2 uA a finger at the mirror's VGS, 1/gm5 of the pair about 9 kOhm
XMN5B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=1.12 as=1.68 pd=8.28 ps=12.42
XMN6A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=1.12 as=1.68 pd=8.28 ps=12.42
XMN6B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=1.12 as=1.68 pd=8.28 ps=12.42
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
