Clavarn noise shares of the blocks, 10 Hz to 10 kHz, on the schematic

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

* BLOCKS
* Placed one by one with the wire loads, so that each device keeps its block's name.
XA1 in inn out vd vs pbias vdd 0 clavarn_a1
XA2 vs x aout x vdr nbias vdd 0 clavarn_a2
XFB in inn out vref setb_in 0 clavarn_fb
XBIAS ibias en test vref inn out x aout vdr vd vs pbias nbias setb setb_in vdd 0 clavarn_bias
XWIRES in inn vs out x aout vd vdr 0 clavarn_wires
.include block_wells.inc

Cload out 0 {cload}

.options sparse
.control
noise v(out) vsrc dec 20 10 10k 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_schematic_kit_uvrms = $&vn"
write noise.raw all
.endc
.end
