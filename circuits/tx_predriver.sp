.subckt tx_predriver in pu_n pd vdd vss
N1n inb in vss vss nmos_lvt l=21n nfin=2 $ light load on the mux, fan-out of 4 into both second stages
N1p inb in vdd vdd pmos_lvt l=21n nfin=3 $ light load on the mux, fan-out of 4 into both second stages

N2un up inb vss vss nmos_lvt l=21n nfin=3 $ fan-out of about 5 into the pu_n stage
N2up up inb vdd vdd pmos_lvt l=21n nfin=6 $ wider than fan-out asks, so the pad rise delay matches the fall
N3un pu_n up vss vss nmos_lvt l=21n nfin=16 $ pull-up fully on within a bit at ss, or an isolated one falls short
N3up pu_n up vdd vdd pmos_lvt l=21n nfin=32 $ fast pu_n rise lets go of the pad before the pull-down turns on

N2dn dn inb vss vss nmos_lvt l=21n nfin=5 $ fan-out of about 5, wide enough to match pad fall delay to rise
N2dp dn inb vdd vdd pmos_lvt l=21n nfin=4 $ fan-out of about 5 into the pd stage
N3dn pd dn vss vss nmos_lvt l=21n nfin=20 $ fast pd fall lets go of the pad before the pull-up turns on
N3dp pd dn vdd vdd pmos_lvt l=21n nfin=16 $ slow pd rise sets the pad fall, 13 ps into 40 ohm at tt

Cinb inb vss {cwire}
Cup up vss {cwire}
Cdn dn vss {cwire}
Cpu_n pu_n vss {cwire}
Cpd pd vss {cwire}
.ends tx_predriver
