* Capacitors around two nodes, written for the netlist reader's tests
.subckt other IN VSS
C9 IN VSS 100f
.ends other
.subckt clavarn IN OUT X VD VSS
C1 IN VD 12.5f
C2 VSS IN 3e-15
C3 IN VD
+ 0.5fF
C4 X VSS 2.2f
XCA X OUT sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
C5 X X 9f
.ends clavarn
