* Mirror devices of a small extracted core, written for the mirror-current reader's tests.
* Source and drain come in either order, as Magic writes them.
.subckt clavarn IN OUT VREF IBIAS EN TEST VDD VSS
X1 vs pbias VDD VDD sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=4
X2 VDD pbias vs VDD sky130_fd_pr__pfet_01v8 ad=2.24 pd=16.56 as=1.12 ps=8.28 w=8 l=4
X3 VDD pbias OUT VDD sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=4
X4 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.28 as=2.24 ps=16.56 w=8 l=4
X5 OUT
+ pbias VDD VDD sky130_fd_pr__pfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=4
X6 xa2_tl nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=20
X7 VSS nbias xa2_tl VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=20
X8 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=20
X9 pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.56 as=1.12 ps=8.56 w=4 l=20
X10 VDD pbias pbias VDD sky130_fd_pr__pfet_01v8 ad=2.24 pd=16.56 as=2.24 ps=16.56 w=8 l=4
X11 VDD xbias_eni pbias VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.5
X12 xbias_timer VSS sky130_fd_pr__cap_mim_m3_1 l=70 w=70
X13 OUT pbias OUT VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.5
Cw0 pbias VSS 1.5e-15
.ends clavarn
