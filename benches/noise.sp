Clavarn input-referred noise, 10 Hz to 10 kHz

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
* The electrode resistor is noiseless, because the row counts the amplifier alone.
Vsrc src 0 dc {vref} ac 1
Rel src el {rel} noisy=0
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
Cload out 0 {cload}

.options sparse
.control
noise v(out) vsrc dec 20 10 10k 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
write noise.raw all
.endc
.end
