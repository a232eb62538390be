.subckt ladder_sixteen_n bottom top out_p out_n p_sel0 p_sel1 p_sel2 p_sel3 n_sel0 n_sel1 n_sel2 n_sel3 p_bit2 p_bit2_b n_bit2 n_bit2_b p_bit3 p_bit3_b n_bit3 n_bit3_b vdd vss

* two halves, one step of the string apart
xlow bottom low_top low_p low_n p_sel0 p_sel1 p_sel2 p_sel3 n_sel0 n_sel1 n_sel2 n_sel3 p_bit2 p_bit2_b n_bit2 n_bit2_b vdd vss ladder_eight_n
Rstep low_top high_bottom {24*res_scale} $ one step of the string, as in the quads
xhigh high_bottom top high_p high_n p_sel0 p_sel1 p_sel2 p_sel3 n_sel0 n_sel1 n_sel2 n_sel3 p_bit2 p_bit2_b n_bit2 n_bit2_b vdd vss ladder_eight_n

* bit 3 picks a half for each line
Np_low low_p p_bit3_b out_p vss nmos_lvt l=21n nfin=32 $ 32 fins, about 0.9 kohm at the 0.36 v crossover, ss
Np_high high_p p_bit3 out_p vss nmos_lvt l=21n nfin=32 $ matches np_low
Nn_low low_n n_bit3_b out_n vss nmos_lvt l=21n nfin=32 $ matches np_low
Nn_high high_n n_bit3 out_n vss nmos_lvt l=21n nfin=32 $ matches np_low

* wire load
Clow_top low_top vss {cwire}
Chigh_bottom high_bottom vss {cwire}
Clow_p low_p vss {cwire}
Clow_n low_n vss {cwire}
Chigh_p high_p vss {cwire}
Chigh_n high_n vss {cwire}

.ends ladder_sixteen_n
