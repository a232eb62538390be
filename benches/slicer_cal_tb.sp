slicer offset calibration in cal mode, offset then measured in data mode

* the trim units float while off, so the cold fast op point needs a shunt
.option rshunt=1e9

Vsupply vdd 0 {vdd}

* clock at 4 ghz, rising edges at 40 ps + k x 250 ps
Vck cksource 0 PULSE(0 {vdd} 40p 10p 10p 115p 250p)
Rck cksource ck {40*res_scale}

* data input as at the pad, reference line with its decoupling
Vdq dqsource 0 {0.75*vddq}
Rdq dqsource dq {20*res_scale}
Cdq dq 0 {180f*cap_scale}
Vref refsource 0 {0.75*vddq}
Rref refsource ref {5k*res_scale}
Cref ref 0 {1p*cap_scale}

* trim code and cal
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
Vcal calsource 0 0
Rcal calsource cal {1k*res_scale}

Xslicer ck dq ref cal t0 t1 t2 t3 t4 t5 q qb vdd 0 rx_slicer

* selector gate (nfin 2) and wire on each output
Cgateq q 0 {0.15f*cap_scale}
Cgateqb qb 0 {0.15f*cap_scale}
Cwireq q 0 {0.5f*cap_scale}
Cwireqb qb 0 {0.5f*cap_scale}

.control
set noaskquit
op
let supply = v(vdd)
let level = v(ref)
set vs = "$&supply"
set vref = "$&level"
destroy all

* offset: +30 mv of delvtrand on the dq side input device (a lower threshold)
alter @n.xslicer.xsense.ninp[delvtrand] = 0.03

* raw offset in data mode at code 0, decided on the second edge
set low = -0.2
set high = 0.2
set steps = 0
while $steps < 10
  let middle = ($low + $high) / 2
  set mid = "$&middle"
  let level = $vref + $mid
  alter Vdq dc = $&level
  tran 1p 410p 0 1p
  let last = length(time) - 1
  let decision = v(q)[last] - v(qb)[last]
  if decision > 0
    set high = "$mid"
  else
    set low = "$mid"
  end
  destroy all
  let next = $steps + 1
  set steps = "$&next"
end
let raw = ($low + $high) / 2 * 1000
set raw_mv = "$&raw"

* calibration: one step per majority of 16 decisions until the decision toggles
alter Vcal dc = $vs
alter Vdq dc = $vref
set code = 0
set first = -1
set done = 0
set calsteps = 0
set calfail = 0
while $done < 1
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

  tran 1p 4040p 0 1p
  let half = $vs / 2
  set ones = 0
  set k = 0
  while $k < 16
    let sample = 250e-12 + $k * 250e-12
    let qsample = -1
    meas tran qsample find v(q) at=$&sample
    if qsample < -0.5
      echo "error: q not read at $&sample"
      quit 1
    end
    if qsample > half
      let n = $ones + 1
      set ones = "$&n"
    end
    let n = $k + 1
    set k = "$&n"
  end
  let majority = 0
  if $ones > 8
    let majority = 1
  end
  set majority = "$&majority"
  echo "code $code: $ones ones of 16"
  destroy all

  let n = $calsteps + 1
  set calsteps = "$&n"
  if $first < 0
    set first = "$majority"
  end
  if $majority = $first
    * a 1 means the threshold is below the reference, so raise it
    if $first > 0
      let n = $code + 1
    else
      let n = $code - 1
    end
    if abs(n) > 31
      set calfail = 1
      set done = 1
    else
      set code = "$&n"
    end
  else
    set done = 1
  end
end

* residual offset in data mode at the code found
alter Vcal dc = 0
set low = -0.2
set high = 0.2
set steps = 0
while $steps < 10
  let middle = ($low + $high) / 2
  set mid = "$&middle"
  let level = $vref + $mid
  alter Vdq dc = $&level
  tran 1p 410p 0 1p
  let last = length(time) - 1
  let decision = v(q)[last] - v(qb)[last]
  if decision > 0
    set high = "$mid"
  else
    set low = "$mid"
  end
  destroy all
  let next = $steps + 1
  set steps = "$&next"
end
let residual = ($low + $high) / 2 * 1000

echo "raw_offset_mv = $raw_mv"
echo "trim_code = $code"
echo "cal_steps = $calsteps"
echo "cal_failures = $calfail"
echo "residual_offset_mv = $&residual"
.endc

.end
