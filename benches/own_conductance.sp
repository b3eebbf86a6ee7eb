Own DC conductance of IN, INN and X

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* NODE COPIES
* Every device with a terminal on the node in normal operation, with the settle switch off
* and its other end and well at the node's level, so the operating-point DC rows can be
* held only where this is ten times gmin or more.
Vnin nin 0 dc {vref} ac 1
XNI1 nin nia nia vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XNI2 nib nia nia vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XNI3 nib nic nic vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XNI4 vref nic nic vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XNSIN nin vdd vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
Vninn ninn 0 dc {vref} ac 1
XNF1 ninn nfa nfa nfa sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02
XNF2 vref nfa nfa nfa sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02
XNSET ninn vdd vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
Vnx nx 0 dc {vref} ac 1
XNR1 nx nra nra nra sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02
XNR2 vref nra nra nra sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02
XNSA2 nx vdd vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.56 as=0.56 pd=4.56 ps=4.56

* WELLS
* The copies' midpoint wells to the substrate, in the order of the cell's ports
.include ../design/clavarn_wells.spice
XWELLS nra nfa 0 clavarn_wells

* gmin is lowered for this deck alone, as in the pr bench. These copies shared a deck
* with the pr bench's elements at first, and the operating point failed at sf, 1.62 V,
* 0 C with low passives, while each part converged alone.
.options gmin=1e-19

.control
op
ac lin 1 1m 1m
let g_in_own_fs = -real(i(vnin))*1e15
let g_inn_own_fs = -real(i(vninn))*1e15
let g_x_own_fs = -real(i(vnx))*1e15
echo "g_in_own_fs = $&g_in_own_fs"
echo "g_inn_own_fs = $&g_inn_own_fs"
echo "g_x_own_fs = $&g_x_own_fs"
.endc
.end
