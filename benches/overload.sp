Clavarn overload recovery, a 10 ms step at the source through the electrode

.param step = -0.045

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
* The step starts at 1 ms and ends at 11 ms, and each level is read over 0.1 ms.
Vsrc src 0 pwl(0 {vref} 1m {vref} 1.001m {vref + step} 11m {vref + step} 11.001m {vref})
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

* STEERING
* The pseudo-resistor nodes and their stacks' inner nets start at their own levels, as in
* the tran_on bench.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

.control
save v(vref) v(in) v(out) v(xdut.x) v(xdut.aout)
tran 1u 19m 0 2u
let out_in = v(out) - v(in)
let in_ref = v(in) - v(vref)
let x_aout = v(xdut.x) - v(xdut.aout)
meas tran out_in_before avg out_in from=0.9m to=1m
meas tran out_in_after avg out_in from=18.9m to=19m
meas tran in_before avg in_ref from=0.9m to=1m
meas tran in_after avg in_ref from=18.9m to=19m
meas tran x_before avg x_aout from=0.9m to=1m
meas tran x_after avg x_aout from=18.9m to=19m
meas tran out_peak max v(out) from=1m to=11m
meas tran out_dip min v(out) from=1m to=11m
let out_in_before_mv = out_in_before*1e3
let out_in_shift_mv = (out_in_after - out_in_before)*1e3
let in_shift_mv = (in_after - in_before)*1e3
let x_shift_mv = (x_after - x_before)*1e3
echo "out_in_before_mv = $&out_in_before_mv"
echo "out_in_shift_mv = $&out_in_shift_mv"
echo "in_shift_mv = $&in_shift_mv"
echo "x_shift_mv = $&x_shift_mv"
echo "out_high_v = $&out_peak"
echo "out_low_v = $&out_dip"
.endc
.end
