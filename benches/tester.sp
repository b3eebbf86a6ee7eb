Clavarn TEST screen by the series-capacitor method, direct and through 1 pF, with stray capacitance at IN

* SUPPLY AND PINS
* EN rises at 50 us. TEST rises at 3.25 ms, falls at 6.549 ms inside a 1 us EN low pulse, and
* rises again at 9.75 ms. The relay opens at 6.45 ms with the tone running.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 pwl(0 0 50u 0 50.01u {vdd} 6.549m {vdd} 6.54901m 0 6.55m 0 6.55001m {vdd})
Ren en_src en 1k
Vtest test_src 0 pwl(0 0 3.25m 0 3.25001m {vdd} 6.549m {vdd} 6.54901m 0 9.75m 0 9.75001m {vdd})
Rtest test_src test 1k

* TONE
* 5 mV at 1 kHz, faded in and out over 50 us, and held at its DC level from before each EN or
* TEST edge until 150 us after it, half as long again as the longest window allowed.
Venvelope envelope 0 pwl(0 0 200u 0 250u 1 3.2m 1 3.25m 0 3.4m 0 3.45m 1
+ 6.48m 1 6.53m 0 6.7m 0 6.75m 1 9.7m 1 9.75m 0 9.9m 0 9.95m 1)
Btone tone 0 v = {vref} + 5e-3*v(envelope)*sin(2*pi*1e3*time)

* RELAY
* A reed relay contact across the series capacitor, so the capacitor is discharged while the
* contact is closed. Its insulation is far above PR_in, so IN keeps no other DC path.
Vrelay relay 0 pwl(0 1 6.45m 1 6.46m 0)
.model reed sw vt=0.5 vh=0.2 ron=1 roff=1e15

* DEVICE UNDER TEST
Rsource tone drive 50 ; generator output
Sdirect drive in relay 0 reed
Cseries drive in 1p
Cstray in 0 {stray} ; pad, ESD, socket and board

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

* OPEN SOCKET
* The same fixture with no part inserted, read at the socket contact.
Rsource_open tone drive_open 50
Sdirect_open drive_open socket relay 0 reed
Cseries_open drive_open socket 1p
Cstray_open socket 0 {stray}

* STEP CONTROL
* Breakpoints every 50 ns for 160 us after each edge hold the step small while the timer
* runs, because longer steps end the window early. Between windows 1 us is enough.
Vstep_en step_en 0 pulse(0 1 50u 50n 50n 50n 200n 800)
Vstep_test_rise step_test_rise 0 pulse(0 1 3.25m 50n 50n 50n 200n 800)
Vstep_relay step_relay 0 pulse(0 1 6.549m 50n 50n 50n 200n 805)
Vstep_test step_test 0 pulse(0 1 9.75m 50n 50n 50n 200n 800)
Rstep_en step_en 0 1meg
Rstep_test_rise step_test_rise 0 1meg
Rstep_relay step_relay 0 1meg
Rstep_test step_test 0 1meg

.control
save v(out) v(in) v(vref) v(socket) v(xdut.setb) v(vdd)
tran 1u 12.9m 0 1u
write tester.raw v(out) v(in) v(vref) v(socket) v(xdut.setb) v(vdd)
.endc
.end
