.subckt transfer_gate a b on onb vdd vss
Npass a on b vss nmos_lvt l=21n nfin=2 $ a few kohm, small against the 25k averaging resistors
Npassp a onb b vdd pmos_lvt l=21n nfin=2 $ carries the averages near half the supply with npass
.ends transfer_gate
