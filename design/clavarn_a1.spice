* Clavarn A1, two-stage Miller OTA with the input pair in the V_D well

.subckt clavarn_a1 INP INM OUT VD VS PBIAS VDD VSS

* TAIL
XMT1 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 PMOS units, 4 uA
XMT2 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* Both devices sit in the dedicated V_D well, so their body is the VD port.
XMP1 N1 INP VS VD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 ; 400 um2 for flicker, gm/ID 16 at 2 uA
XMP2 N2 INM VS VD sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 ; matched to MP1

* MIRROR
* Each mirror device is two L = 20 um devices in series, since the kit bins end
* at L = 20 um and the mirror's flicker share falls as 1/L^2. The lvt devices
* and W = 40 um hold the mirror near 0.54 V, so the pair keeps 0.3 V of drain
* headroom at fs, 1.98 V, 70 C, where VS falls to 0.85 V.
XMN3A N2 N2 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; composite L = 40
XMN3B N3 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN4A N1 N2 N4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN4B N4 N2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SECOND STAGE
* 8 uA puts the second pole near 3 MHz, so that A1 is also stable as a follower
* while the settle window shorts INN to OUT.
XMN5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 4 uA each at the mirror's VGS, 1/gm5 of the pair about 9 kOhm
XMN6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 PMOS units, 8 uA
XML2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML4 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML5 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML6 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML8 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
XCC N1 NZ sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, crossover near 100 kHz at beta 0.1, top on N1, bottom on NZ behind RZ
XRZ NZ OUT VSS sky130_fd_pr__res_high_po w=0.35 l=107 ; about 100 kOhm, zero near 0.45 MHz

.ends clavarn_a1
