Clavarn driven through 1 pF with no DC path, EN rising and a TEST pulse

* SUPPLY AND PINS
* EN rises at 50 us and TEST is high from 3.1 to 3.3 ms, so each edge starts a window.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 0 50u 0 50.01u {vdd})
Ren en_src en 1k
Vtest test_src 0 pwl(0 0 3.1m 0 3.10001m {vdd} 3.3m {vdd} 3.30001m 0)
Rtest test_src test 1k

* SERIES CAPACITOR
* A tester's 1 pF coupling capacitor, with no electrode path to a DC source, so IN's
* DC is set by S_in at each window end and by PR_in after it.
Vsrc src 0 dc {vref} sin({vref} 5m 1k)
Cseries src in 1p

XDUT in out vref ibias en test vdd 0 clavarn
Cload out 0 {cload}

.control
save v(src) v(in) v(out) v(vref) v(xdut.setb) v(vdd)
* The step is held to 50 ns, as in the window bench. With 1 us the window after a TEST
* edge ended 20 us early at tt, and with 200 ns 28 us early at sf, 1.62 V, 0 C.
tran 1u 7.3m 0 50n
let half = v(vdd)[0]/2

* WINDOW ENDS
* Each window end is where SETB rises after its edge. A failed measure keeps its old
* value, so both are preset and checked.
let end_en = -1
let end_test = -1
meas tran end_en when v(xdut.setb)=$&half rise=1 from=50u
meas tran end_test when v(xdut.setb)=$&half rise=1 from=3.3m

* S_IN INJECTION
* The step of IN across the window end, less the tone's own change over the same 7 us,
* which reaches IN through 1 pF almost whole once S_in is open.
if end_en > 50u and end_en < 1m and end_test > 3.3m and end_test < 4.3m
  let before = end_en - 2u
  let after = end_en + 5u
  meas tran in_before find v(in) at=$&before
  meas tran in_after find v(in) at=$&after
  meas tran src_release find v(src) at=$&end_en
  meas tran src_after find v(src) at=$&after
  let step_en = ((in_after - in_before) - (src_after - src_release))*1e3
  let before = end_test - 2u
  let after = end_test + 5u
  meas tran in_before find v(in) at=$&before
  meas tran in_after find v(in) at=$&after
  meas tran src_release find v(src) at=$&end_test
  meas tran src_after find v(src) at=$&after
  let step_test = ((in_after - in_before) - (src_after - src_release))*1e3
  let window_en = (end_en - 50u)*1e6
  let window_test = (end_test - 3.3m)*1e6
  echo "window_en_us = $&window_en"
  echo "window_test_us = $&window_test"
  echo "injection_en_mv = $&step_en"
  echo "injection_test_mv = $&step_test"
else
  echo "window ends missing"
end

* DC OF IN
* Over whole tone periods from 1 ms after each edge.
meas tran in_en avg v(in) from=1.05m to=3.05m
meas tran in_test avg v(in) from=4.3m to=7.3m
let offset_en = (in_en - v(vref)[0])*1e3
let offset_test = (in_test - v(vref)[0])*1e3
echo "in_offset_en_mv = $&offset_en"
echo "in_offset_test_mv = $&offset_test"

write capsource.raw v(src) v(out)
.endc
.end
