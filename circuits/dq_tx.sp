.subckt dq_tx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 pad vdd vss vddq vssq
xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss tx_ser16to4
xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 y yb vdd vss tx_mux4to1
xpre y pu_n pd vdd vss tx_predriver
xbalance yb balance vdd vss tx_pre_input
xdrv pu_n pd pad vddq vssq pod_driver
.ends dq_tx
