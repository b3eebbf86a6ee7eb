Clavarn with fixed currents into IN, INN and X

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

* INJECTION
Iin 0 in dc {inj_in}
Iinn 0 xdut.inn dc {inj_inn}
Ix 0 xdut.x dc {inj_x}

.control
op
let e_in = (v(in) - v(vref))*1e3
let e_inn = (v(xdut.inn) - v(out))*1e3
let e_x = (v(xdut.x) - v(xdut.vd))*1e3
let vd_vs = v(xdut.vd) - v(xdut.vs)
let out_dc = v(out)
echo "in_error_mv = $&e_in"
echo "inn_error_mv = $&e_inn"
echo "x_error_mv = $&e_x"
echo "vd_minus_vs_v = $&vd_vs"
echo "out_v = $&out_dc"
ac lin 1 1k 1k
let zin_g = abs(v(in)/i(vsense))*1e-9
let cin = imag(i(vsense)/v(in))/(2*pi*1e3)*1e15
echo "zin_gohm = $&zin_g"
echo "cin_ff = $&cin"
ac dec 50 1 1meg
let g = db(v(out)/v(src))
meas ac gain_min_db min g from=10 to=10k
meas ac gain_max_db max g from=10 to=10k
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
.endc
.end
