Clavarn TEST toggled while enabled, with a 10 mVpp 1 kHz tone

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 0 50u 0 50.01u {vdd})
Ren en_src en 1k
Vtest test_src 0 pwl(0 0 1m 0 1.00001m {vdd} 4m {vdd} 4.00001m 0)
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} sin({vref} 5m 1k)
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

.control
save v(out) v(xdut.vd) v(xdut.vs)
* The step is held to 50 ns, as in the window bench. With 1 us the window after a TEST
* edge ended 20 us early at tt, and with 200 ns 28 us early at sf, 1.62 V, 0 C.
tran 1u 7m 0 50n

* OUT after each edge, one tone period averaged, against VREF
meas tran normal avg v(out) from=0.9m to=1m
meas tran test_early avg v(out) from=2m to=3m
meas tran test_late avg v(out) from=3m to=4m
meas tran back_early avg v(out) from=5m to=6m
meas tran back_late avg v(out) from=6m to=7m
meas tran out_min min v(out) from=0.2m to=7m
meas tran out_max max v(out) from=0.2m to=7m
let margin = v(xdut.vd) - v(xdut.vs)
meas tran margin_min min margin from=50u to=7m
let test_shift = (test_early - test_late)*1e3
let back_shift = (back_early - back_late)*1e3
echo "test_rise_settle_mv = $&test_shift"
echo "test_fall_settle_mv = $&back_shift"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "vd_vs_min_v = $&margin_min"
.endc
.end
