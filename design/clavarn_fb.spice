* Clavarn gain network, 9:1 MIM feedback with pseudo-resistors for DC

.subckt clavarn_fb IN INN OUT VREF SETB VSS

* C1
* Top plates face INN, so bottom-plate parasitics land on low-impedance nodes.
XC1 INN OUT sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1 pF unit

* C2
XC2A INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; nine units, gain 1 + C2/C1 = 10
XC2B INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2C INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2D INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2E INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2F INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2G INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2H INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2I INN VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* PR_FB
* Two stacked elements, each a back-to-back pfet pair with gate, source and
* well at its own midpoint, so no junction on INN has DC bias.
XMF1 INN FA FA FA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF2 FB FA FA FA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF3 FB FC FC FC sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF4 OUT FC FC FC sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PR_IN
* Smallest junction on IN, because it is the one input capacitance not bootstrapped.
XMI1 IN IA IA IA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 IB IA IA IA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3 IB IC IC IC sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4 VREF IC IC IC sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S_IN
* Closes in the settle window, so IN starts each window end at VREF behind a
* source with no DC path. Its well is at VREF, so its junction on IN has no DC bias.
XMSIN IN SETB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; smallest lvt, under 1 fF on IN

.ends clavarn_fb
