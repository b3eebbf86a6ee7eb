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
* DC is set by S_in at each of its releases and by PR_in after it.
Vsrc src 0 dc {vref} sin({vref} 5m 1k)
Cseries src in 1p

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

* INTEGRATION
* With the trapezoidal rule SETB and SETB_IN rang from step to step when S_in's release
* flipped the hold detector, and at ss_cold that ended the window after TEST 23 us early,
* together with S_in. Gear's method does not ring, and the window then ends as after EN.
.options method=gear

.control
save v(src) v(in) v(out) v(vref) v(xdut.setb) v(xdut.setb_in) v(xdut.vd) v(vdd)
* The step is held to 50 ns, as in the window bench. With 1 us the window after a TEST
* edge ended 20 us early at tt, and with 200 ns 28 us early at sf, 1.62 V, 0 C.
tran 1u 7.3m 0 50n
let half = v(vdd)[0]/2

* RELEASES
* S_in opens where SETB_IN rises after each edge, and the window ends where SETB rises. A
* failed measure keeps its old value, so every one is preset and checked.
let open_en = -1
let open_test = -1
let end_en = -1
let end_test = -1
meas tran open_en when v(xdut.setb_in)=$&half rise=1 from=50u
meas tran open_test when v(xdut.setb_in)=$&half rise=1 from=3.3m
meas tran end_en when v(xdut.setb)=$&half rise=1 from=50u
meas tran end_test when v(xdut.setb)=$&half rise=1 from=3.3m

* S_IN INJECTION
* The step of IN across S_in's release, less the tone's own change over the same 7 us,
* which reaches IN through 1 pF almost whole once S_in is open.
if open_en > 50u and end_en > open_en and end_en < 1m and open_test > 3.3m and end_test > open_test and end_test < 4.3m
  let before = open_en - 2u
  let after = open_en + 5u
  meas tran in_before find v(in) at=$&before
  meas tran in_after find v(in) at=$&after
  meas tran src_release find v(src) at=$&open_en
  meas tran src_after find v(src) at=$&after
  let step_en = ((in_after - in_before) - (src_after - src_release))*1e3
  let before = open_test - 2u
  let after = open_test + 5u
  meas tran in_before find v(in) at=$&before
  meas tran in_after find v(in) at=$&after
  meas tran src_release find v(src) at=$&open_test
  meas tran src_after find v(src) at=$&after
  let step_test = ((in_after - in_before) - (src_after - src_release))*1e3
  let window_en = (end_en - 50u)*1e6
  let window_test = (end_test - 3.3m)*1e6
  let first_en = (open_en - 50u)*1e6
  let first_test = (open_test - 3.3m)*1e6
  let gap_en = (end_en - open_en)*1e6
  let gap_test = (end_test - open_test)*1e6
  echo "window_en_us = $&window_en"
  echo "window_test_us = $&window_test"
  echo "first_en_us = $&first_en"
  echo "first_test_us = $&first_test"
  echo "gap_en_us = $&gap_en"
  echo "gap_test_us = $&gap_test"
  echo "injection_en_mv = $&step_en"
  echo "injection_test_mv = $&step_test"
else
  echo "releases missing"
end

* V_D BEFORE S_IN OPENS
* After the TEST pulse V_D falls from VDD. It counts as settled from its last crossing of
* 2 mV about its level 0.5 us before S_in opens; one of the two crossings can be missing.
if open_test > 3.3m and open_test < 4.3m
  let lead = open_test - 0.5u
  meas tran vd_open find v(xdut.vd) at=$&lead
  let upper = vd_open + 2m
  let lower = vd_open - 2m
  let last_upper = -1
  let last_lower = -1
  meas tran last_upper when v(xdut.vd)=$&upper cross=LAST from=3.3m to=$&lead
  meas tran last_lower when v(xdut.vd)=$&lower cross=LAST from=3.3m to=$&lead
  let last_out = last_upper
  if last_lower > last_out
    let last_out = last_lower
  end
  if last_out > 3.3m
    let vd_settle = (last_out - 3.3m)*1e6
    echo "vd_settle_test_us = $&vd_settle"
  else
    echo "vd_settle_test_us missing"
  end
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
