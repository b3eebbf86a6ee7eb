Quadratic stage driven by a 10 mVpp 1 kHz tone

* out = 0.6 + 10 x + 40 x^2 with x = 5 mV sin, so the gain is 20 dB and
* H2 / H1 = 40 * 5m / (2 * 10), which is -40 dBc
Vsrc src 0 dc 0.6 sin(0.6 5m 1k)
Bout out 0 v = 0.6 + 10 * (v(src) - 0.6) + 40 * (v(src) - 0.6) * (v(src) - 0.6)
Rload out 0 1meg

.control
set num_threads=1
tran 1u 12m 0 2u
write tran.raw v(src) v(out)
.endc
.end
