clavarn_bias settle window after EN and TEST edges

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}

* CONTROL INPUTS
* EN rises at 50 us, then each case starts at least 300 us after the last window.
Ven en_drive 0 PWL(0 0 50u 0 50.01u {vdd}
+ 1900u {vdd} 1900.01u 0 1930u 0 1930.01u {vdd}
+ 2300u {vdd} 2300.01u 0 2301u 0 2301.01u {vdd})
Vtest test_drive 0 PWL(0 0 400u 0 400.01u {vdd} 750u {vdd} 750.01u 0
+ 1100u 0 1100.01u {vdd} 1130u {vdd} 1130.01u 0
+ 1500u 0 1500.01u {vdd} 1501u {vdd} 1501.01u 0)
Ren en_drive en 1k
Rtest test_drive test 1k

* STAND-IN LOADS
C1 inn out 1p
C2 inn 0 10p
Cout out 0 5p
Rout out vref 1meg
Cx x 0 1p
Va2 a2_model 0 1.2
Raout aout a2_model 1meg
Vdr vdr_model 0 1.2
Rbw vdr_model vdr 640k
Cvd vd 0 2p
Rvs vs a2_model 1meg ; pair's common source

Xbias ibias en test vref inn out x aout vdr vd vs pbias nbias setb setb_in vdd 0 clavarn_bias

.control
save v(xbias.window) v(xbias.hold) v(vdd) v(vd) v(ibias)
* The step is held to 50 ns because with longer steps the Schmitt trigger switches up to 1 us
* early on the slow timer ramp.
tran 100n 2600u 0 50n

let half = v(vdd)[0] / 2

* WINDOW LENGTHS
* Each case is timed from its last edge: the first phase to the fall of hold, which opens S_in,
* and the window to the fall of window, which opens S_set and S_a2. A measure that fails keeps
* its old value, so every result is preset to -1, and a case that fails a check prints no figure.
set windows = ( en_us test_rise_us test_fall_us test_pulse30_us test_pulse1_us en_pulse30_us en_pulse1_us )
set firsts = ( en_first_us test_rise_first_us test_fall_first_us test_pulse30_first_us test_pulse1_first_us
+ en_pulse30_first_us en_pulse1_first_us )
set gaps = ( en_gap_us test_rise_gap_us test_fall_gap_us test_pulse30_gap_us test_pulse1_gap_us en_pulse30_gap_us
+ en_pulse1_gap_us )
compose last_edges values 50u 400u 750u 1130u 1501u 1930u 2301u
let index = 0
foreach case $windows
  let position = index + 1
  let edge = last_edges[index]
  let probe_time = edge + 2u
  let window_end = -1
  let window_high = -1
  let hold_end = -1
  let hold_high = -1
  meas tran window_end when v(xbias.window)=$&half fall=1 from=$&edge
  meas tran window_high find v(xbias.window) at=$&probe_time
  meas tran hold_end when v(xbias.hold)=$&half fall=1 from=$&edge
  meas tran hold_high find v(xbias.hold) at=$&probe_time
  if window_end > edge and window_high > half
    let length = (window_end - edge) * 1e6
    echo "$case = $&length"
  else
    echo "$case missing"
  end
  if hold_end > edge and hold_high > half and window_end > hold_end
    let first = (hold_end - edge) * 1e6
    let gap = (window_end - hold_end) * 1e6
    echo "$firsts[$&position] = $&first"
    echo "$gaps[$&position] = $&gap"
  else
    echo "$firsts[$&position] missing"
  end
  let index = index + 1
end

* TIE AND BIAS LEVELS
let vd_tie = -1
let ibias_level = -1
meas tran vd_tie find v(vd) at=45u
meas tran ibias_level find v(ibias) at=350u
if vd_tie > 0
  let vd_tie_mv = (v(vdd)[0] - vd_tie) * 1e3
  echo "vd_tie_mv = $&vd_tie_mv"
else
  echo "vd_tie_mv missing"
end
if ibias_level > 0
  echo "ibias_v = $&ibias_level"
else
  echo "ibias_v missing"
end
.endc

.end
