Clavarn DC current into IN, INN and X against a forced level

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref}
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
Cload out 0 {cload}

* FORCING SOURCES
* Each node is reached through a resistor that alter switches between 1 kOhm (forced)
* and 1e30 Ohm (open), so the three sweeps share one circuit. At 1 Ohm the source current
* is rounded to 1e-16 A, as coarse as abstol, and Newton stalls. At 1 MOhm the uA that
* the switch junctions carry near the rails would move the node by a volt.
Vfin fin 0 {vref}
Rfin fin in 1e30
Vfinn finn 0 {vref}
Rfinn finn xdut.inn 1e30

* X is forced against AOUT, across PR_a2 and S_a2. Forced against ground it breaks A2's
* own loop, and the well-to-source loop that is left has a gain far above one, so V_D
* latches at either rail and the current flips sign from one step to the next.
Vfx fx xdut.aout 0
Rfx fx xdut.x 1e30

* The default vntol of 1 uV made the sweep of IN stop near 0.14 V at ss_cold. With 100 uV
* it converges from either rail, and nodes away from 0 V keep reltol's tolerance.
.options itl2=200 vntol=1e-4

.control
op

* STEPS
* About 50 mV, so that each half ends exactly on its rail.
let top = v(vdd)
let level = v(vref)
let count_below = ceil(level/0.05)
let count_above = ceil((top - level)/0.05)
let count_x = ceil(top/0.05)
let step_below = -level/count_below
let step_above = (top - level)/count_above
let step_x = top/count_x
let step_x_below = -step_x
let bottom_x = -top
set top_volts = $&top
set level_volts = $&level
set bottom_x_volts = $&bottom_x
set below_volts = $&step_below
set above_volts = $&step_above
set x_volts = $&step_x
set x_below_volts = $&step_x_below

* IN
alter rfin = 1k
dc vfin $level_volts 0 $below_volts
write dc_sweep_in_down.raw v(fin) i(vfin) v(in) v(vref) v(vdd)
dc vfin $level_volts $top_volts $above_volts
write dc_sweep_in_up.raw v(fin) i(vfin) v(in) v(vref) v(vdd)
alter rfin = 1e30

* INN
* INN's own level is OUT's, which sits at VREF.
alter rfinn = 1k
dc vfinn $level_volts 0 $below_volts
write dc_sweep_inn_down.raw v(finn) i(vfinn) v(xdut.inn) v(out) v(vdd)
dc vfinn $level_volts $top_volts $above_volts
write dc_sweep_inn_up.raw v(finn) i(vfinn) v(xdut.inn) v(out) v(vdd)
alter rfinn = 1e30

* X
alter rfx = 1k
dc vfx 0 $bottom_x_volts $x_below_volts
write dc_sweep_x_down.raw i(vfx) v(xdut.x) v(xdut.vd) v(vdd)
dc vfx 0 $top_volts $x_volts
write dc_sweep_x_up.raw i(vfx) v(xdut.x) v(xdut.vd) v(vdd)
.endc
.end
