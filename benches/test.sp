Clavarn TEST mode, 1 kHz input current with TEST low and high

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
* The pseudo-resistor nodes and their stacks' inner nets start at their own levels, so
* that Newton does not settle at a point that is no solution.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

.control
op
let supply = v(vdd)
set supply_volts = $&supply
ac lin 1 1k 1k
let i_normal = abs(i(vsense))
alter vtest dc = $supply_volts
ac lin 1 1k 1k
let i_test = abs(i(vsense))
let ratio = i_test/ac1.i_normal
let i_normal_pa = ac1.i_normal*1e12
let i_test_pa = i_test*1e12
echo "i_normal_pa = $&i_normal_pa"
echo "i_test_pa = $&i_test_pa"
echo "current_ratio = $&ratio"

* IMPEDANCE SWEEPS
* TEST is still high from the ratio above, so that sweep comes first.
ac dec 20 10 100k
write zin_test.raw v(in) i(vsense)
alter vtest dc = 0
ac dec 20 10 100k
write zin_normal.raw v(in) i(vsense)
.endc
.end
