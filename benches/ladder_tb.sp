vref ladder code sweep

vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}

* code sources, held at 0 until the control block writes the sweep
vcp0 cps0 0 0
vcp1 cps1 0 0
vcp2 cps2 0 0
vcp3 cps3 0 0
vcp4 cps4 0 0
vcp5 cps5 0 0
vcp6 cps6 0 0
vcn0 cns0 0 0
vcn1 cns1 0 0
vcn2 cns2 0 0
vcn3 cns3 0 0
vcn4 cns4 0 0
vcn5 cns5 0 0
vcn6 cns6 0 0

* codes through 1 kohm
rcp0 cps0 cp0 {1k*res_scale}
rcp1 cps1 cp1 {1k*res_scale}
rcp2 cps2 cp2 {1k*res_scale}
rcp3 cps3 cp3 {1k*res_scale}
rcp4 cps4 cp4 {1k*res_scale}
rcp5 cps5 cp5 {1k*res_scale}
rcp6 cps6 cp6 {1k*res_scale}
rcn0 cns0 cn0 {1k*res_scale}
rcn1 cns1 cn1 {1k*res_scale}
rcn2 cns2 cn2 {1k*res_scale}
rcn3 cns3 cn3 {1k*res_scale}
rcn4 cns4 cn4 {1k*res_scale}
rcn5 cns5 cn5 {1k*res_scale}
rcn6 cns6 cn6 {1k*res_scale}

xladder cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vrefp vrefn vdd vddq 0 vref_ladder

* four slicer reference inputs on each line
cslicersp vrefp 0 {12f*cap_scale}
cslicersn vrefn 0 {12f*cap_scale}

.control
* both codes count up from 0 to 127, one code every 60 ns, with 10 ps edges
let supply = @vsupply[dc]
let period = 60n
let codes = 128
let stop = codes*period

* every edge carries time points 20 ps apart for 0.3 ns after it, because
* longer steps across a decoder switching stop the solver (timestep too small)
let offsets = vector(17)*20p - 20p
let offsets[0] = 0
let offsets[1] = 10p
let points = length(offsets)

* waveforms as time and level pairs, code 0 from the start
let size = 2*(1 + (codes - 1)*points)
let wave0 = vector(size)*0
let wave1 = vector(size)*0
let wave2 = vector(size)*0
let wave3 = vector(size)*0
let wave4 = vector(size)*0
let wave5 = vector(size)*0
let wave6 = vector(size)*0
let code = 1
while code < codes
  let point = 0
  while point < points
    let at = 2*(1 + (code - 1)*points + point)
    let held = code - (point eq 0)
    let wave0[at] = code*period + offsets[point]
    let wave0[at + 1] = supply*(held % 2)
    let wave1[at] = wave0[at]
    let wave1[at + 1] = supply*(floor(held/2) % 2)
    let wave2[at] = wave0[at]
    let wave2[at + 1] = supply*(floor(held/4) % 2)
    let wave3[at] = wave0[at]
    let wave3[at + 1] = supply*(floor(held/8) % 2)
    let wave4[at] = wave0[at]
    let wave4[at + 1] = supply*(floor(held/16) % 2)
    let wave5[at] = wave0[at]
    let wave5[at + 1] = supply*(floor(held/32) % 2)
    let wave6[at] = wave0[at]
    let wave6[at + 1] = supply*(floor(held/64) % 2)
    let point = point + 1
  end
  let code = code + 1
end
alter @vcp0[pwl] = wave0
alter @vcp1[pwl] = wave1
alter @vcp2[pwl] = wave2
alter @vcp3[pwl] = wave3
alter @vcp4[pwl] = wave4
alter @vcp5[pwl] = wave5
alter @vcp6[pwl] = wave6
alter @vcn0[pwl] = wave0
alter @vcn1[pwl] = wave1
alter @vcn2[pwl] = wave2
alter @vcn3[pwl] = wave3
alter @vcn4[pwl] = wave4
alter @vcn5[pwl] = wave5
alter @vcn6[pwl] = wave6

tran 5n $&stop

* the run must reach the last code
let reached = time[length(time) - 1]
if reached < stop - 1n
  echo "ladder: the transient stopped at $&reached s"
  quit 1
end

* sample each code 1 ns before the next edge; a failed meas keeps its old value, so reset it first
let levelp = vector(codes)
let leveln = vector(codes)
let code = 0
while code < codes
  let sample = (code + 1)*period - 1n
  let onp = -1
  let onn = -1
  meas tran onp find v(vrefp) at=$&sample
  meas tran onn find v(vrefn) at=$&sample
  if onp < 0 or onn < 0
    echo "ladder: no level at code $&code"
    quit 1
  end
  let levelp[code] = onp
  let leveln[code] = onn
  let code = code + 1
end

let stepp = levelp[1,127] - levelp[0,126]
let stepn = leveln[1,127] - leveln[0,126]
let max_step_mv = 1000*max(vecmax(stepp), vecmax(stepn))
let min_step_mv = 1000*min(vecmin(stepp), vecmin(stepn))
let nonmonotonic_steps = mean(stepp lt 0)*length(stepp) + mean(stepn lt 0)*length(stepn)

* h1 around vref = 0.75 vddq, limited by the nearer end of each line
let vref = 0.75*v(vddq)[0]
let reachp = min(vecmax(levelp) - vref, vref - vecmin(levelp))
let reachn = min(vecmax(leveln) - vref, vref - vecmin(leveln))
let h1_range_mv = 1000*min(reachp, reachn)

let bottom_v = levelp[0]
let top_v = levelp[127]
echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "h1_range_mv = $&h1_range_mv"
echo "bottom_v = $&bottom_v"
echo "top_v = $&top_v"
.endc

.end
