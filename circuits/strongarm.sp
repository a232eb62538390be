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

* weight i is 2^i copies of one unit, each with its own wire, so the weights stay
* binary whatever the wire load. a positive code loads drainp, a negative one drainn

* trim bit 0
Nenablep0a enablep0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep0b enablep0 t5b vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep0c enablep0 t0 stackp0 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep0d stackp0 t5b vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen0a enablen0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen0b enablen0 t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen0c enablen0 t0 stackn0 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen0d stackn0 t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitchp0_0 drainp enablep0 unitp0_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp0_0 unitp0_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn0_0 drainn enablen0 unitn0_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn0_0 unitn0_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt

* trim bit 1
Nenablep1a enablep1 t1 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep1b enablep1 t5b vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep1c enablep1 t1 stackp1 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep1d stackp1 t5b vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen1a enablen1 t1 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen1b enablen1 t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen1c enablen1 t1 stackn1 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen1d stackn1 t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitchp1_0 drainp enablep1 unitp1_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp1_0 unitp1_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp1_1 drainp enablep1 unitp1_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp1_1 unitp1_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn1_0 drainn enablen1 unitn1_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn1_0 unitn1_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn1_1 drainn enablen1 unitn1_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn1_1 unitn1_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt

* trim bit 2
Nenablep2a enablep2 t2 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep2b enablep2 t5b vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep2c enablep2 t2 stackp2 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep2d stackp2 t5b vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen2a enablen2 t2 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen2b enablen2 t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen2c enablen2 t2 stackn2 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen2d stackn2 t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitchp2_0 drainp enablep2 unitp2_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp2_0 unitp2_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp2_1 drainp enablep2 unitp2_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp2_1 unitp2_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp2_2 drainp enablep2 unitp2_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp2_2 unitp2_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp2_3 drainp enablep2 unitp2_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp2_3 unitp2_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn2_0 drainn enablen2 unitn2_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn2_0 unitn2_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn2_1 drainn enablen2 unitn2_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn2_1 unitn2_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn2_2 drainn enablen2 unitn2_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn2_2 unitn2_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn2_3 drainn enablen2 unitn2_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn2_3 unitn2_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt

* trim bit 3
Nenablep3a enablep3 t3 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep3b enablep3 t5b vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep3c enablep3 t3 stackp3 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep3d stackp3 t5b vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen3a enablen3 t3 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen3b enablen3 t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen3c enablen3 t3 stackn3 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen3d stackn3 t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitchp3_0 drainp enablep3 unitp3_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_0 unitp3_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_1 drainp enablep3 unitp3_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_1 unitp3_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_2 drainp enablep3 unitp3_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_2 unitp3_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_3 drainp enablep3 unitp3_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_3 unitp3_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_4 drainp enablep3 unitp3_4 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_4 unitp3_4 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_5 drainp enablep3 unitp3_5 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_5 unitp3_5 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_6 drainp enablep3 unitp3_6 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_6 unitp3_6 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp3_7 drainp enablep3 unitp3_7 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp3_7 unitp3_7 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_0 drainn enablen3 unitn3_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_0 unitn3_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_1 drainn enablen3 unitn3_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_1 unitn3_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_2 drainn enablen3 unitn3_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_2 unitn3_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_3 drainn enablen3 unitn3_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_3 unitn3_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_4 drainn enablen3 unitn3_4 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_4 unitn3_4 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_5 drainn enablen3 unitn3_5 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_5 unitn3_5 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_6 drainn enablen3 unitn3_6 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_6 unitn3_6 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn3_7 drainn enablen3 unitn3_7 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn3_7 unitn3_7 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt

