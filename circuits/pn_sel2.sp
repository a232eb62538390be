.subckt pn_sel2 a ab b bb s sb y yb vdd vss

* triode loads
Nloady y vss vdd vdd pmos_lvt l=21n nfin=1 $ one fin keeps the low level under 0.1 v, rise about 8 ps at ss
Nloadyb yb vss vdd vdd pmos_lvt l=21n nfin=1 $ matches nloady

* a side, on while s is high
Nay yb a taila vss nmos_lvt l=21n nfin=4 $ with the tail, four times the load, so the low level stays under 0.1 v
Naby y ab taila vss nmos_lvt l=21n nfin=4 $ matches nay
Ntaila taila s vss vss nmos_lvt l=21n nfin=6 $ wide so the late data input sees little source drop

* b side, on while sb is high
Nby yb b tailb vss nmos_lvt l=21n nfin=4 $ matches nay
Nbby y bb tailb vss nmos_lvt l=21n nfin=4 $ matches nay
Ntailb tailb sb vss vss nmos_lvt l=21n nfin=6 $ matches ntaila

* wire load
Cy y vss {cwire}
Cyb yb vss {cwire}
Ctaila taila vss {cwire}
Ctailb tailb vss {cwire}

.ends pn_sel2
