Clavarn closed-loop ring-down after small kicks into V_D and X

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

* STEERING
* The pseudo-resistor nodes and their stacks' inner nets start at their own levels, so
* that Newton does not settle at a point that is no solution.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

* KICKS
* A 3 nA step into V_D moves it by about 3 mV through R_bw, so the well-to-source loop
* rings down on V_D. X takes a charge step of 6 fC (6 nA for 1 us), because a current
* step there would ramp AOUT through Ca, and A2's loop moves AOUT by about 3 mV.
Ivd 0 xdut.vd pwl(0 0 50u 0 50.1u 3n)
Ix 0 xdut.x pwl(0 0 300u 0 300.1u 6n 301u 6n 301.1u 0)

.control
save v(xdut.vd) v(xdut.aout)
tran 10n 500u 0 20n
linearize v(xdut.vd) v(xdut.aout)
write kick.raw v(xdut.vd) v(xdut.aout)
.endc
.end