* trim bit 4
Nenablep4a enablep4 t4 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep4b enablep4 t5b vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep4c enablep4 t4 stackp4 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablep4d stackp4 t5b vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen4a enablen4 t4 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen4b enablen4 t5 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen4c enablen4 t4 stackn4 vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nenablen4d stackn4 t5 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nswitchp4_0 drainp enablep4 unitp4_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_0 unitp4_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_1 drainp enablep4 unitp4_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_1 unitp4_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_2 drainp enablep4 unitp4_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_2 unitp4_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_3 drainp enablep4 unitp4_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_3 unitp4_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_4 drainp enablep4 unitp4_4 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_4 unitp4_4 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_5 drainp enablep4 unitp4_5 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_5 unitp4_5 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_6 drainp enablep4 unitp4_6 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_6 unitp4_6 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_7 drainp enablep4 unitp4_7 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_7 unitp4_7 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_8 drainp enablep4 unitp4_8 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_8 unitp4_8 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_9 drainp enablep4 unitp4_9 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_9 unitp4_9 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_10 drainp enablep4 unitp4_10 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_10 unitp4_10 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_11 drainp enablep4 unitp4_11 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_11 unitp4_11 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_12 drainp enablep4 unitp4_12 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_12 unitp4_12 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_13 drainp enablep4 unitp4_13 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_13 unitp4_13 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_14 drainp enablep4 unitp4_14 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_14 unitp4_14 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchp4_15 drainp enablep4 unitp4_15 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitp4_15 unitp4_15 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_0 drainn enablen4 unitn4_0 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_0 unitn4_0 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_1 drainn enablen4 unitn4_1 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_1 unitn4_1 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_2 drainn enablen4 unitn4_2 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_2 unitn4_2 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_3 drainn enablen4 unitn4_3 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_3 unitn4_3 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_4 drainn enablen4 unitn4_4 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_4 unitn4_4 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_5 drainn enablen4 unitn4_5 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_5 unitn4_5 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_6 drainn enablen4 unitn4_6 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_6 unitn4_6 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_7 drainn enablen4 unitn4_7 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_7 unitn4_7 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_8 drainn enablen4 unitn4_8 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_8 unitn4_8 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_9 drainn enablen4 unitn4_9 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_9 unitn4_9 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_10 drainn enablen4 unitn4_10 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_10 unitn4_10 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_11 drainn enablen4 unitn4_11 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_11 unitn4_11 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_12 drainn enablen4 unitn4_12 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_12 unitn4_12 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_13 drainn enablen4 unitn4_13 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_13 unitn4_13 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_14 drainn enablen4 unitn4_14 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_14 unitn4_14 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt
Nswitchn4_15 drainn enablen4 unitn4_15 vdd pmos_lvt l=21n nfin=1 $ one unit, pmos conducts while the node is near vdd
Cunitn4_15 unitn4_15 vss {0.04f*cap_scale} $ with its wire and switch 3 to 4 mv at tt

