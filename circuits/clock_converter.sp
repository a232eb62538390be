.subckt clock_converter inp inn out vdd vss

* complementary self-biased pair
Noutn out inp sourcen vss nmos_lvt l=21n nfin=2 $ fast enough for 8 ghz at 0.4 to 0.46 v of common mode
Noutp out inp sourcep vdd pmos_lvt l=21n nfin=5 $ strong, because the common mode sits above mid supply and starves the pmos
Nbiasn bias inn sourcen vss nmos_lvt l=21n nfin=2 $ matches noutn
Nbiasp bias inn sourcep vdd pmos_lvt l=21n nfin=5 $ matches noutp
Ntailn sourcen bias vss vss nmos_lvt l=21n nfin=4 $ self-biased, so the pair keeps its current at either common mode extreme
Ntailp sourcep bias vdd vdd pmos_lvt l=21n nfin=4 $ self-biased, so the pair keeps its current at either common mode extreme

Cout out vss {cwire}
Cbias bias vss {cwire}
Csourcen sourcen vss {cwire}
Csourcep sourcep vss {cwire}
.ends clock_converter
