Clavarn supply rejection, OUT's response to a VDD tone against its response to the source

* SUPPLY AND PINS
* VREF, IBIAS and EN come from their own sources, so the tone reaches the amplifier
* through VDD alone.
Vdd vdd 0 dc {vdd} ac 0
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref} ac 1
Rel src el {rel}
Cel el in {cel}

XDUT in out vref ibias en test vdd 0 clavarn
.include core_wells.inc
Cload out 0 {cload}

.control
* SOURCE TO OUT
ac dec 50 1 1meg
let out_source = v(out)/v(src)

* VDD TO OUT
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1 1meg
let out_supply = v(out)/v(vdd)
let out_source = ac1.out_source
let rejection = db(out_supply) - db(out_source)
meas ac psrr_100_db find rejection at=100
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k
echo "psrr_100_db = $&psrr_100_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_10k_db = $&psrr_10k_db"
write psrr.raw out_source out_supply
.endc
.end
