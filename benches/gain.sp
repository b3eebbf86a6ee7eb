Clavarn gain from the electrode source, 1 Hz to 1 MHz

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
ac dec 50 1 1meg
let g = db(v(out)/v(src))
meas ac gain_min_db min g from=10 to=10k
meas ac gain_max_db max g from=10 to=10k
meas ac gain_1k_db find g at=1k
meas ac f_high_hz when g=17 fall=last
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_1k_db = $&gain_1k_db"
echo "f_high_hz = $&f_high_hz"
write gain.raw v(out) v(src)
.endc
.end
