.subckt and2 a b y yb vdd vss
Nnand_pa yb a vdd vdd pmos_lvt l=21n nfin=2 $ drives the inverter and sixteen one-fin latch gates
Nnand_pb yb b vdd vdd pmos_lvt l=21n nfin=2 $ matches nnand_pa
Nnand_na yb a stack vss nmos_lvt l=21n nfin=2 $ matches nnand_pa
Nnand_nb stack b vss vss nmos_lvt l=21n nfin=2 $ matches nnand_na

Ninv_n y yb vss vss nmos_lvt l=21n nfin=2 $ drives sixteen one-fin latch gates
Ninv_p y yb vdd vdd pmos_lvt l=21n nfin=2 $ matches ninv_n

Cstack stack vss {cwire}
Cyb yb vss {cwire}
Cy y vss {cwire}
.ends and2
