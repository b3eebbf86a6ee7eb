Clavarn with the leakage of each corner's own temperature into IN, INN and X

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

* SATURATION CURRENT AT THE CIRCUIT TEMPERATURE
* Written by python3 -m clavarn.leakage --spice from the kit's diode parameters. Regenerate
* these lines, never edit them, because the leakage tests compare them with that output.
.param leak_kq = 8.6173332621e-05 leak_tnom = 303.15 leak_xtis = 5.2 leak_njs = 1.3632
.param saturation_in = 4.161607e-16
.param saturation_inn = 1.352338e-15
.param saturation_x = 1.819536e-15
.func leak_gap(kelvin) {1.16 - 7.02e-4*kelvin*kelvin/(kelvin + 1108)}
.func leak_scale(kelvin) {exp((leak_gap(leak_tnom)/(leak_kq*leak_tnom) - leak_gap(kelvin)/(leak_kq*kelvin) + leak_xtis*ln(kelvin/leak_tnom))/leak_njs)}

* INJECTION
* Each source drives multiple_NODE times the node's saturation current at the circuit
* temperature, through a 0 V source that reads it back. Von scales all three, 0 V for the
* reference operating point and 1 V for the injected one.
Von on 0 dc 0
Bin 0 feed_in I = v(on) * {multiple_in*saturation_in} * leak_scale(temper + 273.15)
Vfeed_in feed_in in 0
Binn 0 feed_inn I = v(on) * {multiple_inn*saturation_inn} * leak_scale(temper + 273.15)
Vfeed_inn feed_inn xdut.inn 0
Bx 0 feed_x I = v(on) * {multiple_x*saturation_x} * leak_scale(temper + 273.15)
Vfeed_x feed_x xdut.x 0

.control
* REFERENCE OPERATING POINT
op
let in_level = v(in) - v(vref)
let inn_level = v(xdut.inn) - v(out)
let x_level = v(xdut.x) - v(xdut.vd)

* INJECTED OPERATING POINT
alter von dc = 1
op
let injected_in = i(vfeed_in)
let injected_inn = i(vfeed_inn)
let injected_x = i(vfeed_x)
echo "injected_in_a = $&injected_in"
echo "injected_inn_a = $&injected_inn"
echo "injected_x_a = $&injected_x"
let in_shift = (v(in) - v(vref) - op1.in_level)*1e3
let inn_shift = (v(xdut.inn) - v(out) - op1.inn_level)*1e3
let x_shift = (v(xdut.x) - v(xdut.vd) - op1.x_level)*1e3
let vd_vs = v(xdut.vd) - v(xdut.vs)
echo "in_shift_mv = $&in_shift"
echo "inn_shift_mv = $&inn_shift"
echo "x_shift_mv = $&x_shift"
echo "vd_minus_vs_v = $&vd_vs"

* IMPEDANCE AND GAIN WITH THE INJECTION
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
