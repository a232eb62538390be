.subckt rx_des4to16 d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd vss

Nckbn ck0b ck0 vss vss nmos_lvt l=21n nfin=2 $ clocks three flops, one latch and two window gates
Nckbp ck0b ck0 vdd vdd pmos_lvt l=21n nfin=2 $ clocks three flops, one latch and two window gates

* johnson counter on ck0, one state per quarter of the word
* states a b: 00, 10, 11, 01
Ndiva_min diva_ms ck0b bb vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Ndiva_mip diva_ms ck0 bb vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Ndiva_man diva_msb diva_ms vss vss nmos_lvt l=21n nfin=1 $ drives the next latch
Ndiva_map diva_msb diva_ms vdd vdd pmos_lvt l=21n nfin=1 $ drives the next latch
Ndiva_mbn diva_mf diva_msb vss vss nmos_lvt l=21n nfin=1 $ holds the node
Ndiva_mbp diva_mf diva_msb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Ndiva_mkn diva_ms ck0 diva_mf vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndiva_mkp diva_ms ck0b diva_mf vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndiva_sin as ck0 diva_msb vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Ndiva_sip as ck0b diva_msb vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Ndiva_san a as vss vss nmos_lvt l=21n nfin=2 $ clocks four latches, two window gates and the counter
Ndiva_sap a as vdd vdd pmos_lvt l=21n nfin=2 $ clocks four latches, two window gates and the counter
Ndiva_sbn ab a vss vss nmos_lvt l=21n nfin=2 $ clocks four latches, two window gates and the counter
Ndiva_sbp ab a vdd vdd pmos_lvt l=21n nfin=2 $ clocks four latches, two window gates and the counter
Ndiva_skn as ck0b ab vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndiva_skp as ck0 ab vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndivb_min divb_ms ck0b a vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Ndivb_mip divb_ms ck0 a vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Ndivb_man divb_msb divb_ms vss vss nmos_lvt l=21n nfin=1 $ drives the next latch
Ndivb_map divb_msb divb_ms vdd vdd pmos_lvt l=21n nfin=1 $ drives the next latch
Ndivb_mbn divb_mf divb_msb vss vss nmos_lvt l=21n nfin=1 $ holds the node
Ndivb_mbp divb_mf divb_msb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Ndivb_mkn divb_ms ck0 divb_mf vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndivb_mkp divb_ms ck0b divb_mf vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndivb_sin bs ck0 divb_msb vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Ndivb_sip bs ck0b divb_msb vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Ndivb_san b bs vss vss nmos_lvt l=21n nfin=1 $ window gates and the counter
Ndivb_sap b bs vdd vdd pmos_lvt l=21n nfin=1 $ window gates and the counter
Ndivb_sbn bb b vss vss nmos_lvt l=21n nfin=1 $ window gates and the counter
Ndivb_sbp bb b vdd vdd pmos_lvt l=21n nfin=1 $ window gates and the counter
Ndivb_skn bs ck0b bb vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Ndivb_skp bs ck0 bb vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* lane 2 changes just after ck0 rises, so it moves to the falling edge first
Nlate2min late2ms ck0 d2 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nlate2mip late2ms ck0b d2 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nlate2man late2msb late2ms vss vss nmos_lvt l=21n nfin=1 $ drives the next latch
Nlate2map late2msb late2ms vdd vdd pmos_lvt l=21n nfin=1 $ drives the next latch
Nlate2mbn late2mf late2msb vss vss nmos_lvt l=21n nfin=1 $ holds the node
Nlate2mbp late2mf late2msb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Nlate2mkn late2ms ck0b late2mf vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nlate2mkp late2ms ck0 late2mf vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nlate2sin late2ss ck0b late2msb vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nlate2sip late2ss ck0 late2msb vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nlate2san late2 late2ss vss vss nmos_lvt l=21n nfin=1 $ drives four latches
Nlate2sap late2 late2ss vdd vdd pmos_lvt l=21n nfin=1 $ drives four latches
Nlate2sbn late2sf late2 vss vss nmos_lvt l=21n nfin=1 $ holds the node
Nlate2sbp late2sf late2 vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Nlate2skn late2ss ck0 late2sf vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nlate2skp late2ss ck0b late2sf vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* word clock rises with the output window, 50 % duty
Nclockin clocks ck0b ab vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nclockip clocks ck0 ab vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nclockan rx_word_clk clocks vss vss nmos_lvt l=21n nfin=3 $ drives the port and logic input
Nclockap rx_word_clk clocks vdd vdd pmos_lvt l=21n nfin=3 $ drives the port and logic input
Nclockbn clockf rx_word_clk vss vss nmos_lvt l=21n nfin=1 $ holds the node
Nclockbp clockf rx_word_clk vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Nclockkn clocks ck0 clockf vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nclockkp clocks ck0b clockf vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* output window: ck0 low in state 10
Nwinn1 winb ck0b win1 vss nmos_lvt l=21n nfin=3 $ three in series, opens the window within 10 ps
Nwinn2 win1 a win2 vss nmos_lvt l=21n nfin=3 $ three in series, opens the window within 10 ps
Nwinn3 win2 bb vss vss nmos_lvt l=21n nfin=3 $ three in series, opens the window within 10 ps
Nwinp1 winb ck0b vdd vdd pmos_lvt l=21n nfin=2 $ closes the window as ck0 rises
Nwinp2 winb a vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nwinp3 winb bb vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nwinn win winb vss vss nmos_lvt l=21n nfin=3 $ clocks sixteen output latches
Nwinp win winb vdd vdd pmos_lvt l=21n nfin=3 $ clocks sixteen output latches

