.subckt vref_ladder code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vrefp vrefn vdd vddq vss

* code decode, one for each line
xdecode_p code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 p_sel0 p_sel1 p_sel2 p_sel3 p_sel0_b p_sel1_b p_sel2_b p_sel3_b code_p2_b code_p3_b code_p4_b code_p5_b code_p6_b vdd vss ladder_decode
xdecode_n code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 n_sel0 n_sel1 n_sel2 n_sel3 n_sel0_b n_sel1_b n_sel2_b n_sel3_b code_n2_b code_n3_b code_n4_b code_n5_b code_n6_b vdd vss ladder_decode

* string, in four sections of 32 taps from 0.4 x vddq to vddq
Rbottom tap0 vss {2032*res_scale} $ puts tap 0 at 0.4 x vddq
* the lowest section sits below the pmos crossover, so its switches are nmos
xsection0 tap0 tap31 p_section0 n_section0 p_sel0 p_sel1 p_sel2 p_sel3 n_sel0 n_sel1 n_sel2 n_sel3 code_p2 code_p2_b code_n2 code_n2_b code_p3 code_p3_b code_n3 code_n3_b code_p4 code_p4_b code_n4 code_n4_b vdd vss ladder_section_n
Rstep32 tap31 tap32 {24*res_scale} $ one step of the string, as in the quads
xsection1 tap32 tap63 p_section1 n_section1 p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b code_p2 code_p2_b code_n2 code_n2_b code_p3 code_p3_b code_n3 code_n3_b code_p4 code_p4_b code_n4 code_n4_b vdd vss ladder_section_p
Rstep64 tap63 tap64 {24*res_scale} $ matches rstep32
xsection2 tap64 tap95 p_section2 n_section2 p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b code_p2 code_p2_b code_n2 code_n2_b code_p3 code_p3_b code_n3 code_n3_b code_p4 code_p4_b code_n4 code_n4_b vdd vss ladder_section_p
Rstep96 tap95 tap96 {24*res_scale} $ matches rstep32
xsection3 tap96 vddq p_section3 n_section3 p_sel0_b p_sel1_b p_sel2_b p_sel3_b n_sel0_b n_sel1_b n_sel2_b n_sel3_b code_p2 code_p2_b code_n2 code_n2_b code_p3 code_p3_b code_n3 code_n3_b code_p4 code_p4_b code_n4 code_n4_b vdd vss ladder_section_p

* bit 5 picks a section in each half
Np5_0 p_section0 code_p5_b p_half0 vss nmos_lvt l=21n nfin=32 $ 32 fins, about 0.9 kohm at the 0.36 v crossover, ss
Np5_1 p_section1 code_p5_b p_half0 vdd pmos_lvt l=21n nfin=32 $ 32 fins, about 0.8 kohm at the 0.37 v crossover, ss
Np5_2 p_section2 code_p5 p_half1 vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Np5_3 p_section3 code_p5_b p_half1 vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Nn5_0 n_section0 code_n5_b n_half0 vss nmos_lvt l=21n nfin=32 $ matches np5_0
Nn5_1 n_section1 code_n5_b n_half0 vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Nn5_2 n_section2 code_n5 n_half1 vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Nn5_3 n_section3 code_n5_b n_half1 vdd pmos_lvt l=21n nfin=32 $ matches np5_1

* bit 6 picks a half; the lower half spans the crossover, so it passes a transmission gate
Np6_low_n p_half0 code_p6_b vrefp vss nmos_lvt l=21n nfin=32 $ matches np5_0
Np6_low_p p_half0 code_p6 vrefp vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Np6_high p_half1 code_p6_b vrefp vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Nn6_low_n n_half0 code_n6_b vrefn vss nmos_lvt l=21n nfin=32 $ matches np5_0
Nn6_low_p n_half0 code_n6 vrefn vdd pmos_lvt l=21n nfin=32 $ matches np5_1
Nn6_high n_half1 code_n6_b vrefn vdd pmos_lvt l=21n nfin=32 $ matches np5_1

* reference lines
Cdecouple_p vrefp vss {1p*cap_scale} $ holds the line against slicer kickback
Cdecouple_n vrefn vss {1p*cap_scale} $ matches cdecouple_p

* wire load
Ctap0 tap0 vss {cwire}
Ctap31 tap31 vss {cwire}
Ctap32 tap32 vss {cwire}
Ctap63 tap63 vss {cwire}
Ctap64 tap64 vss {cwire}
Ctap95 tap95 vss {cwire}
Ctap96 tap96 vss {cwire}
Cp_section0 p_section0 vss {cwire}
Cp_section1 p_section1 vss {cwire}
Cp_section2 p_section2 vss {cwire}
Cp_section3 p_section3 vss {cwire}
Cn_section0 n_section0 vss {cwire}
Cn_section1 n_section1 vss {cwire}
Cn_section2 n_section2 vss {cwire}
Cn_section3 n_section3 vss {cwire}
Cp_half0 p_half0 vss {cwire}
Cp_half1 p_half1 vss {cwire}
Cn_half0 n_half0 vss {cwire}
Cn_half1 n_half1 vss {cwire}
Cvrefp vrefp vss {cwire}
Cvrefn vrefn vss {cwire}

.ends vref_ladder
