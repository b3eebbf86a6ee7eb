Clavarn baseline reset through the electrode, after a source step and at start-up with an electrode offset

* CASES
* step: EN high from the operating point, the source steps by 50 mV at 1 ms, and EN is low
* for 1 us at 4 ms. offset: the source falls by 50 mV over the first microsecond, so the
* electrode's capacitor starts with 50 mV on it while S_in holds IN at VREF, and EN rises at
* 5 us. level: the same start-up without the offset.
.param en_high_at_start = 0
.param en_pulse_low = 0
.param start_offset = 0.05
.param step = 0

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 {vdd * en_high_at_start} 5u {vdd * en_high_at_start} 5.01u {vdd}
+ 4m {vdd} 4.00001m {vdd * (1 - en_pulse_low)} 4.001m {vdd * (1 - en_pulse_low)} 4.00101m {vdd})
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 pwl(0 {vref + start_offset} 1u {vref} 1m {vref} 1.00001m {vref + step})
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

* IN starts its Newton iterations at VREF, as in the benches that start with EN high.
.nodeset v(in)={vref}

* STEP CONTROL
* Breakpoints every 50 ns for 160 us after each EN rising edge hold the step small while the
* timer runs, because longer steps end both phases early. Elsewhere 1 us is enough.
Vstep_start step_start 0 pulse(0 1 5u 50n 50n 50n 200n 800)
Vstep_pulse step_pulse 0 pulse(0 1 4m 50n 50n 50n 200n 805)
Rstep_start step_start 0 1meg
Rstep_pulse step_pulse 0 1meg

.control
save v(vdd) v(vref) v(in) v(out) v(xdut.setb) v(xdut.setb_in) v(xdut.vd)
tran 1u 1.4m 0 1u
write reset_offset.raw v(vdd) v(vref) v(in) v(out) v(xdut.setb) v(xdut.setb_in) v(xdut.vd)

alterparam start_offset = 0
reset
tran 1u 1.4m 0 1u
write reset_level.raw v(vdd) v(vref) v(in) v(out) v(xdut.setb) v(xdut.setb_in) v(xdut.vd)

alterparam en_high_at_start = 1
alterparam en_pulse_low = 1
alterparam step = 0.05
reset
tran 1u 5.4m 0 1u
write reset_step.raw v(vdd) v(vref) v(in) v(out) v(xdut.setb) v(xdut.setb_in) v(xdut.vd)
.endc
.end
