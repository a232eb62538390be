.subckt ladder_quad_p bottom top out_p out_n p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b vdd vss

* four taps of the string
R1 bottom tap1 {24*res_scale} $ 3.3 mv a step, 0.1 mw for the whole string
R2 tap1 tap2 {24*res_scale} $ matches r1
R3 tap2 top {24*res_scale} $ matches r1

* vrefp tap switches
Np0 bottom p_sel0_b out_p vdd pmos_lvt l=21n nfin=32 $ 32 fins, about 0.8 kohm at the 0.37 v crossover, ss
Np1 tap1 p_sel1_b out_p vdd pmos_lvt l=21n nfin=32 $ matches np0
Np2 tap2 p_sel2_b out_p vdd pmos_lvt l=21n nfin=32 $ matches np0
Np3 top p_sel3_b out_p vdd pmos_lvt l=21n nfin=32 $ matches np0

* vrefn tap switches
Nn0 bottom n_sel0_b out_n vdd pmos_lvt l=21n nfin=32 $ matches np0
Nn1 tap1 n_sel1_b out_n vdd pmos_lvt l=21n nfin=32 $ matches np0
Nn2 tap2 n_sel2_b out_n vdd pmos_lvt l=21n nfin=32 $ matches np0
Nn3 top n_sel3_b out_n vdd pmos_lvt l=21n nfin=32 $ matches np0

* wire load
Ctap1 tap1 vss {cwire}
Ctap2 tap2 vss {cwire}

.ends ladder_quad_p
