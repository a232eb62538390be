.subckt rx_dfe sp0 sp0b sp1 sp1b sp2 sp2b sp3 sp3b sn0 sn0b sn1 sn1b sn2 sn2b sn3 sn3b force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd vss

* force code complements
Nforce0bp force0b force0 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nforce0bn force0b force0 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nforce1bp force1b force1 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nforce1bn force1b force1 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum

* lane k: force or the previous bit picks a slicer, the pn latch on phase k+1 breaks the selector ring,
* and the static latch on phase k+2 retimes the bit for the deserializer
Xforce0 force0 force0b q3 q3b force1 force1b sel0 sel0b vdd vss pn_sel2
Xpick0 sp0 sp0b sn0 sn0b sel0 sel0b dec0 dec0b vdd vss pn_sel2
Xhold0 dec0 dec0b ck90 ck270 q0 q0b vdd vss pn_latch
Xretime0 q0 ck180 ck0 d0 vdd vss cinv_latch

Xforce1 force0 force0b q0 q0b force1 force1b sel1 sel1b vdd vss pn_sel2
Xpick1 sp1 sp1b sn1 sn1b sel1 sel1b dec1 dec1b vdd vss pn_sel2
Xhold1 dec1 dec1b ck180 ck0 q1 q1b vdd vss pn_latch
Xretime1 q1 ck270 ck90 d1 vdd vss cinv_latch

Xforce2 force0 force0b q1 q1b force1 force1b sel2 sel2b vdd vss pn_sel2
Xpick2 sp2 sp2b sn2 sn2b sel2 sel2b dec2 dec2b vdd vss pn_sel2
Xhold2 dec2 dec2b ck270 ck90 q2 q2b vdd vss pn_latch
Xretime2 q2 ck0 ck180 d2 vdd vss cinv_latch

Xforce3 force0 force0b q2 q2b force1 force1b sel3 sel3b vdd vss pn_sel2
Xpick3 sp3 sp3b sn3 sn3b sel3 sel3b dec3 dec3b vdd vss pn_sel2
Xhold3 dec3 dec3b ck0 ck180 q3 q3b vdd vss pn_latch
Xretime3 q3 ck90 ck270 d3 vdd vss cinv_latch

* wire load, the cells carry their own
Cforce0b force0b vss {cwire}
Cforce1b force1b vss {cwire}

.ends rx_dfe
