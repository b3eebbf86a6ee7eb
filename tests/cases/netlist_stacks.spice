* Devices of a small core, written for the device reader's and stack finder's tests
.subckt clavarn IN OUT VREF INN VSS
X1 vs IN n1 vd sky130_fd_pr__pfet_01v8_lvt ad=0.875 pd=6.53 as=0.875 ps=6.53 w=6.25 l=4
X2 IN setb VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.35
X3 ia ia IN ia sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1176 ps=1.4 w=0.42 l=20
X4 ib ia ia ia sky130_fd_pr__pfet_01v8_lvt ad=0.1176 pd=1.4 as=0.0588 ps=0.7 w=0.42 l=20
X5 ib ic ic ic sky130_fd_pr__pfet_01v8_lvt ad=0.1176 pd=1.4 as=0.0588 ps=0.7 w=0.42 l=20
X6 ic ic VREF ic
+ sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1176 ps=1.4 w=0.42 l=20
X7 fa fa inn fa sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1176 ps=1.4 w=0.42 l=2
X8 OUT fa fa fa sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.0588 ps=0.7 w=0.42 l=2
X9 inn VSS sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
C1 ia VSS 0.3f
.ends clavarn
