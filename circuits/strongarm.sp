.subckt strongarm ck inp inn t0 t1 t2 t3 t4 t5 outp outn vdd vss

* input pair and clocked tail
Ntail tail ck vss vss nmos_lvt l=21n nfin=28 $ small drop at 0.55 x vddq, limits the pair overdrive at vddq
Ninp drainp inp tail vss nmos_lvt l=21n nfin=64 $ node capacitance for about 3 mv a trim unit at tt
Ninn drainn inn tail vss nmos_lvt l=21n nfin=64 $ matches ninp

* regeneration
Nlatn outn outp drainp vss nmos_lvt l=21n nfin=18 $ regeneration gm against the output load
Nlatp outp outn drainn vss nmos_lvt l=21n nfin=18 $ matches nlatn
Nloadn outn outp vdd vdd pmos_lvt l=21n nfin=10 $ restores the winning output to vdd
Nloadp outp outn vdd vdd pmos_lvt l=21n nfin=10 $ matches nloadn

* precharge
Nprep outp ck vdd vdd pmos_lvt l=21n nfin=8 $ resets the output well within the low half cycle at ss
Npren outn ck vdd vdd pmos_lvt l=21n nfin=8 $ matches nprep
Npredp drainp ck vdd vdd pmos_lvt l=21n nfin=8 $ resets the integration node so no decision is remembered
Npredn drainn ck vdd vdd pmos_lvt l=21n nfin=8 $ matches npredp

* trim sign
Nsignp t5b t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nsignn t5b t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum

* trim, a positive code loads drainp and a negative one drainn
Xtrimp drainp t5 t5b t0 t1 t2 t3 t4 vdd vss trim_weights
Xtrimn drainn t5b t5 t0 t1 t2 t3 t4 vdd vss trim_weights

* wire load
Cwiretail tail vss {cwire}
Cwiredrainp drainp vss {cwire}
Cwiredrainn drainn vss {cwire}
Cwireoutp outp vss {cwire}
Cwireoutn outn vss {cwire}
Cwiret5b t5b vss {cwire}

.ends strongarm
