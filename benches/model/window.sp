Clavarn extracted core, OUT after the settle window that follows EN rising
.include @header@
.include @netlist@

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 0 20u 0 20.01u {vdd})
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref}
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
@wells@
Cload out 0 {cload}

.control
set num_threads=1
optran 1 1 1 0 1u 0
save v(out) v(xdut.setb) v(vdd)
tran 0.2u 400u 0 0.2u
let half = v(vdd)[0]/2
let window_end = -1
meas tran window_end when v(xdut.setb)=$&half rise=1 from=20u
if window_end > 20u and window_end < 250u
  let window = window_end - 20u
  let from = window_end + 50u
  let to = window_end + 150u
  meas tran out_after avg v(out) from=$&from to=$&to
  echo "window_s = $&window"
  echo "out_after_v = $&out_after"
end
.endc
.end
