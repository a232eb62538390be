.subckt ladder_eight_p bottom top out_p out_n p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b p_bit2 p_bit2_b n_bit2 n_bit2_b vdd vss

* two halves, one step of the string apart
xlow bottom low_top low_p low_n p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b vdd vss ladder_quad_p
Rstep low_top high_bottom {24*res_scale} $ one step of the string, as in the quads
xhigh high_bottom top high_p high_n p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b vdd vss ladder_quad_p

* bit 2 picks a half for each line
Np_low low_p p_bit2 out_p vdd pmos_lvt l=21n nfin=32 $ 32 fins, about 0.8 kohm at the 0.37 v crossover, ss
Np_high high_p p_bit2_b out_p vdd pmos_lvt l=21n nfin=32 $ matches np_low
Nn_low low_n n_bit2 out_n vdd pmos_lvt l=21n nfin=32 $ matches np_low
Nn_high high_n n_bit2_b out_n vdd pmos_lvt l=21n nfin=32 $ matches np_low

* wire load
Clow_top low_top vss {cwire}
Chigh_bottom high_bottom vss {cwire}
Clow_p low_p vss {cwire}
Clow_n low_n vss {cwire}
Chigh_p high_p vss {cwire}
Chigh_n high_n vss {cwire}

.ends ladder_eight_p
