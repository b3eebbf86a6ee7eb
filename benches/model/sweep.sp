Clavarn Verilog-A model, noise floor and THD against amplitude at 1 kHz
@parameters@

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vtest test 0 0

* ELECTRODE
Vsrc src 0 dc {vref} ac 1 sin({vref} 1m 1k)
Rel src el {rel} noisy=0
Cel el in {cel}

NDUT in out vref en test vdd 0 clavarn_fit
Cload out 0 {cload}
.model clavarn_fit clavarn_model @model@

* KLU breaks .noise, so this deck keeps Sparse.
.options sparse
.control
pre_osdi @osdi@
set num_threads=1

* NOISE FLOOR
noise v(out) vsrc dec 20 10 10k 1
let vn = inoise_total
echo "noise_vrms = $&vn"

* AMPLITUDES
@tones@
.endc
.end
