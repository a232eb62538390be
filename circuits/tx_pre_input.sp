.subckt tx_pre_input in out vdd vss
Nn out in vss vss nmos_lvt l=21n nfin=2 $ as n1n of tx_predriver, so yb carries the load that y carries
Np out in vdd vdd pmos_lvt l=21n nfin=3 $ as n1p of tx_predriver, so yb carries the load that y carries
Cout out vss {cwire}
.ends tx_pre_input
