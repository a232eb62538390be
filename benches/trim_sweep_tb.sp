slicer threshold against trim code, all 63 codes, reference at 0.75 x vddq

* the trim units float while off, so the cold fast op point needs a shunt
.option rshunt=1e9

Vsupply vdd 0 {vdd}
Vsupplyq vq 0 {vddq}

* clock, one rising edge at 10 ps
Vck cksource 0 PULSE(0 {vdd} 10p 10p 10p 115p 250p)
Rck cksource ck {40*res_scale}

* data input as at the pad, reference line with its decoupling
Vdq dqsource 0 {0.75*vddq}
Rdq dqsource dq {20*res_scale}
Cdq dq 0 {180f*cap_scale}
Vref refsource 0 {0.75*vddq}
Rref refsource ref {500*res_scale}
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

set first = 1
set previous = 0
set lowest = 0
set nonmonotonic = 0
set largest = 0
set smallest = 1000
set bottom = 0

foreach code -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 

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

    * bracket from the previous code, wide for the first
    if $first > 0
      set low = -0.4
      set high = 0.4
      set count = 12
    else
      let l = $previous - 0.004
      let h = $previous + 0.012
      set low = "$&l"
      set high = "$&h"
      set count = 6
    end

    * bisection on the first decision after the op point, again from a wide
    * bracket if the threshold lands on an end of the narrow one
    set tries = 0
    while $tries < 2
      set start_low = "$low"
      set start_high = "$high"
      set steps = 0
      while $steps < $count
        let middle = ($low + $high) / 2
        set mid = "$&middle"
        let level = $vref + $mid
        alter Vdq dc = $&level
        tran 1p 130p 0 1p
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
      let threshold = ($low + $high) / 2
      let at_edge = 0
      if $low = $start_low
        let at_edge = 1
      end
      if $high = $start_high
        let at_edge = 1
      end
      let next_try = 2
      if at_edge > 0
        if $tries < 1
          if $first < 1
            set low = -0.4
            set high = 0.4
            set count = 12
            let next_try = 1
          end
        end
      end
      set tries = "$&next_try"
    end
    let threshold_mv = threshold * 1000
    echo "code $code: threshold $&threshold_mv mV"
    if $code = 0
      set plus_zero = "$&threshold"
    end

    * steps against the previous code
    if $first > 0
      set bottom = "$&threshold"
    else
      let stepsize = (threshold - $previous) * 1000
      if stepsize <= 0
        let n = $nonmonotonic + 1
        set nonmonotonic = "$&n"
      end
      if stepsize > $largest
        set largest = "$&stepsize"
      end
      if stepsize < $smallest
        set smallest = "$&stepsize"
      end
    end
    set previous = "$&threshold"
    set first = 0
end

* negative zero, sign set and magnitude 0, against the positive zero
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = $vs
let l = $plus_zero - 0.008
let h = $plus_zero + 0.008
set low = "$&l"
set high = "$&h"
set steps = 0
while $steps < 8
  let middle = ($low + $high) / 2
  set mid = "$&middle"
  let level = $vref + $mid
  alter Vdq dc = $&level
  tran 1p 130p 0 1p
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
let minus_zero = ($low + $high) / 2
let split = abs(minus_zero - $plus_zero) * 1000
let minus_zero_mv = minus_zero * 1000
echo "code -0: threshold $&minus_zero_mv mV"

let range = ($previous - $bottom) * 1000
echo "trim_nonmonotonic_steps = $nonmonotonic"
echo "trim_max_step_mv = $largest"
echo "trim_min_step_mv = $smallest"
echo "trim_range_mv = $&range"
echo "trim_zero_split_mv = $&split"
.endc

.end
