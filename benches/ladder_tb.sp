vref ladder code sweep

vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}

* both codes follow ladder_code, bit i through 1 kohm
.param ladder_code=0
vcp0 cps0 0 {vdd*(floor(ladder_code/1) - 2*floor(ladder_code/2))}
vcp1 cps1 0 {vdd*(floor(ladder_code/2) - 2*floor(ladder_code/4))}
vcp2 cps2 0 {vdd*(floor(ladder_code/4) - 2*floor(ladder_code/8))}
vcp3 cps3 0 {vdd*(floor(ladder_code/8) - 2*floor(ladder_code/16))}
vcp4 cps4 0 {vdd*(floor(ladder_code/16) - 2*floor(ladder_code/32))}
vcp5 cps5 0 {vdd*(floor(ladder_code/32) - 2*floor(ladder_code/64))}
vcp6 cps6 0 {vdd*(floor(ladder_code/64) - 2*floor(ladder_code/128))}
vcn0 cns0 0 {vdd*(floor(ladder_code/1) - 2*floor(ladder_code/2))}
vcn1 cns1 0 {vdd*(floor(ladder_code/2) - 2*floor(ladder_code/4))}
vcn2 cns2 0 {vdd*(floor(ladder_code/4) - 2*floor(ladder_code/8))}
vcn3 cns3 0 {vdd*(floor(ladder_code/8) - 2*floor(ladder_code/16))}
vcn4 cns4 0 {vdd*(floor(ladder_code/16) - 2*floor(ladder_code/32))}
vcn5 cns5 0 {vdd*(floor(ladder_code/32) - 2*floor(ladder_code/64))}
vcn6 cns6 0 {vdd*(floor(ladder_code/64) - 2*floor(ladder_code/128))}
rcp0 cps0 cp0 1k
rcp1 cps1 cp1 1k
rcp2 cps2 cp2 1k
rcp3 cps3 cp3 1k
rcp4 cps4 cp4 1k
rcp5 cps5 cp5 1k
rcp6 cps6 cp6 1k
rcn0 cns0 cn0 1k
rcn1 cns1 cn1 1k
rcn2 cns2 cn2 1k
rcn3 cns3 cn3 1k
rcn4 cns4 cn4 1k
rcn5 cns5 cn5 1k
rcn6 cns6 cn6 1k

xladder cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vrefp vrefn vdd vddq 0 vref_ladder

* four slicer reference inputs on each line
cslicersp vrefp 0 {12f*cap_scale}
cslicersn vrefn 0 {12f*cap_scale}

.control
let levelp = vector(128)
let leveln = vector(128)
let supply = vector(128)

* each code is solved from a fresh parse, because newton started from the
* previous code's solution can fail on these models, and plain newton from
* zero stalls, so the solver goes straight to gmin stepping
let code = 0
while code < 128
  alterparam ladder_code = $&code
  reset
  option noopiter gmin=1e-10
  op
  let levelp[code] = v(vrefp)
  let leveln[code] = v(vrefn)
  let supply[code] = v(vddq)
  destroy all
  let code = code + 1
end

let stepp = levelp[1,127] - levelp[0,126]
let stepn = leveln[1,127] - leveln[0,126]
let max_step_mv = 1000*max(vecmax(stepp), vecmax(stepn))
let min_step_mv = 1000*min(vecmin(stepp), vecmin(stepn))
let nonmonotonic_steps = mean(stepp lt 0)*length(stepp) + mean(stepn lt 0)*length(stepn)

* h1 around vref = 0.75 vddq, limited by the nearer end of each line
let vref = 0.75*supply[0]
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
