Clavarn extracted core, THD at one amplitude and the output swing, EN high from the start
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
Vsrc src 0 dc {vref} sin({vref} @amplitude@ 1k)
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
@wells@
Cload out 0 {cload}

.control
set num_threads=1
optran 1 1 1 0 1u 0
save v(src) v(in) v(out)
tran 1u 4m 0 1u
linearize v(src) v(in) v(out)
write thd.raw v(src) v(in) v(out)

* OUTPUT SWING
* Driven well past the rails, OUT shows the levels where it stops.
alter @vsrc[sin] = [ @vref@ @clip_amplitude@ 1k ]
tran 1u 3m 0 1u
meas tran out_low min v(out) from=1m to=3m
meas tran out_high max v(out) from=1m to=3m
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
.endc
.end
