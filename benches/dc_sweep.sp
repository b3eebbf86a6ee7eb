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
.include core_wells.inc
Cload out 0 {cload}

* FORCING SOURCES
* Each node is reached through 1 kOhm from a source at level + path * step, with level at
* the node's own operating value. The conductance is zero at path 0, so each half's first
* point is the closed-loop operating point, and every later point starts from the one before.
* A dc solves its first point from scratch, and a first point forced within microvolts of
* INN's level, where OUT sits on A1's open-loop slope, did not converge in some samples.
* At 1 Ohm the source current is rounded to 1e-16 A, as coarse as abstol, and Newton stalls.
* At 1 MOhm the uA that the switch junctions carry near the rails would move the node by a volt.
Vlevel level 0 0
Vstep step 0 0

Vpathin pathin 0 0
Bforcein forcein 0 V = V(level) + V(pathin) * V(step)
Vfin fin forcein 0
Bfin fin in I = (V(pathin) > 0.5 ? 1e-3 : 0) * (V(fin) - V(in))

Vpathinn pathinn 0 0
Bforceinn forceinn 0 V = V(level) + V(pathinn) * V(step)
Vfinn finn forceinn 0
Bfinn finn xdut.inn I = (V(pathinn) > 0.5 ? 1e-3 : 0) * (V(finn) - V(xdut.inn))

* X is forced against AOUT, across PR_a2 and S_a2. Forced against ground it breaks A2's
* own loop, and the well-to-source loop that is left has a gain far above one, so V_D
* latches at either rail and the current flips sign from one step to the next.
Vpathx pathx 0 0
Bforcex forcex xdut.aout V = V(level) + V(pathx) * V(step)
Vfx fx forcex 0
Bfx fx xdut.x I = (V(pathx) > 0.5 ? 1e-3 : 0) * (V(fx) - V(xdut.x))

* STEERING
* The pseudo-resistor nodes and their stacks' inner nets start at their own levels, as in the
* zin bench. Without this the operating point of mismatch sample 1 at tt left the first point
* of IN's sweep unsolved, and at ff_hot X's sweep lost convergence partway.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

* The default vntol of 1 uV made the sweep of IN stop near 0.14 V at ss_cold. With 100 uV
* it converges from either rail, and nodes away from 0 V keep reltol's tolerance. With 200
* iterations a point IN's upper half lost convergence in mismatch sample 16 at tt.
.options itl2=1000 vntol=1e-4

.control
op
set operating = $curplot

* LEVELS AND STEPS
* About 50 mV from the node's own level, so that each half ends exactly on its rail.
let top = v(vdd)
let in_level = v(in)
let inn_level = v(xdut.inn)
let x_level = v(xdut.x) - v(xdut.aout)
let in_down_count = ceil(in_level/0.05)
let in_up_count = ceil((top - in_level)/0.05)
let inn_down_count = ceil(inn_level/0.05)
let inn_up_count = ceil((top - inn_level)/0.05)
let x_down_count = ceil((top + x_level)/0.05)
let x_up_count = ceil((top - x_level)/0.05)
let in_down = -in_level/in_down_count
let in_up = (top - in_level)/in_up_count
let inn_down = -inn_level/inn_down_count
let inn_up = (top - inn_level)/inn_up_count
let x_down = (-top - x_level)/x_down_count
let x_up = (top - x_level)/x_up_count
set in_down_count = $&in_down_count
set in_up_count = $&in_up_count
set inn_down_count = $&inn_down_count
set inn_up_count = $&inn_up_count
set x_down_count = $&x_down_count
set x_up_count = $&x_up_count

* IN
* Each half is written from a plot of its own, with the forced level as its scale.
alter vlevel dc = {$operating}.in_level
alter vstep dc = {$operating}.in_down
dc vpathin 0 $in_down_count 1
let scale = {$operating}.in_level + v(pathin)*{$operating}.in_down
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfin) = {$sweep}.i(vfin)
let v(in) = {$sweep}.v(in)
let v(vref) = {$sweep}.v(vref)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_in_down.raw v(v-sweep) i(vfin) v(in) v(vref) v(vdd)

alter vstep dc = {$operating}.in_up
dc vpathin 0 $in_up_count 1
let scale = {$operating}.in_level + v(pathin)*{$operating}.in_up
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfin) = {$sweep}.i(vfin)
let v(in) = {$sweep}.v(in)
let v(vref) = {$sweep}.v(vref)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_in_up.raw v(v-sweep) i(vfin) v(in) v(vref) v(vdd)

* INN
* INN's own level is OUT's.
alter vlevel dc = {$operating}.inn_level
alter vstep dc = {$operating}.inn_down
dc vpathinn 0 $inn_down_count 1
let scale = {$operating}.inn_level + v(pathinn)*{$operating}.inn_down
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfinn) = {$sweep}.i(vfinn)
let v(xdut.inn) = {$sweep}.v(xdut.inn)
let v(out) = {$sweep}.v(out)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_inn_down.raw v(v-sweep) i(vfinn) v(xdut.inn) v(out) v(vdd)

alter vstep dc = {$operating}.inn_up
dc vpathinn 0 $inn_up_count 1
let scale = {$operating}.inn_level + v(pathinn)*{$operating}.inn_up
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfinn) = {$sweep}.i(vfinn)
let v(xdut.inn) = {$sweep}.v(xdut.inn)
let v(out) = {$sweep}.v(out)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_inn_up.raw v(v-sweep) i(vfinn) v(xdut.inn) v(out) v(vdd)

* X
alter vlevel dc = {$operating}.x_level
alter vstep dc = {$operating}.x_down
dc vpathx 0 $x_down_count 1
let scale = {$operating}.x_level + v(pathx)*{$operating}.x_down
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfx) = {$sweep}.i(vfx)
let v(xdut.x) = {$sweep}.v(xdut.x)
let v(xdut.vd) = {$sweep}.v(xdut.vd)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_x_down.raw v(v-sweep) i(vfx) v(xdut.x) v(xdut.vd) v(vdd)

alter vstep dc = {$operating}.x_up
dc vpathx 0 $x_up_count 1
let scale = {$operating}.x_level + v(pathx)*{$operating}.x_up
set sweep = $curplot
setplot new
let v(v-sweep) = {$sweep}.scale
let i(vfx) = {$sweep}.i(vfx)
let v(xdut.x) = {$sweep}.v(xdut.x)
let v(xdut.vd) = {$sweep}.v(xdut.vd)
let v(vdd) = {$sweep}.v(vdd)
write dc_sweep_x_up.raw v(v-sweep) i(vfx) v(xdut.x) v(xdut.vd) v(vdd)
.endc
.end
