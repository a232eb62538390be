.subckt rx_dfe sp0 sp0b sp1 sp1b sp2 sp2b sp3 sp3b sn0 sn0b sn1 sn1b sn2 sn2b sn3 sn3b force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd vss

* force code complements
Nforce0bp force0b force0 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nforce0bn force0b force0 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nforce1bp force1b force1 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nforce1bn force1b force1 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum

* lane 0
Xforce0 force0 force0b q3 q3b force1 force1b sel0 sel0b vdd vss pn_sel2
Xpick0 sp0 sp0b sn0 sn0b sel0 sel0b dec0 dec0b vdd vss pn_sel2

* latch 0, transparent while ck90 is high, breaks the selector ring
Xhold0 dec0 dec0b ck90 ck270 q0 q0b vdd vss pn_latch

* static retime latch, transparent while ck180 is high
Nretp0 retp0 q0 vdd vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q0
Nretpc0 ret0 ck0 retp0 vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q0
Nretnc0 ret0 ck180 retn0 vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q0
Nretn0 retn0 q0 vss vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q0
Noutp0 d0 ret0 vdd vdd pmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Noutn0 d0 ret0 vss vss nmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Nfbp0 fbp0 d0 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret0
Nfbpc0 ret0 ck180 fbp0 vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret0
Nfbnc0 ret0 ck0 fbn0 vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret0
Nfbn0 fbn0 d0 vss vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret0

* lane 1
Xforce1 force0 force0b q0 q0b force1 force1b sel1 sel1b vdd vss pn_sel2
Xpick1 sp1 sp1b sn1 sn1b sel1 sel1b dec1 dec1b vdd vss pn_sel2

* latch 1, transparent while ck180 is high
Xhold1 dec1 dec1b ck180 ck0 q1 q1b vdd vss pn_latch

* static retime latch, transparent while ck270 is high
Nretp1 retp1 q1 vdd vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q1
Nretpc1 ret1 ck90 retp1 vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q1
Nretnc1 ret1 ck270 retn1 vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q1
Nretn1 retn1 q1 vss vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q1
Noutp1 d1 ret1 vdd vdd pmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Noutn1 d1 ret1 vss vss nmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Nfbp1 fbp1 d1 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret1
Nfbpc1 ret1 ck270 fbp1 vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret1
Nfbnc1 ret1 ck90 fbn1 vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret1
Nfbn1 fbn1 d1 vss vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret1

* lane 2
Xforce2 force0 force0b q1 q1b force1 force1b sel2 sel2b vdd vss pn_sel2
Xpick2 sp2 sp2b sn2 sn2b sel2 sel2b dec2 dec2b vdd vss pn_sel2

* latch 2, transparent while ck270 is high
Xhold2 dec2 dec2b ck270 ck90 q2 q2b vdd vss pn_latch

* static retime latch, transparent while ck0 is high
Nretp2 retp2 q2 vdd vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q2
Nretpc2 ret2 ck180 retp2 vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q2
Nretnc2 ret2 ck0 retn2 vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q2
Nretn2 retn2 q2 vss vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q2
Noutp2 d2 ret2 vdd vdd pmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Noutn2 d2 ret2 vss vss nmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Nfbp2 fbp2 d2 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret2
Nfbpc2 ret2 ck0 fbp2 vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret2
Nfbnc2 ret2 ck180 fbn2 vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret2
Nfbn2 fbn2 d2 vss vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret2

* lane 3
Xforce3 force0 force0b q2 q2b force1 force1b sel3 sel3b vdd vss pn_sel2
Xpick3 sp3 sp3b sn3 sn3b sel3 sel3b dec3 dec3b vdd vss pn_sel2

* latch 3, transparent while ck0 is high
Xhold3 dec3 dec3b ck0 ck180 q3 q3b vdd vss pn_latch

* static retime latch, transparent while ck90 is high
Nretp3 retp3 q3 vdd vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q3
Nretpc3 ret3 ck270 retp3 vdd pmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q3
Nretnc3 ret3 ck90 retn3 vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q3
Nretn3 retn3 q3 vss vss nmos_lvt l=21n nfin=1 $ clocked inverter, gate input keeps kickback off q3
Noutp3 d3 ret3 vdd vdd pmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Noutn3 d3 ret3 vss vss nmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Nfbp3 fbp3 d3 vdd vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret3
Nfbpc3 ret3 ck90 fbp3 vdd pmos_lvt l=21n nfin=1 $ feedback, only holds ret3
Nfbnc3 ret3 ck270 fbn3 vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret3
Nfbn3 fbn3 d3 vss vss nmos_lvt l=21n nfin=1 $ feedback, only holds ret3

* wire load, selector and latch outputs carry theirs inside pn_sel2 and pn_latch
Cforce0b force0b vss {cwire}
Cforce1b force1b vss {cwire}
Cretp0 retp0 vss {cwire}
Cretn0 retn0 vss {cwire}
Cret0 ret0 vss {cwire}
Cfbp0 fbp0 vss {cwire}
Cfbn0 fbn0 vss {cwire}
Cd0 d0 vss {cwire}
Cretp1 retp1 vss {cwire}
Cretn1 retn1 vss {cwire}
Cret1 ret1 vss {cwire}
Cfbp1 fbp1 vss {cwire}
Cfbn1 fbn1 vss {cwire}
Cd1 d1 vss {cwire}
Cretp2 retp2 vss {cwire}
Cretn2 retn2 vss {cwire}
Cret2 ret2 vss {cwire}
Cfbp2 fbp2 vss {cwire}
Cfbn2 fbn2 vss {cwire}
Cd2 d2 vss {cwire}
Cretp3 retp3 vss {cwire}
Cretn3 retn3 vss {cwire}
Cret3 ret3 vss {cwire}
Cfbp3 fbp3 vss {cwire}
Cfbn3 fbn3 vss {cwire}
Cd3 d3 vss {cwire}

.ends rx_dfe
