.subckt tx_mux4to1 q0 q1 q2 q3 ck0 ck90 ck180 ck270 y yb vdd vss

* lane complements
Ninv0_n q0b q0 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv0_p q0b q0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv1_n q1b q1 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv1_p q1b q1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv2_n q2b q2 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv2_p q2b q2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv3_n q3b q3 vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one latch input
Ninv3_p q3b q3 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one latch input

* retime latches
* lane k is transparent while ck((k+2)*90) is high, so it is shut through its own window and the 62.5 ps after it
Xhold0 q0 q0b ck180 ck0 held0 held0b vdd vss pn_latch
Xhold1 q1 q1b ck270 ck90 held1 held1b vdd vss pn_latch
Xhold2 q2 q2b ck0 ck180 held2 held2b vdd vss pn_latch
Xhold3 q3 q3b ck90 ck270 held3 held3b vdd vss pn_latch

* output loads
Nload_y y vss vdd vdd pmos_lvt l=21n nfin=2 $ settles y within a bit at ss, low level 0.12 to 0.16 v over the corners
Nload_yb yb vss vdd vdd pmos_lvt l=21n nfin=2 $ matches the y load

* branches
* branch k conducts while ck(k*90) and ck((k+3)*90) are both high. The ck(k*90) switches sit on top, one a side,
* so that a shut branch keeps the flips of its retime latch off y and yb.
Nopen0_y y ck0 top0y vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nopen0_yb yb ck0 top0yb vss nmos_lvt l=21n nfin=8 $ matches the y side
Nsel0_y top0y held0b foot0 vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nsel0_yb top0yb held0 foot0 vss nmos_lvt l=21n nfin=8 $ matches the y side
Nclose0 foot0 ck270 vss vss nmos_lvt l=21n nfin=12 $ shared by both sides, so wider than the switches above
Nopen1_y y ck90 top1y vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nopen1_yb yb ck90 top1yb vss nmos_lvt l=21n nfin=8 $ matches the y side
Nsel1_y top1y held1b foot1 vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nsel1_yb top1yb held1 foot1 vss nmos_lvt l=21n nfin=8 $ matches the y side
Nclose1 foot1 ck0 vss vss nmos_lvt l=21n nfin=12 $ shared by both sides, so wider than the switches above
Nopen2_y y ck180 top2y vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nopen2_yb yb ck180 top2yb vss nmos_lvt l=21n nfin=8 $ matches the y side
Nsel2_y top2y held2b foot2 vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nsel2_yb top2yb held2 foot2 vss nmos_lvt l=21n nfin=8 $ matches the y side
Nclose2 foot2 ck90 vss vss nmos_lvt l=21n nfin=12 $ shared by both sides, so wider than the switches above
Nopen3_y y ck270 top3y vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nopen3_yb yb ck270 top3yb vss nmos_lvt l=21n nfin=8 $ matches the y side
Nsel3_y top3y held3b foot3 vss nmos_lvt l=21n nfin=8 $ eight fins, about 0.7 kohm of the 1.8 kohm stack
Nsel3_yb top3yb held3 foot3 vss nmos_lvt l=21n nfin=8 $ matches the y side
Nclose3 foot3 ck180 vss vss nmos_lvt l=21n nfin=12 $ shared by both sides, so wider than the switches above

Cq0b q0b vss {cwire}
Cq1b q1b vss {cwire}
Cq2b q2b vss {cwire}
Cq3b q3b vss {cwire}
Cheld0 held0 vss {cwire}
Cheld0b held0b vss {cwire}
Cheld1 held1 vss {cwire}
Cheld1b held1b vss {cwire}
Cheld2 held2 vss {cwire}
Cheld2b held2b vss {cwire}
Cheld3 held3 vss {cwire}
Cheld3b held3b vss {cwire}
Ctop0y top0y vss {cwire}
Ctop0yb top0yb vss {cwire}
Cfoot0 foot0 vss {cwire}
Ctop1y top1y vss {cwire}
Ctop1yb top1yb vss {cwire}
Cfoot1 foot1 vss {cwire}
Ctop2y top2y vss {cwire}
Ctop2yb top2yb vss {cwire}
Cfoot2 foot2 vss {cwire}
Ctop3y top3y vss {cwire}
Ctop3yb top3yb vss {cwire}
Cfoot3 foot3 vss {cwire}
Cy y vss {cwire}
Cyb yb vss {cwire}
.ends tx_mux4to1
