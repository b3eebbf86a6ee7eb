Clavarn well-to-source loop gain, broken in the V_D wire

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ibias vdd ibias {ibias}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {vref}
Rel src el {rel}
Cel el in {cel}

* BLOCKS
XA1 in inn out vd vs pbias vdd 0 clavarn_a1
XA2 vs x aout x vdr nbias vdd 0 clavarn_a2
XFB in inn out vref setb_in 0 clavarn_fb
XBIAS ibias en test vref inn out x aout vdr vd_bias vs pbias nbias setb setb_in vdd 0 clavarn_bias

* LOOP BREAK
* S_vd and S_tie drive the probe, and the well, its guard and their routes are beyond it.
Vprobe vd_bias vd dc 0 ac 1
Iprobe 0 vd dc 0 ac 0

* WIRE LOADS
XWIRES in inn vs out x aout vd vdr 0 clavarn_wires
.include block_wells.inc

Cload out 0 {cload}

.control
save v(vd_bias) v(vd) i(vprobe)

* VOLTAGE INJECTION
ac dec 100 1 100meg
let tv = -v(vd_bias)/v(vd)

* CURRENT INJECTION
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1 100meg
let ti = -i(vprobe)/(1 + i(vprobe))

* TIAN LOOP GAIN
* The loop is positive, so T sits near -180 degrees and only its magnitude is judged.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(t)
let points = length(loop_db)

* PEAK
let peak_db = loop_db[0]
let peak_f = real(frequency[0])
let k = 1
while k < points
  if loop_db[k] > peak_db
    let peak_db = loop_db[k]
    let peak_f = real(frequency[k])
  end
  let k = k + 1
end

if points > 1
  let margin = -peak_db
  echo "gain_margin_db = $&margin"
  echo "peak_hz = $&peak_f"
end
.endc
.end
