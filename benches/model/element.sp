PR_fb and PR_in from the extracted core, each alone
.include @header@

* ELEMENTS
* PR_fb runs from fb to VREF with 1 pF, which is C1, and PR_in from pin to VREF. Each is
* copied from the core with its inner nets renamed, their wiring kept and the junction
* of any floating well placed.
Vref vref 0 {vref}
Vfb fb 0 dc {vref} ac 1
Cfb fb 0 1p
Vpin pin 0 dc {vref} ac 1
@elements@

* gmin is lowered for this deck alone, as in the PR bench, since the elements converge
* at any gmin and 1e-15 S across each junction would double their conductance at 0 C.
.options gmin=1e-19

.control
set num_threads=1
op
ac lin 1 1m 1m
let corner = -real(i(vfb))/(2*pi*1e-12)
let g_in = -real(i(vpin))
echo "f_low_hz = $&corner"
echo "g_in_s = $&g_in"

* PR_IN AT 1 KHZ
ac lin 1 1k 1k
let g_in_1k = -real(i(vpin))
let c_in = -imag(i(vpin))/(2*pi*1e3)
echo "g_in_1k_s = $&g_in_1k"
echo "c_in_f = $&c_in"
.endc
.end
