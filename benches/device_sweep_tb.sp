lvt drain current, cold against hot at the slow corner

* runs at the ss corner only, with the temperature set in the control block

vdrainn drainn 0 0.665
vgaten gaten 0 0.33
Nsweepn drainn gaten 0 0 nmos_lvt l=21n nfin=1

vsourcep sourcep 0 0.665
vgatep sourcep gatep 0.33
Nsweepp 0 gatep sourcep sourcep pmos_lvt l=21n nfin=1

.control
* nmos cold, nmos hot, pmos cold, pmos hot, four gate drives each
* the sources read the drain current as negative, hence the minus
let drain_ua = vector(16)

option temp=-40
dc vgaten 0.3 0.7 0.005
meas dc n_cold_330 find i(vdrainn) at=0.33
let drain_ua[0] = -1e6*n_cold_330
meas dc n_cold_400 find i(vdrainn) at=0.4
let drain_ua[1] = -1e6*n_cold_400
meas dc n_cold_500 find i(vdrainn) at=0.5
let drain_ua[2] = -1e6*n_cold_500
meas dc n_cold_665 find i(vdrainn) at=0.665
let drain_ua[3] = -1e6*n_cold_665
dc vgatep 0.3 0.7 0.005
meas dc p_cold_330 find i(vsourcep) at=0.33
let drain_ua[8] = -1e6*p_cold_330
meas dc p_cold_400 find i(vsourcep) at=0.4
let drain_ua[9] = -1e6*p_cold_400
meas dc p_cold_500 find i(vsourcep) at=0.5
let drain_ua[10] = -1e6*p_cold_500
meas dc p_cold_665 find i(vsourcep) at=0.665
let drain_ua[11] = -1e6*p_cold_665

option temp=125
dc vgaten 0.3 0.7 0.005
meas dc n_hot_330 find i(vdrainn) at=0.33
let drain_ua[4] = -1e6*n_hot_330
meas dc n_hot_400 find i(vdrainn) at=0.4
let drain_ua[5] = -1e6*n_hot_400
meas dc n_hot_500 find i(vdrainn) at=0.5
let drain_ua[6] = -1e6*n_hot_500
meas dc n_hot_665 find i(vdrainn) at=0.665
let drain_ua[7] = -1e6*n_hot_665
dc vgatep 0.3 0.7 0.005
meas dc p_hot_330 find i(vsourcep) at=0.33
let drain_ua[12] = -1e6*p_hot_330
meas dc p_hot_400 find i(vsourcep) at=0.4
let drain_ua[13] = -1e6*p_hot_400
meas dc p_hot_500 find i(vsourcep) at=0.5
let drain_ua[14] = -1e6*p_hot_500
meas dc p_hot_665 find i(vsourcep) at=0.665
let drain_ua[15] = -1e6*p_hot_665

* figures
let cold = drain_ua[0]
let hot = drain_ua[4]
let ratio = hot/cold
echo "nmos_id_cold_330mv_ua = $&cold"
echo "nmos_id_hot_330mv_ua = $&hot"
echo "nmos_hot_over_cold_330mv = $&ratio"
let cold = drain_ua[1]
let hot = drain_ua[5]
let ratio = hot/cold
echo "nmos_id_cold_400mv_ua = $&cold"
echo "nmos_id_hot_400mv_ua = $&hot"
echo "nmos_hot_over_cold_400mv = $&ratio"
let cold = drain_ua[2]
let hot = drain_ua[6]
let ratio = hot/cold
echo "nmos_id_cold_500mv_ua = $&cold"
echo "nmos_id_hot_500mv_ua = $&hot"
echo "nmos_hot_over_cold_500mv = $&ratio"
let cold = drain_ua[3]
let hot = drain_ua[7]
let ratio = hot/cold
echo "nmos_id_cold_665mv_ua = $&cold"
echo "nmos_id_hot_665mv_ua = $&hot"
echo "nmos_hot_over_cold_665mv = $&ratio"
let cold = drain_ua[8]
let hot = drain_ua[12]
let ratio = hot/cold
echo "pmos_id_cold_330mv_ua = $&cold"
echo "pmos_id_hot_330mv_ua = $&hot"
echo "pmos_hot_over_cold_330mv = $&ratio"
let cold = drain_ua[9]
let hot = drain_ua[13]
let ratio = hot/cold
echo "pmos_id_cold_400mv_ua = $&cold"
echo "pmos_id_hot_400mv_ua = $&hot"
echo "pmos_hot_over_cold_400mv = $&ratio"
let cold = drain_ua[10]
let hot = drain_ua[14]
let ratio = hot/cold
echo "pmos_id_cold_500mv_ua = $&cold"
echo "pmos_id_hot_500mv_ua = $&hot"
echo "pmos_hot_over_cold_500mv = $&ratio"
let cold = drain_ua[11]
let hot = drain_ua[15]
let ratio = hot/cold
echo "pmos_id_cold_665mv_ua = $&cold"
echo "pmos_id_hot_665mv_ua = $&hot"
echo "pmos_hot_over_cold_665mv = $&ratio"
.endc

.end
