Clavarn extracted core, node transfers and operating point for the model
.include @header@
.include @netlist@

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} ac 1
Rel src el {rel}
Cel el pad {cel}
Vsense pad in 0

XDUT in out vref ibias en test vdd 0 clavarn
@wells@
Cload out 0 {cload}

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
let idd = -i(vdd)
echo "idd_a = $&idd"
@probes@

* TRANSFERS AT 1 KHZ
ac lin 1 1k 1k
let tracking = v(xdut.vs)/v(in)
let k = v(xdut.aout)/v(xdut.vs)
let zin = abs(v(in)/i(vsense))
let cin = imag(i(vsense)/v(in))/(2*pi*1e3)
let gin = real(i(vsense)/v(in))
let tracking_re = real(tracking)
let tracking_im = imag(tracking)
let k_re = real(k)
let k_im = imag(k)
echo "tracking_re = $&tracking_re"
echo "tracking_im = $&tracking_im"
echo "k_re = $&k_re"
echo "k_im = $&k_im"
echo "zin_ohm = $&zin"
echo "cin_f = $&cin"
echo "gin_s = $&gin"

* SWEEPS FOR THE POLES
ac dec 20 100 10meg
let well = v(xdut.vd)/v(xdut.aout)
let gain = v(out)/v(in)
write core_ac.raw well gain
.endc
.end
