Clavarn extracted core, input-referred noise density for the model
.include @header@
.include @netlist@

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} ac 1
Rel src el {rel} noisy=0
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
@wells@
Cload out 0 {cload}

* KLU breaks .noise, so this deck keeps Sparse.
.options sparse
.control
set num_threads=1
optran 1 1 1 0 1u 0
noise v(out) vsrc dec 10 1 100k 1
setplot noise1
write noise_density.raw inoise_spectrum
.endc
.end
