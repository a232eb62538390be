strongarm resolve time, 0.55 x vddq and vddq common mode, trim -31, 0 and +31

* the trim units float while off, so the cold fast op point needs a shunt
.option rshunt=1e9

Vsupply vdd 0 {vdd}
Vsupplyq vq 0 {vddq}

* clock, edges at 40 ps and 290 ps
Vck cksource 0 PULSE(0 {vdd} 40p 10p 10p 115p 250p)
Rck cksource ck {40*res_scale}

* inputs, rewritten before every run
Vinp inpsource 0 PWL(0 0.5 1n 0.5)
Vinn innsource 0 PWL(0 0.5 1n 0.5)
Rinp inpsource inp {40*res_scale}
Rinn innsource inn {40*res_scale}

* trim code
Vt0 t0source 0 0
Vt1 t1source 0 0
Vt2 t2source 0 0
Vt3 t3source 0 0
Vt4 t4source 0 0
Vt5 t5source 0 0
Rt0 t0source t0 {1k*res_scale}
Rt1 t1source t1 {1k*res_scale}
Rt2 t2source t2 {1k*res_scale}
Rt3 t3source t3 {1k*res_scale}
Rt4 t4source t4 {1k*res_scale}
Rt5 t5source t5 {1k*res_scale}

Xsense ck inp inn t0 t1 t2 t3 t4 t5 outp outn vdd 0 strongarm
Xhold outn outp q qb vdd 0 pn_srlatch

* selector gate (nfin 2) and wire on each latch output
Cgateq q 0 {0.15f*cap_scale}
Cgateqb qb 0 {0.15f*cap_scale}
Cwireq q 0 {0.5f*cap_scale}
Cwireqb qb 0 {0.5f*cap_scale}

.control
set noaskquit
op
let supply = v(vdd)
let supplyq = v(vq)
set vs = "$&supply"
set vsq = "$&supplyq"
set worst = 0
set latest = 0
set failures = 0

foreach cmfrac 0.55 1.0
  foreach code -31 0 31

    * code to sign and magnitude
    let magnitude = abs($code)
    let sign = 0
    if $code < 0
      let sign = $vs
    end
    let b0 = $vs * (magnitude % 2)
    let b1 = $vs * (floor(magnitude / 2) % 2)
    let b2 = $vs * (floor(magnitude / 4) % 2)
    let b3 = $vs * (floor(magnitude / 8) % 2)
    let b4 = $vs * (floor(magnitude / 16) % 2)
    alter Vt0 dc = $&b0
    alter Vt1 dc = $&b1
    alter Vt2 dc = $&b2
    alter Vt3 dc = $&b3
    alter Vt4 dc = $&b4
    alter Vt5 dc = $&sign
    let common = $cmfrac * $vsq
    set cm = "$&common"

    * threshold by bisection on the first decision
    set low = -0.25
    set high = 0.25
    set steps = 0
    while $steps < 10
      let middle = ($low + $high) / 2
      set mid = "$&middle"
      let pin = $cm + $mid / 2
      let nin = $cm - $mid / 2
      alter @Vinp[pwl] = [ 0 $&pin 1n $&pin ]
      alter @Vinn[pwl] = [ 0 $&nin 1n $&nin ]
      tran 1p 160p 0 1p
      let last = length(time) - 1
      let decision = v(outp)[last] - v(outn)[last]
      if decision > 0
        set high = "$mid"
      else
        set low = "$mid"
      end
      destroy all
      let count = $steps + 1
      set steps = "$&count"
    end
    let threshold = ($low + $high) / 2
    set vth = "$&threshold"

    * +-10 mv about the threshold, opposite decision in the first cycle
    foreach polarity 1 -1
      let before = $vth - $polarity * 0.05
      let after = $vth + $polarity * 0.01
      let pa = $cm + before / 2
      let pb = $cm + after / 2
      let na = $cm - before / 2
      let nb = $cm - after / 2
      alter @Vinp[pwl] = [ 0 $&pa 200p $&pa 210p $&pb 1n $&pb ]
      alter @Vinn[pwl] = [ 0 $&na 200p $&na 210p $&nb 1n $&nb ]
      tran 0.5p 410p 0 0.5p
      let half = $vs / 2
      let full = 0.9 * $vs
      let edge = -1
      let swing = -1
      meas tran edge when v(ck)=$&half rise=2
      let separation = $polarity * (v(outp) - v(outn))
      meas tran swing when separation=$&full td=280p rise=1
      let crossing = $polarity * (v(q) - v(qb))
      let latch = -1
      meas tran latch when crossing=0 td=280p rise=1
      let last = length(time) - 1
      let decision = v(q)[last] - v(qb)[last]
      let resolve = (swing - edge) * 1e12
      let decided = (latch - edge) * 1e12
      if latch < 0
        let decided = 1000
      end
      if swing < 0
        let resolve = 1000
        let fails = $failures + 1
        set failures = "$&fails"
      end
      if decision * $polarity < 0
        let resolve = 1000
        let fails = $failures + 1
        set failures = "$&fails"
      end
      let threshold_mv = $vth * 1000
      echo "cm $cmfrac x vddq, code $code, threshold $&threshold_mv mV, polarity $polarity: resolve $&resolve ps, q and qb cross $&decided ps"
      if resolve > $worst
        set worst = "$&resolve"
      end
      if decided > $latest
        set latest = "$&decided"
      end
      destroy all
    end
  end
end

echo "resolve_ps = $worst"
echo "decision_ps = $latest"
echo "resolve_failures = $failures"
.endc

.end
