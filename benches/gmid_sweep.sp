gm/ID sweep of the SKY130 core devices

* The kit's .lib line is written here by mk/sizing.mk from PDK_ROOT, and the
* deck is run from the repository root so that relative paths resolve.
.include build/gmid/kit.spice
.temp 27

* BIAS
* PMOS sources and bodies sit at 0 V with gate and drain taken negative, so
* one sweep of Vg sets |VGS| of every device.
Vg g 0 0
Egp gp 0 g 0 -1
Vdn dn 0 0.6
Vdp dp 0 -0.6

* DEVICES
* W = 10 um keeps every length inside the kit's wide-device bins (7 um and
* up). Narrower devices fall in other bins, where the scaled tables are
* only approximate.

* NFET_01V8
XN1 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XN2 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XN4 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XN8 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XN10 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XN20 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L

* NFET_01V8_LVT
XV1 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XV2 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XV4 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XV8 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XV10 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XV20 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L

* PFET_01V8_LVT
XL1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XL2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XL4 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XL8 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XL10 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XL20 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L

* PFET_01V8
XP1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XP2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XP4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XP8 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XP10 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L
XP20 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide bin, one table per L

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SAVE
foreach l 1 2 4 8 10 20
  foreach p id gm gds cgg cgs cgd cgb vth
    save @m.xn{$l}.msky130_fd_pr__nfet_01v8[{$p}]
    save @m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[{$p}]
    save @m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[{$p}]
    save @m.xp{$l}.msky130_fd_pr__pfet_01v8[{$p}]
  end
end

* SWEEP
dc Vg 0 1.8 0.01

* TABLES
* BSIM4 reports cgs, cgd and cgb as dQg/dV of the other terminal, which is
* negative, so they are negated here into physical capacitances.
foreach l 1 2 4 8 10 20
  let id = abs(@m.xn{$l}.msky130_fd_pr__nfet_01v8[id])
  let gm = @m.xn{$l}.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.xn{$l}.msky130_fd_pr__nfet_01v8[gds]
  let cgg = @m.xn{$l}.msky130_fd_pr__nfet_01v8[cgg]
  let cgs = -@m.xn{$l}.msky130_fd_pr__nfet_01v8[cgs]
  let cgd = -@m.xn{$l}.msky130_fd_pr__nfet_01v8[cgd]
  let cgb = -@m.xn{$l}.msky130_fd_pr__nfet_01v8[cgb]
  let vth = abs(@m.xn{$l}.msky130_fd_pr__nfet_01v8[vth])
  wrdata build/gmid/nfet_01v8_l{$l}.txt id gm gds cgg cgs cgd cgb vth
end

foreach l 1 2 4 8 10 20
  let id = abs(@m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[id])
  let gm = @m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds = @m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cgg = @m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cgs = -@m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[cgs]
  let cgd = -@m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let cgb = -@m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[cgb]
  let vth = abs(@m.xv{$l}.msky130_fd_pr__nfet_01v8_lvt[vth])
  wrdata build/gmid/nfet_01v8_lvt_l{$l}.txt id gm gds cgg cgs cgd cgb vth
end

foreach l 1 2 4 8 10 20
  let id = abs(@m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm = @m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds = @m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[gds]
  let cgg = @m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[cgg]
  let cgs = -@m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[cgs]
  let cgd = -@m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[cgd]
  let cgb = -@m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[cgb]
  let vth = abs(@m.xl{$l}.msky130_fd_pr__pfet_01v8_lvt[vth])
  wrdata build/gmid/pfet_01v8_lvt_l{$l}.txt id gm gds cgg cgs cgd cgb vth
end

foreach l 1 2 4 8 10 20
  let id = abs(@m.xp{$l}.msky130_fd_pr__pfet_01v8[id])
  let gm = @m.xp{$l}.msky130_fd_pr__pfet_01v8[gm]
  let gds = @m.xp{$l}.msky130_fd_pr__pfet_01v8[gds]
  let cgg = @m.xp{$l}.msky130_fd_pr__pfet_01v8[cgg]
  let cgs = -@m.xp{$l}.msky130_fd_pr__pfet_01v8[cgs]
  let cgd = -@m.xp{$l}.msky130_fd_pr__pfet_01v8[cgd]
  let cgb = -@m.xp{$l}.msky130_fd_pr__pfet_01v8[cgb]
  let vth = abs(@m.xp{$l}.msky130_fd_pr__pfet_01v8[vth])
  wrdata build/gmid/pfet_01v8_l{$l}.txt id gm gds cgg cgs cgd cgb vth
end
.endc
.end
