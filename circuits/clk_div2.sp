.subckt clk_div2 ck8 ck8b i ib q qb vdd vss

* master, transparent while ck8 is high
Nmasterloadi i vss vdd vdd pmos_lvt l=21n nfin=3 $ triode load, 20 to 80 percent rise in about 7 ps at tt
Nmasterloadib ib vss vdd vdd pmos_lvt l=21n nfin=3 $ matches nmasterloadi
Nmastertracki ib qb mastertrack vss nmos_lvt l=21n nfin=9 $ with the clock device pulls the low level to about 0.1 v
Nmastertrackib i q mastertrack vss nmos_lvt l=21n nfin=9 $ matches nmastertracki
Nmasterck mastertrack ck8 vss vss nmos_lvt l=21n nfin=18 $ wide, small drop under the track pair
Nmasterholdi ib i masterhold vss nmos_lvt l=21n nfin=6 $ keeps the held low level under 0.2 v, clear of the buffer threshold
Nmasterholdib i ib masterhold vss nmos_lvt l=21n nfin=6 $ matches nmasterholdi
Nmasterckb masterhold ck8b vss vss nmos_lvt l=21n nfin=12 $ wide, small drop under the hold pair
Ci i vss {cwire}
Cib ib vss {cwire}
Cmastertrack mastertrack vss {cwire}
Cmasterhold masterhold vss {cwire}

* slave, transparent while ck8b is high
Nslaveloadq q vss vdd vdd pmos_lvt l=21n nfin=3 $ matches nmasterloadi
Nslaveloadqb qb vss vdd vdd pmos_lvt l=21n nfin=3 $ matches nmasterloadi
Nslavetrackq qb i slavetrack vss nmos_lvt l=21n nfin=9 $ matches nmastertracki
Nslavetrackqb q ib slavetrack vss nmos_lvt l=21n nfin=9 $ matches nmastertracki
Nslaveck slavetrack ck8b vss vss nmos_lvt l=21n nfin=18 $ matches nmasterck
Nslaveholdq qb q slavehold vss nmos_lvt l=21n nfin=6 $ matches nmasterholdi
Nslaveholdqb q qb slavehold vss nmos_lvt l=21n nfin=6 $ matches nmasterholdi
Nslaveckb slavehold ck8 vss vss nmos_lvt l=21n nfin=12 $ matches nmasterckb
Cq q vss {cwire}
Cqb qb vss {cwire}
Cslavetrack slavetrack vss {cwire}
Cslavehold slavehold vss {cwire}

* start-up
* without mismatch the divider can power up with i equal to ib and leave that state only on
* rounding error. a weak pull on ib breaks the tie and moves the ib edges by under 0.1 ps
Rstart ib vss {2meg*res_scale} $ weak enough to move the ib edges by under 0.1 ps

.ends clk_div2
