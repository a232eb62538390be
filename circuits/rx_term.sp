.subckt rx_term pad odt_en vddq vss
Nenn odt_n odt_en vss vss nmos_lvt l=21n nfin=2 $ static code, only has to hold the switch gate
Nenp odt_n odt_en vddq vddq pmos_lvt l=21n nfin=2 $ static code, only has to hold the switch gate
Nsw tap odt_n vddq vddq pmos_lvt l=21n nfin=780 $ 10 ohm at the 0.35 v zero level, a quarter of the 40 ohm
Rterm tap pad {30*res_scale} $ ideal share keeps the termination linear from 0.35 v to vddq
Codt odt_n vss {cwire}
Ctap tap vss {cwire}
.ends rx_term
