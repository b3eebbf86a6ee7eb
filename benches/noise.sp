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
.include core_wells.inc
Cload out 0 {cload}

* STEERING
* The pseudo-resistor nodes and their stacks' inner nets start at their own levels, so
* that Newton does not settle at a point that is no solution.
.nodeset v(in)={vref} v(xdut.xfb.ia)={vref} v(xdut.xfb.ib)={vref} v(xdut.xfb.ic)={vref}
.nodeset v(xdut.inn)={vref} v(xdut.xfb.fa)={vref}

* PSEUDO-RESISTOR PROBES
* Unit currents into the node at the high-impedance end of each pseudo-resistor, for
* the transfer to OUT that shapes its 4kT G.
Iprin 0 in dc 0 ac 0
Iprinn 0 xdut.inn dc 0 ac 0
Iprx 0 xdut.x dc 0 ac 0

* PSEUDO-RESISTOR REPLICAS
* The extracted netlist renumbers the core's devices, so one element of each kind sits
* beside it, its ends held at the DC level of the node it serves, for its conductance.
* PR_in is two such elements in series, PR_fb and PR_a2 one each.
Erin rin_end 0 in 0 1
Xrin1 rin_end rin_mid rin_mid rin_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
Xrin2 rin_end rin_mid rin_mid rin_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
Erfb rfb_end 0 xdut.inn 0 1
Xrfb1 rfb_end rfb_mid rfb_mid rfb_mid sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
Xrfb2 rfb_end rfb_mid rfb_mid rfb_mid sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
Era2 ra2_end 0 xdut.x 0 1
Xra21 ra2_end ra2_mid ra2_mid ra2_mid sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.0588 pd=1.4 ps=0.7
Xra22 ra2_end ra2_mid ra2_mid ra2_mid sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1176 as=0.0588 pd=1.4 ps=0.7

.options sparse
.control
noise v(out) vsrc dec 20 10 10k 1
setplot noise2
let vn = inoise_total*1e6
echo "vn_kit_uvrms = $&vn"
write noise.raw all
setplot noise1
write noise_density.raw inoise_spectrum

* ELEMENT CONDUCTANCES
* Each device joins its drain to its midpoint through the channel at VDS = 0 and the
* drain junction, whose gbd also holds gmin, so G is overstated where gmin dominates.
op
let g_rin1 = @m.xrin1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xrin1.msky130_fd_pr__pfet_01v8_lvt[gbd]
let g_rin2 = @m.xrin2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xrin2.msky130_fd_pr__pfet_01v8_lvt[gbd]
let g_rfb1 = @m.xrfb1.msky130_fd_pr__pfet_01v8[gds] + @m.xrfb1.msky130_fd_pr__pfet_01v8[gbd]
let g_rfb2 = @m.xrfb2.msky130_fd_pr__pfet_01v8[gds] + @m.xrfb2.msky130_fd_pr__pfet_01v8[gbd]
let g_ra21 = @m.xra21.msky130_fd_pr__pfet_01v8[gds] + @m.xra21.msky130_fd_pr__pfet_01v8[gbd]
let g_ra22 = @m.xra22.msky130_fd_pr__pfet_01v8[gds] + @m.xra22.msky130_fd_pr__pfet_01v8[gbd]
let g_pr_in = 1/(2/g_rin1 + 2/g_rin2)
let g_pr_fb = 1/(1/g_rfb1 + 1/g_rfb2)
let g_pr_a2 = 1/(1/g_ra21 + 1/g_ra22)
let g_in_ps = g_pr_in*1e12
let g_fb_ps = g_pr_fb*1e12
let g_a2_ps = g_pr_a2*1e12
echo "g_pr_in_ps = $&g_in_ps"
echo "g_pr_fb_ps = $&g_fb_ps"
echo "g_pr_a2_ps = $&g_a2_ps"
set g_in_value = $&g_pr_in
set g_fb_value = $&g_pr_fb
set g_a2_value = $&g_pr_a2

* TRANSFERS TO OUT
ac dec 50 10 10k
let h = v(out)
set plot_h = $curplot
alter vsrc acmag = 0
alter iprin acmag = 1
ac dec 50 10 10k
let z_in = v(out)
set plot_in = $curplot
alter iprin acmag = 0
alter iprinn acmag = 1
ac dec 50 10 10k
let z_inn = v(out)
set plot_inn = $curplot
alter iprinn acmag = 0
alter iprx acmag = 1
ac dec 50 10 10k
let h = {$plot_h}.h
let z_in = {$plot_in}.z_in
let z_inn = {$plot_inn}.z_inn
let z_x = v(out)
let g_in = 0*frequency + $g_in_value
let g_inn = 0*frequency + $g_fb_value
let g_x = 0*frequency + $g_a2_value
write transfer.raw h z_in z_inn z_x g_in g_inn g_x
.endc
.end
