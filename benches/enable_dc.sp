Clavarn DC levels of IN, INN and X 1 ms after the settle window, from EN rising

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 0 50u 0 50.01u {vdd})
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

.control
save v(vdd) v(in) v(out) v(vref) v(xdut.inn) v(xdut.x) v(xdut.vd) v(xdut.setb)
tran 1u 1.3m 0 1u

* The levels are read over 0.1 ms from 1 ms after the window's end.
let half = v(vdd)[0]/2
let end_en = -1
meas tran end_en when v(xdut.setb)=$&half rise=1 from=50u
if end_en > 50u and end_en < 200u
  let read_start = end_en + 1m
  let read_end = end_en + 1.1m
  let e_in = v(in) - v(vref)
  let e_inn = v(xdut.inn) - v(out)
  let e_x = v(xdut.x) - v(xdut.vd)
  meas tran in_level avg e_in from=$&read_start to=$&read_end
  meas tran inn_level avg e_inn from=$&read_start to=$&read_end
  meas tran x_level avg e_x from=$&read_start to=$&read_end
  let in_mv = in_level*1e3
  let inn_mv = inn_level*1e3
  let x_mv = x_level*1e3
  echo "in_error_mv = $&in_mv"
  echo "inn_error_mv = $&inn_mv"
  echo "x_error_mv = $&x_mv"
else
  echo "window end missing"
end
.endc
.end
