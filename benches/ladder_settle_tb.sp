vref ladder settling after a 30-code step

vsupply vdd 0 {vdd}
vsupplyq vddq 0 {vddq}

* code_p 17 -> 47 at 20 ns and back at 120 ns, code_n held at 33
* the first changing bit also carries time points 20 ps apart for 0.3 ns after
* each edge, because longer steps across a decoder edge stall the solver
vcp0 cps0 0 {vdd}
vcp1 cps1 0 pwl(
+ 0 0 20n 0 20.010n {vdd} 20.020n {vdd} 20.040n {vdd} 20.060n {vdd} 20.080n {vdd} 20.100n {vdd} 20.120n {vdd}
+ 20.140n {vdd} 20.160n {vdd} 20.180n {vdd} 20.200n {vdd} 20.220n {vdd} 20.240n {vdd} 20.260n {vdd}
+ 20.280n {vdd} 20.300n {vdd} 120n {vdd} 120.010n 0 120.020n 0 120.040n 0 120.060n 0 120.080n 0 120.100n 0
+ 120.120n 0 120.140n 0 120.160n 0 120.180n 0 120.200n 0 120.220n 0 120.240n 0 120.260n 0 120.280n 0 120.300n 0)
vcp2 cps2 0 pwl(
+ 0 0 20n 0 20.010n {vdd} 120n {vdd} 120.010n 0)
vcp3 cps3 0 pwl(
+ 0 0 20n 0 20.010n {vdd} 120n {vdd} 120.010n 0)
vcp4 cps4 0 pwl(
+ 0 {vdd} 20n {vdd} 20.010n 0 120n 0 120.010n {vdd})
vcp5 cps5 0 pwl(
+ 0 0 20n 0 20.010n {vdd} 120n {vdd} 120.010n 0)
vcp6 cps6 0 0
vcn0 cns0 0 {vdd}
vcn1 cns1 0 0
vcn2 cns2 0 0
vcn3 cns3 0 0
vcn4 cns4 0 0
vcn5 cns5 0 {vdd}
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
tran 0.5n 220n

meas tran low find v(vrefp) at=19n
meas tran high find v(vrefp) at=119n
meas tran back find v(vrefp) at=219n
let swing = high - low
let step_size = swing/30
let rise63 = low + 0.632*swing
let fall63 = high - 0.632*(high - back)
let rise_band = high - step_size/2
let fall_band = back + step_size/2
meas tran t_rise63 when v(vrefp)=rise63 rise=1 from=20n
meas tran t_fall63 when v(vrefp)=fall63 fall=1 from=120n
meas tran t_rise_in when v(vrefp)=rise_band rise=last from=20n to=119n
meas tran t_fall_in when v(vrefp)=fall_band fall=last from=120n to=219n

* time constant from the 63 % point, settling to half a step, worse edge of the two
let tau_rise = t_rise63 - 20n
let tau_fall = t_fall63 - 120n
let settle_rise = t_rise_in - 20n
let settle_fall = t_fall_in - 120n
let settle_tau_ns = 1e9*max(tau_rise, tau_fall)
let settle_30_codes_ns = 1e9*max(settle_rise, settle_fall)
let step_mv = 1000*step_size
echo "settle_tau_ns = $&settle_tau_ns"
echo "settle_30_codes_ns = $&settle_30_codes_ns"
echo "step_mv = $&step_mv"
.endc

.end
