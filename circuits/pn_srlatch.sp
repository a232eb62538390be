.subckt pn_srlatch s r q qb vdd vss

* input inverters, the strongarm outputs fall to set and reset
Nsetup set s vdd vdd pmos_lvt l=21n nfin=1 $ weak, so the losing output must dip under about 0.45 x vdd to disturb the latch
Nsetdown set s vss vss nmos_lvt l=21n nfin=2 $ strong, holds set low while the losing output dips
Nresetup reset r vdd vdd pmos_lvt l=21n nfin=1 $ matches nsetup
Nresetdown reset r vss vss nmos_lvt l=21n nfin=2 $ matches nsetdown

* latch
Nloadq q vss vdd vdd pmos_lvt l=21n nfin=1 $ triode load, about 25 ua at ss
Nresetq q reset vss vss nmos_lvt l=21n nfin=4 $ pulls q under 0.1 v against the load
Nholdq q qb vss vss nmos_lvt l=21n nfin=4 $ matches nresetq
Nloadqb qb vss vdd vdd pmos_lvt l=21n nfin=1 $ matches nloadq
Nsetqb qb set vss vss nmos_lvt l=21n nfin=4 $ matches nresetq
Nholdqb qb q vss vss nmos_lvt l=21n nfin=4 $ matches nresetq

* wire load
Cwireset set vss {cwire}
Cwirereset reset vss {cwire}
Cwireq q vss {cwire}
Cwireqb qb vss {cwire}

.ends pn_srlatch