* the enable lines are decoupled in proportion to their switch count. left to their
* weak gates, the upper enables follow the node and the major carries step twice as far
Cdecouplep0 enablep0 vss {1f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplep1 enablep1 vss {2f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplep2 enablep2 vss {4f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplep3 enablep3 vss {8f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplep4 enablep4 vss {16f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplen0 enablen0 vss {1f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplen1 enablen1 vss {2f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplen2 enablen2 vss {4f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplen3 enablen3 vss {8f*cap_scale} $ 1 ff a unit, holds the gates still
Cdecouplen4 enablen4 vss {16f*cap_scale} $ 1 ff a unit, holds the gates still

* wire load
Cwiretail tail vss {cwire}
Cwiredrainp drainp vss {cwire}
Cwiredrainn drainn vss {cwire}
Cwireoutp outp vss {cwire}
Cwireoutn outn vss {cwire}
Cwiret5b t5b vss {cwire}
Cwireenablep0 enablep0 vss {cwire}
Cwirestackp0 stackp0 vss {cwire}
Cwireenablen0 enablen0 vss {cwire}
Cwirestackn0 stackn0 vss {cwire}
Cwireenablep1 enablep1 vss {cwire}
Cwirestackp1 stackp1 vss {cwire}
Cwireenablen1 enablen1 vss {cwire}
Cwirestackn1 stackn1 vss {cwire}
Cwireenablep2 enablep2 vss {cwire}
Cwirestackp2 stackp2 vss {cwire}
Cwireenablen2 enablen2 vss {cwire}
Cwirestackn2 stackn2 vss {cwire}
Cwireenablep3 enablep3 vss {cwire}
Cwirestackp3 stackp3 vss {cwire}
Cwireenablen3 enablen3 vss {cwire}
Cwirestackn3 stackn3 vss {cwire}
Cwireenablep4 enablep4 vss {cwire}
Cwirestackp4 stackp4 vss {cwire}
Cwireenablen4 enablen4 vss {cwire}
Cwirestackn4 stackn4 vss {cwire}
Cwireunitp0_0 unitp0_0 vss {cwire}
Cwireunitp1_0 unitp1_0 vss {cwire}
Cwireunitp1_1 unitp1_1 vss {cwire}
Cwireunitp2_0 unitp2_0 vss {cwire}
Cwireunitp2_1 unitp2_1 vss {cwire}
Cwireunitp2_2 unitp2_2 vss {cwire}
Cwireunitp2_3 unitp2_3 vss {cwire}
Cwireunitp3_0 unitp3_0 vss {cwire}
Cwireunitp3_1 unitp3_1 vss {cwire}
Cwireunitp3_2 unitp3_2 vss {cwire}
Cwireunitp3_3 unitp3_3 vss {cwire}
Cwireunitp3_4 unitp3_4 vss {cwire}
Cwireunitp3_5 unitp3_5 vss {cwire}
Cwireunitp3_6 unitp3_6 vss {cwire}
Cwireunitp3_7 unitp3_7 vss {cwire}
Cwireunitp4_0 unitp4_0 vss {cwire}
Cwireunitp4_1 unitp4_1 vss {cwire}
Cwireunitp4_2 unitp4_2 vss {cwire}
Cwireunitp4_3 unitp4_3 vss {cwire}
Cwireunitp4_4 unitp4_4 vss {cwire}
Cwireunitp4_5 unitp4_5 vss {cwire}
Cwireunitp4_6 unitp4_6 vss {cwire}
Cwireunitp4_7 unitp4_7 vss {cwire}
Cwireunitp4_8 unitp4_8 vss {cwire}
Cwireunitp4_9 unitp4_9 vss {cwire}
Cwireunitp4_10 unitp4_10 vss {cwire}
Cwireunitp4_11 unitp4_11 vss {cwire}
Cwireunitp4_12 unitp4_12 vss {cwire}
Cwireunitp4_13 unitp4_13 vss {cwire}
Cwireunitp4_14 unitp4_14 vss {cwire}
Cwireunitp4_15 unitp4_15 vss {cwire}
Cwireunitn0_0 unitn0_0 vss {cwire}
Cwireunitn1_0 unitn1_0 vss {cwire}
Cwireunitn1_1 unitn1_1 vss {cwire}
Cwireunitn2_0 unitn2_0 vss {cwire}
Cwireunitn2_1 unitn2_1 vss {cwire}
Cwireunitn2_2 unitn2_2 vss {cwire}
Cwireunitn2_3 unitn2_3 vss {cwire}
Cwireunitn3_0 unitn3_0 vss {cwire}
Cwireunitn3_1 unitn3_1 vss {cwire}
Cwireunitn3_2 unitn3_2 vss {cwire}
Cwireunitn3_3 unitn3_3 vss {cwire}
Cwireunitn3_4 unitn3_4 vss {cwire}
Cwireunitn3_5 unitn3_5 vss {cwire}
Cwireunitn3_6 unitn3_6 vss {cwire}
Cwireunitn3_7 unitn3_7 vss {cwire}
Cwireunitn4_0 unitn4_0 vss {cwire}
Cwireunitn4_1 unitn4_1 vss {cwire}
Cwireunitn4_2 unitn4_2 vss {cwire}
Cwireunitn4_3 unitn4_3 vss {cwire}
Cwireunitn4_4 unitn4_4 vss {cwire}
Cwireunitn4_5 unitn4_5 vss {cwire}
Cwireunitn4_6 unitn4_6 vss {cwire}
Cwireunitn4_7 unitn4_7 vss {cwire}
Cwireunitn4_8 unitn4_8 vss {cwire}
Cwireunitn4_9 unitn4_9 vss {cwire}
Cwireunitn4_10 unitn4_10 vss {cwire}
Cwireunitn4_11 unitn4_11 vss {cwire}
Cwireunitn4_12 unitn4_12 vss {cwire}
Cwireunitn4_13 unitn4_13 vss {cwire}
Cwireunitn4_14 unitn4_14 vss {cwire}
Cwireunitn4_15 unitn4_15 vss {cwire}

.ends strongarm
