Clavarn Verilog-A model, input impedance, gain, TEST current and noise
.include @header@

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} ac 1
Rel src el {rel} noisy=0
Cel el pad {cel}
Vsense pad in 0

NDUT in out vref en test vdd 0 clavarn_fit
Cload out 0 {cload}
.model clavarn_fit clavarn_model @parameters@

* KLU breaks .noise, so this deck keeps Sparse.
.options sparse

.control
pre_osdi @osdi@
set num_threads=1
op
let supply = v(vdd)
set supply_volts = $&supply
ac lin 1 1k 1k
let zin = abs(v(in)/i(vsense))*1e-9
let cin = imag(i(vsense)/v(in))/(2*pi*1e3)*1e15
let gin = real(i(vsense)/v(in))*1e9
let gain = db(v(out)/v(src))
let i_normal = abs(i(vsense))
echo "model_zin_gohm = $&zin"
echo "model_cin_ff = $&cin"
echo "model_gin_ns = $&gin"
echo "model_gain_db = $&gain"

* TEST
alter vtest dc = $supply_volts
ac lin 1 1k 1k
let ratio = abs(i(vsense))/ac1.i_normal
echo "model_test_ratio = $&ratio"
alter vtest dc = 0

* NOISE
* The integrated plot is the one current after the analysis.
noise v(out) vsrc dec 20 10 10k 1
let vn = inoise_total*1e6
echo "model_vn_uvrms = $&vn"
.endc
.end
