Clavarn input impedance at 1 kHz and DC levels of the pseudo-resistor nodes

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
.include core_wells.inc
Cload out 0 {cload}

* STEERING
* Newton can accept a point that is no solution at a node held near gmin, and in one
* mismatch sample at fs, 1.98 V, 70 C it left IN at 0 V. The pseudo-resistor nodes and
* their stacks' inner nets start at their own levels, and the DC rows check the result.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

.control
op
let e_in = (v(in) - v(vref))*1e3
let e_inn = (v(xdut.inn) - v(out))*1e3
let e_x = (v(xdut.x) - v(xdut.vd))*1e3
let vd_vs = v(xdut.vd) - v(xdut.vs)
echo "in_error_mv = $&e_in"
echo "inn_error_mv = $&e_inn"
echo "x_error_mv = $&e_x"
echo "vd_minus_vs_v = $&vd_vs"
ac lin 1 1k 1k
let y = i(vsense)/v(in)
let zin = 1e-9/abs(v(in)/i(vsense))
let zin_g = abs(v(in)/i(vsense))*1e-9
let cin = imag(y)/(2*pi*1e3)*1e15
let gin = real(y)*1e9
echo "zin_gohm = $&zin_g"
echo "cin_ff = $&cin"
echo "gin_ns = $&gin"
.endc
.end
