.subckt delay_stage in out vdd vss
Nn out in vss vss nmos_lvt l=21n nfin=1 $ minimum, one gate delay and a minimum load on its input
Np out in vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one gate delay and a minimum load on its input
Cout out vss {cwire}
.ends delay_stage
