Clavarn supply current, enabled and idle, and the VDD pin's own current with EN low

* SUPPLY AND PINS
* IBIAS is fed from VDD, so I(Vdd) includes the reference current. Vdd_pin and Vibias_pin
* carry the VDD pin's and the IBIAS pin's own currents.
Vdd vdd 0 {vdd}
Vdd_pin vdd vdd_pin 0
Vref vref 0 {vref}
Ibias vdd ibias_src {ibias}
Vibias_pin ibias_src ibias 0
Ven en_src 0 pwl(0 0 50u 0 50.01u {vdd})
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref}
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd_pin 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

.control
save i(vdd) i(vdd_pin) i(vibias_pin)
tran 1u 2m 0 5u
let idd = -i(vdd)
meas tran idd_mean avg idd from=1m to=2m
meas tran idd_pin_off avg i(vdd_pin) from=10u to=45u
meas tran ibias_pin_off avg i(vibias_pin) from=10u to=45u
let idd_ua = idd_mean*1e6
let idd_off_na = idd_pin_off*1e9
let ibias_off_na = ibias_pin_off*1e9
echo "idd_ua = $&idd_ua"
echo "idd_disabled_na = $&idd_off_na"
echo "ibias_disabled_na = $&ibias_off_na"
.endc
.end
