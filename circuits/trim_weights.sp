.subckt trim_weights node select selectb t0 t1 t2 t3 t4 vdd vss

* weight i is one switch of 2^i fins with 2^i units of capacitance and wire,
* so the weights stay binary whatever the wire load. an enable falls only while its bit
* is set and this side is selected, with the select line as its low rail. each enable
* carries 1 ff of decoupling a unit, because left to its minimum gates an upper enable
* follows the node and the major carries step twice as far

* weight 0
Nholdbit0 enable0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nholdside0 enable0 selectb vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenable0 enable0 t0 select vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitch0 node enable0 unit0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunit0 unit0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Cdecouple0 enable0 vss {1f*cap_scale} $ 1 ff a unit, holds the gates still

* weight 1
Nholdbit1 enable1 t1 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nholdside1 enable1 selectb vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenable1 enable1 t1 select vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitch1 node enable1 unit1 vdd pmos_lvt l=21n nfin=2 $ two units, pmos conducts while the node is near vdd
Cunit1 unit1 vss {0.08f*cap_scale} $ two units
Cdecouple1 enable1 vss {2f*cap_scale} $ 1 ff a unit, holds the gates still

* weight 2
Nholdbit2 enable2 t2 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nholdside2 enable2 selectb vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenable2 enable2 t2 select vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitch2 node enable2 unit2 vdd pmos_lvt l=21n nfin=4 $ four units, pmos conducts while the node is near vdd
Cunit2 unit2 vss {0.16f*cap_scale} $ four units
Cdecouple2 enable2 vss {4f*cap_scale} $ 1 ff a unit, holds the gates still

* weight 3
Nholdbit3 enable3 t3 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nholdside3 enable3 selectb vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenable3 enable3 t3 select vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitch3 node enable3 unit3 vdd pmos_lvt l=21n nfin=8 $ eight units, pmos conducts while the node is near vdd
Cunit3 unit3 vss {0.32f*cap_scale} $ eight units
Cdecouple3 enable3 vss {8f*cap_scale} $ 1 ff a unit, holds the gates still

* weight 4
Nholdbit4 enable4 t4 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nholdside4 enable4 selectb vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenable4 enable4 t4 select vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitch4 node enable4 unit4 vdd pmos_lvt l=21n nfin=16 $ sixteen units, pmos conducts while the node is near vdd
Cunit4 unit4 vss {0.64f*cap_scale} $ sixteen units
Cdecouple4 enable4 vss {16f*cap_scale} $ 1 ff a unit, holds the gates still

* wire load
Cwireenable0 enable0 vss {cwire}
Cwireenable1 enable1 vss {cwire}
Cwireenable2 enable2 vss {cwire}
Cwireenable3 enable3 vss {cwire}
Cwireenable4 enable4 vss {cwire}
Cwireunit0 unit0 vss {cwire}
Cwireunit1 unit1 vss {2*cwire}
Cwireunit2 unit2 vss {4*cwire}
Cwireunit3 unit3 vss {8*cwire}
Cwireunit4 unit4 vss {16*cwire}

.ends trim_weights
