Clavarn Verilog-A model, baseline after EN and after a 10 mV input step
@parameters@

* SUPPLY AND PINS
* EN rises at 1 ms. The step case adds 10 mV to the source once the window has ended.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 pwl(0 0 1m 0 1.00001m {vdd})
Vtest test 0 0

* ELECTRODE
Vsrc src 0 pwl(0 {vref} @step_at@ {vref} @step_end@ @step_level@)
Rel src el {rel}
Cel el in {cel}

NDUT in out vref en test vdd 0 clavarn_fit
Cload out 0 {cload}
.model clavarn_fit clavarn_model @model@

* Steps of up to 1/20000 of the run follow the 1 us edge, and the trapezoidal rule rings there.
.options method=gear

.control
pre_osdi @osdi@
set num_threads=1
tran @step@ @stop@ 0 @step@
let baseline = (v(out) - v(vref))*1e3
write settle.raw baseline
.endc
.end
