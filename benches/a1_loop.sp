Clavarn main loop gain, A1 with the gain network, broken at OUT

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
XA1 in inn a1_out vd vs pbias vdd 0 clavarn_a1
XA2 vs x aout x vdr nbias vdd 0 clavarn_a2
XFB in inn out vref setb_in 0 clavarn_fb
XBIAS ibias en test vref inn out x aout vdr vd vs pbias nbias setb setb_in vdd 0 clavarn_bias

* LOOP BREAK
* A1's output pin is on the driver side, and every other load on OUT is beyond the probe.
Vprobe a1_out out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* WIRE LOADS
XWIRES in inn vs out x aout vd vdr 0 clavarn_wires
.include block_wells.inc

Cload out 0 {cload}

.control
save v(a1_out) v(out) i(vprobe)

* VOLTAGE INJECTION
ac dec 100 1 100meg
let tv = -v(a1_out)/v(out)

* CURRENT INJECTION
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 1 100meg
let ti = -i(vprobe)/(1 + i(vprobe))

* TIAN LOOP GAIN
* T is the return ratio, positive at low frequency for negative feedback. The phase
* margin is the principal angle of -T, so it needs no unwrapped phase.
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(t)
let loop_deg = cph(t)*180/pi
let margin_deg = ph(-t)*180/pi
let logf = ln(real(frequency))
let points = length(loop_db)

* UNITY CROSSINGS
* Every downward crossing is checked, and the one with the least margin is reported.
let unity_found = 0
let pm = 1e3
let fu = 0
let k = 1
while k < points
  if loop_db[k] < 0
    if loop_db[k-1] >= 0
      let w = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
      let margin = margin_deg[k-1] + w*(margin_deg[k] - margin_deg[k-1])
      if margin < pm
        let pm = margin
        let fu = exp(logf[k-1] + w*(logf[k] - logf[k-1]))
      end
      let unity_found = 1
    end
  end
  let k = k + 1
end

* PHASE CROSSING
let phase_found = 0
let gain_margin = 0
let k = 1
while k < points
  if phase_found = 0
    if loop_deg[k] < -180
      if loop_deg[k-1] >= -180
        let w = (loop_deg[k-1] + 180)/(loop_deg[k-1] - loop_deg[k])
        let gain_margin = -(loop_db[k-1] + w*(loop_db[k] - loop_db[k-1]))
        let phase_found = 1
      end
    end
  end
  let k = k + 1
end

if unity_found > 0
  echo "phase_margin_deg = $&pm"
  echo "unity_hz = $&fu"
end
if phase_found > 0
  echo "gain_margin_db = $&gain_margin"
end
.endc
.end