* first rank, quarter 0: ck0 low in state 11
Nq0winn1 q0winb ck0b q0win1 vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winn2 q0win1 a q0win2 vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winn3 q0win2 b vss vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winp1 q0winb ck0b vdd vdd pmos_lvt l=21n nfin=1 $ closes the window as ck0 rises
Nq0winp2 q0winb a vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq0winp3 q0winb b vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq0winn q0win q0winb vss vss nmos_lvt l=21n nfin=1 $ four latches
Nq0winp q0win q0winb vdd vdd pmos_lvt l=21n nfin=1 $ four latches
Nq0b0_in q0b0_s q0win late2 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b0_ip q0b0_s q0winb late2 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b0_an q0b0_sb q0b0_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b0_ap q0b0_sb q0b0_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b0_bn q0b0_f q0b0_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b0_bp q0b0_f q0b0_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b0_kn q0b0_s q0winb q0b0_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b0_kp q0b0_s q0win q0b0_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b1_in q0b1_s q0win d3 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b1_ip q0b1_s q0winb d3 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b1_an q0b1_sb q0b1_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b1_ap q0b1_sb q0b1_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b1_bn q0b1_f q0b1_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b1_bp q0b1_f q0b1_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b1_kn q0b1_s q0winb q0b1_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b1_kp q0b1_s q0win q0b1_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b2_in q0b2_s q0win d0 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b2_ip q0b2_s q0winb d0 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b2_an q0b2_sb q0b2_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b2_ap q0b2_sb q0b2_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b2_bn q0b2_f q0b2_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b2_bp q0b2_f q0b2_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b2_kn q0b2_s q0winb q0b2_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b2_kp q0b2_s q0win q0b2_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b3_in q0b3_s q0win d1 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b3_ip q0b3_s q0winb d1 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq0b3_an q0b3_sb q0b3_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b3_ap q0b3_sb q0b3_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq0b3_bn q0b3_f q0b3_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b3_bp q0b3_f q0b3_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq0b3_kn q0b3_s q0winb q0b3_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq0b3_kp q0b3_s q0win q0b3_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* first rank, quarter 1: state 01
Nq1winn1 q1winb ab q1win1 vss nmos_lvt l=21n nfin=2 $ two in series, four latches of load
Nq1winn2 q1win1 b vss vss nmos_lvt l=21n nfin=2 $ two in series, four latches of load
Nq1winp1 q1winb ab vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq1winp2 q1winb b vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq1winn q1win q1winb vss vss nmos_lvt l=21n nfin=1 $ four latches
Nq1winp q1win q1winb vdd vdd pmos_lvt l=21n nfin=1 $ four latches
Nq1b4_in q1b4_s q1win late2 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b4_ip q1b4_s q1winb late2 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b4_an q1b4_sb q1b4_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b4_ap q1b4_sb q1b4_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b4_bn q1b4_f q1b4_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b4_bp q1b4_f q1b4_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b4_kn q1b4_s q1winb q1b4_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b4_kp q1b4_s q1win q1b4_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b5_in q1b5_s q1win d3 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b5_ip q1b5_s q1winb d3 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b5_an q1b5_sb q1b5_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b5_ap q1b5_sb q1b5_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b5_bn q1b5_f q1b5_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b5_bp q1b5_f q1b5_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b5_kn q1b5_s q1winb q1b5_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b5_kp q1b5_s q1win q1b5_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b6_in q1b6_s q1win d0 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b6_ip q1b6_s q1winb d0 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b6_an q1b6_sb q1b6_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b6_ap q1b6_sb q1b6_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b6_bn q1b6_f q1b6_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b6_bp q1b6_f q1b6_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b6_kn q1b6_s q1winb q1b6_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b6_kp q1b6_s q1win q1b6_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b7_in q1b7_s q1win d1 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b7_ip q1b7_s q1winb d1 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq1b7_an q1b7_sb q1b7_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b7_ap q1b7_sb q1b7_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq1b7_bn q1b7_f q1b7_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b7_bp q1b7_f q1b7_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq1b7_kn q1b7_s q1winb q1b7_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq1b7_kp q1b7_s q1win q1b7_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* first rank, quarter 2: states 01 and 00
Nq2b8_in q2b8_s ab late2 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b8_ip q2b8_s a late2 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b8_an q2b8_sb q2b8_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b8_ap q2b8_sb q2b8_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b8_bn q2b8_f q2b8_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b8_bp q2b8_f q2b8_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b8_kn q2b8_s a q2b8_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b8_kp q2b8_s ab q2b8_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b9_in q2b9_s ab d3 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b9_ip q2b9_s a d3 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b9_an q2b9_sb q2b9_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b9_ap q2b9_sb q2b9_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b9_bn q2b9_f q2b9_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b9_bp q2b9_f q2b9_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b9_kn q2b9_s a q2b9_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b9_kp q2b9_s ab q2b9_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b10_in q2b10_s ab d0 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b10_ip q2b10_s a d0 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b10_an q2b10_sb q2b10_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b10_ap q2b10_sb q2b10_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b10_bn q2b10_f q2b10_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b10_bp q2b10_f q2b10_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b10_kn q2b10_s a q2b10_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b10_kp q2b10_s ab q2b10_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b11_in q2b11_s ab d1 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b11_ip q2b11_s a d1 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nq2b11_an q2b11_sb q2b11_s vss vss nmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b11_ap q2b11_sb q2b11_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the feedback inverter
Nq2b11_bn q2b11_f q2b11_sb vss vss nmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b11_bp q2b11_f q2b11_sb vdd vdd pmos_lvt l=21n nfin=1 $ holds the node, drives one output latch
Nq2b11_kn q2b11_s a q2b11_f vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nq2b11_kp q2b11_s ab q2b11_f vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* output latches, open in the window, outputs from the feedback inverter
Nw0_in w0_s win q0b0_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw0_ip w0_s winb q0b0_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw0_an w0_sb w0_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw0_ap w0_sb w0_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw0_bn w0 w0_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw0_bp w0 w0_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw0_kn w0_s winb w0 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw0_kp w0_s win w0 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw1_in w1_s win q0b1_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw1_ip w1_s winb q0b1_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw1_an w1_sb w1_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw1_ap w1_sb w1_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw1_bn w1 w1_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw1_bp w1 w1_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw1_kn w1_s winb w1 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw1_kp w1_s win w1 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw2_in w2_s win q0b2_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw2_ip w2_s winb q0b2_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw2_an w2_sb w2_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw2_ap w2_sb w2_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw2_bn w2 w2_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw2_bp w2 w2_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw2_kn w2_s winb w2 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw2_kp w2_s win w2 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw3_in w3_s win q0b3_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw3_ip w3_s winb q0b3_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw3_an w3_sb w3_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw3_ap w3_sb w3_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw3_bn w3 w3_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw3_bp w3 w3_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw3_kn w3_s winb w3 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw3_kp w3_s win w3 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw4_in w4_s win q1b4_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw4_ip w4_s winb q1b4_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw4_an w4_sb w4_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw4_ap w4_sb w4_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw4_bn w4 w4_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw4_bp w4 w4_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw4_kn w4_s winb w4 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw4_kp w4_s win w4 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw5_in w5_s win q1b5_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw5_ip w5_s winb q1b5_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw5_an w5_sb w5_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw5_ap w5_sb w5_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw5_bn w5 w5_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw5_bp w5 w5_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw5_kn w5_s winb w5 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw5_kp w5_s win w5 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw6_in w6_s win q1b6_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw6_ip w6_s winb q1b6_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw6_an w6_sb w6_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw6_ap w6_sb w6_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw6_bn w6 w6_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw6_bp w6 w6_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw6_kn w6_s winb w6 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw6_kp w6_s win w6 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw7_in w7_s win q1b7_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw7_ip w7_s winb q1b7_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw7_an w7_sb w7_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw7_ap w7_sb w7_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw7_bn w7 w7_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw7_bp w7 w7_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw7_kn w7_s winb w7 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw7_kp w7_s win w7 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw8_in w8_s win q2b8_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw8_ip w8_s winb q2b8_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw8_an w8_sb w8_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw8_ap w8_sb w8_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw8_bn w8 w8_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw8_bp w8 w8_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw8_kn w8_s winb w8 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw8_kp w8_s win w8 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw9_in w9_s win q2b9_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw9_ip w9_s winb q2b9_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw9_an w9_sb w9_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw9_ap w9_sb w9_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw9_bn w9 w9_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw9_bp w9 w9_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw9_kn w9_s winb w9 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw9_kp w9_s win w9 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw10_in w10_s win q2b10_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw10_ip w10_s winb q2b10_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw10_an w10_sb w10_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw10_ap w10_sb w10_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw10_bn w10 w10_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw10_bp w10 w10_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw10_kn w10_s winb w10 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw10_kp w10_s win w10 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw11_in w11_s win q2b11_f vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw11_ip w11_s winb q2b11_f vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw11_an w11_sb w11_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw11_ap w11_sb w11_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw11_bn w11 w11_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw11_bp w11 w11_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw11_kn w11_s winb w11 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw11_kp w11_s win w11 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw12_in w12_s win late2 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw12_ip w12_s winb late2 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw12_an w12_sb w12_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw12_ap w12_sb w12_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw12_bn w12 w12_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw12_bp w12 w12_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw12_kn w12_s winb w12 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw12_kp w12_s win w12 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw13_in w13_s win d3 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw13_ip w13_s winb d3 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw13_an w13_sb w13_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw13_ap w13_sb w13_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw13_bn w13 w13_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw13_bp w13 w13_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw13_kn w13_s winb w13 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw13_kp w13_s win w13 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw14_in w14_s win d0 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw14_ip w14_s winb d0 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw14_an w14_sb w14_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw14_ap w14_sb w14_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw14_bn w14 w14_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw14_bp w14 w14_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw14_kn w14_s winb w14 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw14_kp w14_s win w14 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw15_in w15_s win d1 vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nw15_ip w15_s winb d1 vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nw15_an w15_sb w15_s vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw15_ap w15_sb w15_s vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Nw15_bn w15 w15_sb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw15_bp w15 w15_sb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input
Nw15_kn w15_s winb w15 vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nw15_kp w15_s win w15 vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* wire load
Cck0b ck0b vss {cwire}
Cdiva_ms diva_ms vss {cwire}
Cdiva_msb diva_msb vss {cwire}
Cdiva_mf diva_mf vss {cwire}
Cas as vss {cwire}
Ca a vss {cwire}
Cab ab vss {cwire}
Cdivb_ms divb_ms vss {cwire}
Cdivb_msb divb_msb vss {cwire}
Cdivb_mf divb_mf vss {cwire}
Cbs bs vss {cwire}
Cb b vss {cwire}
Cbb bb vss {cwire}
Clate2ms late2ms vss {cwire}
Clate2msb late2msb vss {cwire}
Clate2mf late2mf vss {cwire}
Clate2ss late2ss vss {cwire}
Clate2 late2 vss {cwire}
Clate2sf late2sf vss {cwire}
Cclocks clocks vss {cwire}
Crx_word_clk rx_word_clk vss {cwire}
Cclockf clockf vss {cwire}
Cwinb winb vss {cwire}
Cwin1 win1 vss {cwire}
Cwin2 win2 vss {cwire}
Cwin win vss {cwire}
Cq0winb q0winb vss {cwire}
Cq0win1 q0win1 vss {cwire}
Cq0win2 q0win2 vss {cwire}
Cq0win q0win vss {cwire}
Cq0b0_s q0b0_s vss {cwire}
Cq0b0_sb q0b0_sb vss {cwire}
Cq0b0_f q0b0_f vss {cwire}
Cq0b1_s q0b1_s vss {cwire}
Cq0b1_sb q0b1_sb vss {cwire}
Cq0b1_f q0b1_f vss {cwire}
Cq0b2_s q0b2_s vss {cwire}
Cq0b2_sb q0b2_sb vss {cwire}
Cq0b2_f q0b2_f vss {cwire}
Cq0b3_s q0b3_s vss {cwire}
Cq0b3_sb q0b3_sb vss {cwire}
Cq0b3_f q0b3_f vss {cwire}
Cq1winb q1winb vss {cwire}
Cq1win1 q1win1 vss {cwire}
Cq1win q1win vss {cwire}
Cq1b4_s q1b4_s vss {cwire}
Cq1b4_sb q1b4_sb vss {cwire}
Cq1b4_f q1b4_f vss {cwire}
Cq1b5_s q1b5_s vss {cwire}
Cq1b5_sb q1b5_sb vss {cwire}
Cq1b5_f q1b5_f vss {cwire}
Cq1b6_s q1b6_s vss {cwire}
Cq1b6_sb q1b6_sb vss {cwire}
Cq1b6_f q1b6_f vss {cwire}
Cq1b7_s q1b7_s vss {cwire}
Cq1b7_sb q1b7_sb vss {cwire}
Cq1b7_f q1b7_f vss {cwire}
Cq2b8_s q2b8_s vss {cwire}
Cq2b8_sb q2b8_sb vss {cwire}
Cq2b8_f q2b8_f vss {cwire}
Cq2b9_s q2b9_s vss {cwire}
Cq2b9_sb q2b9_sb vss {cwire}
Cq2b9_f q2b9_f vss {cwire}
Cq2b10_s q2b10_s vss {cwire}
Cq2b10_sb q2b10_sb vss {cwire}
Cq2b10_f q2b10_f vss {cwire}
Cq2b11_s q2b11_s vss {cwire}
Cq2b11_sb q2b11_sb vss {cwire}
Cq2b11_f q2b11_f vss {cwire}
Cw0_s w0_s vss {cwire}
Cw0_sb w0_sb vss {cwire}
Cw0 w0 vss {cwire}
Cw1_s w1_s vss {cwire}
Cw1_sb w1_sb vss {cwire}
Cw1 w1 vss {cwire}
Cw2_s w2_s vss {cwire}
Cw2_sb w2_sb vss {cwire}
Cw2 w2 vss {cwire}
Cw3_s w3_s vss {cwire}
Cw3_sb w3_sb vss {cwire}
Cw3 w3 vss {cwire}
Cw4_s w4_s vss {cwire}
Cw4_sb w4_sb vss {cwire}
Cw4 w4 vss {cwire}
Cw5_s w5_s vss {cwire}
Cw5_sb w5_sb vss {cwire}
Cw5 w5 vss {cwire}
Cw6_s w6_s vss {cwire}
Cw6_sb w6_sb vss {cwire}
Cw6 w6 vss {cwire}
Cw7_s w7_s vss {cwire}
Cw7_sb w7_sb vss {cwire}
Cw7 w7 vss {cwire}
Cw8_s w8_s vss {cwire}
Cw8_sb w8_sb vss {cwire}
Cw8 w8 vss {cwire}
Cw9_s w9_s vss {cwire}
Cw9_sb w9_sb vss {cwire}
Cw9 w9 vss {cwire}
Cw10_s w10_s vss {cwire}
Cw10_sb w10_sb vss {cwire}
Cw10 w10 vss {cwire}
Cw11_s w11_s vss {cwire}
Cw11_sb w11_sb vss {cwire}
Cw11 w11 vss {cwire}
Cw12_s w12_s vss {cwire}
Cw12_sb w12_sb vss {cwire}
Cw12 w12 vss {cwire}
Cw13_s w13_s vss {cwire}
Cw13_sb w13_sb vss {cwire}
Cw13 w13 vss {cwire}
Cw14_s w14_s vss {cwire}
Cw14_sb w14_sb vss {cwire}
Cw14 w14 vss {cwire}
Cw15_s w15_s vss {cwire}
Cw15_sb w15_sb vss {cwire}
Cw15 w15 vss {cwire}

.ends rx_des4to16
