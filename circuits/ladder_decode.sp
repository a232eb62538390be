.subckt ladder_decode bit0 bit1 bit2 bit3 bit4 bit5 bit6 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b bit2_b bit3_b bit4_b bit5_b bit6_b vdd vss

* code complements
Ninv0_p bit0_b bit0 vdd vdd pmos_lvt l=21n nfin=2 $ two fins: feeds the pass gates of two select lines
Ninv0_n bit0_b bit0 vss vss nmos_lvt l=21n nfin=2 $ matches ninv0_p
Ninv1_p bit1_b bit1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives only gates
Ninv1_n bit1_b bit1 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives only gates
Ninv2_p bit2_b bit2 vdd vdd pmos_lvt l=21n nfin=2 $ two fins: up to 16 switch gates of 32 fins a line
Ninv2_n bit2_b bit2 vss vss nmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv3_p bit3_b bit3 vdd vdd pmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv3_n bit3_b bit3 vss vss nmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv4_p bit4_b bit4 vdd vdd pmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv4_n bit4_b bit4 vss vss nmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv5_p bit5_b bit5 vdd vdd pmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv5_n bit5_b bit5 vss vss nmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv6_p bit6_b bit6 vdd vdd pmos_lvt l=21n nfin=2 $ matches ninv2_p
Ninv6_n bit6_b bit6 vss vss nmos_lvt l=21n nfin=2 $ matches ninv2_p

* tap selects within a quad, low while chosen
* pass-gate nands, because a series stack leaves a node floating on leakage, which stops the operating point when cold
Npass0_n bit0 bit1_b sel0_b vss nmos_lvt l=21n nfin=2 $ two fins: each select line carries 24 switch gates
Npass0_p bit0 bit1 sel0_b vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Nhold0 sel0_b bit1_b vdd vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Npass1_n bit0_b bit1_b sel1_b vss nmos_lvt l=21n nfin=2 $ matches npass0_n
Npass1_p bit0_b bit1 sel1_b vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Nhold1 sel1_b bit1_b vdd vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Npass2_n bit0 bit1 sel2_b vss nmos_lvt l=21n nfin=2 $ matches npass0_n
Npass2_p bit0 bit1_b sel2_b vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Nhold2 sel2_b bit1 vdd vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Npass3_n bit0_b bit1 sel3_b vss nmos_lvt l=21n nfin=2 $ matches npass0_n
Npass3_p bit0_b bit1_b sel3_b vdd pmos_lvt l=21n nfin=2 $ matches npass0_n
Nhold3 sel3_b bit1 vdd vdd pmos_lvt l=21n nfin=2 $ matches npass0_n

* the same selects high while chosen, for the nmos taps
Nhigh0_p sel0 sel0_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, eight switch gates a line
Nhigh0_n sel0 sel0_b vss vss nmos_lvt l=21n nfin=1 $ minimum, eight switch gates a line
Nhigh1_p sel1 sel1_b vdd vdd pmos_lvt l=21n nfin=1 $ matches nhigh0_p
Nhigh1_n sel1 sel1_b vss vss nmos_lvt l=21n nfin=1 $ matches nhigh0_n
Nhigh2_p sel2 sel2_b vdd vdd pmos_lvt l=21n nfin=1 $ matches nhigh0_p
Nhigh2_n sel2 sel2_b vss vss nmos_lvt l=21n nfin=1 $ matches nhigh0_n
Nhigh3_p sel3 sel3_b vdd vdd pmos_lvt l=21n nfin=1 $ matches nhigh0_p
Nhigh3_n sel3 sel3_b vss vss nmos_lvt l=21n nfin=1 $ matches nhigh0_n

* wire load, outputs included
Cbit0_b bit0_b vss {cwire}
Cbit1_b bit1_b vss {cwire}
Cbit2_b bit2_b vss {cwire}
Cbit3_b bit3_b vss {cwire}
Cbit4_b bit4_b vss {cwire}
Cbit5_b bit5_b vss {cwire}
Cbit6_b bit6_b vss {cwire}
Csel0_b sel0_b vss {cwire}
Csel1_b sel1_b vss {cwire}
Csel2_b sel2_b vss {cwire}
Csel3_b sel3_b vss {cwire}
Csel0 sel0 vss {cwire}
Csel1 sel1 vss {cwire}
Csel2 sel2 vss {cwire}
Csel3 sel3 vss {cwire}

.ends ladder_decode
