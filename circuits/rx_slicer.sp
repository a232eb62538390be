.subckt rx_slicer ck dq ref cal t0 t1 t2 t3 t4 t5 q qb vdd vss

* cal select
Ncalbp calb cal vdd vdd pmos_lvt l=21n nfin=1 $ static control, minimum
Ncalbn calb cal vss vss nmos_lvt l=21n nfin=1 $ static control, minimum

* data and cal paths to the data input, equal switches
Ndatan dq calb inp vss nmos_lvt l=21n nfin=24 $ about 400 ohm with ndatap at tt
Ndatap dq cal inp vdd pmos_lvt l=21n nfin=24 $ carries the high common modes
Ncaln ref cal inp vss nmos_lvt l=21n nfin=24 $ same device as the data path
Ncalp ref calb inp vdd pmos_lvt l=21n nfin=24 $ same device as the data path

* reference path, always on
Nrefn ref vdd inn vss nmos_lvt l=21n nfin=24 $ matches the data path impedance
Nrefp ref vss inn vdd pmos_lvt l=21n nfin=24 $ matches the data path impedance

Xsense ck inp inn t0 t1 t2 t3 t4 t5 outp outn vdd vss strongarm
Xhold outn outp q qb vdd vss pn_srlatch

* wire load
Ccalb calb vss {cwire}
Cinp inp vss {cwire}
Cinn inn vss {cwire}

.ends rx_slicer
