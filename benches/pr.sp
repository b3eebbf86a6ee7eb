Pseudo-resistor elements alone with 1 pF

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}

* PR_FB AND PR_A2 ELEMENT
Vfb fb 0 dc {vref} ac 1
Cfb fb 0 1p
XF1 fb fm fm fm sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02
XF2 vref fm fm fm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1176 as=0.126 pd=1.4 ps=1.02

* PR_IN ELEMENT
Vin in 0 dc {vref} ac 1
Cin in 0 1p
XI1 in im im vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
XI2 vref im im vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7

* WELLS
* The element's midpoint well to the substrate. One element stands for PR_fb and PR_a2,
* so PR_a2's port sits on VREF.
.include ../design/clavarn_wells.spice
XWELLS vref fm 0 clavarn_wells

* gmin is lowered for this deck alone. The element converges at any gmin, and the
* configuration's 1e-15 S across each junction would double its conductance at 0 C.
.options gmin=1e-19

.control
op
let high = v(vref) + 0.3
set high_volts = $&high

* SMALL-SIGNAL CONDUCTANCE
* The 1 pF only adds susceptance, so the real part of the source current is G.
ac lin 1 1m 1m
let g_fb = -real(i(vfb))
let g_in = -real(i(vin))
let g_fb_ps = g_fb*1e12
let g_in_ps = g_in*1e12
let corner_fb = g_fb/(2*pi*1e-12)
let corner_in = g_in/(2*pi*1e-12)
echo "g_fb_ps = $&g_fb_ps"
echo "corner_fb_hz = $&corner_fb"
echo "g_in_ps = $&g_in_ps"
echo "corner_in_hz = $&corner_in"

* LARGE-SIGNAL CURRENT
* 0.3 V across the element, well beyond its exponential knee.
alter vfb dc = $high_volts
alter vin dc = $high_volts
op
let i_fb_fa = -i(vfb)*1e15
let i_in_fa = -i(vin)*1e15
echo "i_fb_300mv_fa = $&i_fb_fa"
echo "i_in_300mv_fa = $&i_in_fa"
.endc
.end
