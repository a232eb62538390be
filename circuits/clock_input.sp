.subckt clock_input ck true complement vdd vss
Ncomplementn complement ck vss vss nmos_lvt l=21n nfin=4 $ all the deserializer puts on ck0, copied on the other phases; fan-out near 3.5
Ncomplementp complement ck vdd vdd pmos_lvt l=21n nfin=4 $ all the deserializer puts on ck0, copied on the other phases; fan-out near 3.5
Ntruen true complement vss vss nmos_lvt l=21n nfin=3 $ seven latches' clock gates, fan-out near 2
Ntruep true complement vdd vdd pmos_lvt l=21n nfin=3 $ seven latches' clock gates, fan-out near 2
Ccomplement complement vss {cwire}
Ctrue true vss {cwire}
.ends clock_input
