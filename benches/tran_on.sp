Clavarn transient from the operating point with EN high, 10 mVpp 1 kHz tone

* SUPPLY AND PINS
* EN is high from the start, so the transient begins where leakage and the pseudo-resistors
* leave the circuit, not where the settle window leaves it.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} sin({vref} 5m 1k)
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

.control
save v(src) v(out) v(xdut.vd) v(xdut.vs)
tran 1u 12m 0 1u
let margin = v(xdut.vd) - v(xdut.vs)
meas tran vd_vs_min_v min margin from=0 to=12m
meas tran out_early avg v(out) from=1.05m to=2.05m
meas tran out_final avg v(out) from=11m to=12m
let offset = (out_early - out_final)*1e3
echo "vd_vs_min_v = $&vd_vs_min_v"
echo "out_offset_mv = $&offset"
linearize v(src) v(out)
write tran.raw v(src) v(out)
.endc
.end
