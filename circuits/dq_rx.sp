.subckt dq_rx pad wck_pad wckb_pad odt_en duty0 duty1 duty2 duty3 duty4 cal t0p0 t0p1 t0p2 t0p3 t0p4 t0p5 t0n0 t0n1 t0n2 t0n3 t0n4 t0n5 t1p0 t1p1 t1p2 t1p3 t1p4 t1p5 t1n0 t1n1 t1n2 t1n3 t1n4 t1n5 t2p0 t2p1 t2p2 t2p3 t2p4 t2p5 t2n0 t2n1 t2n2 t2n3 t2n4 t2n5 t3p0 t3p1 t3p2 t3p3 t3p4 t3p5 t3n0 t3n1 t3n2 t3n3 t3n4 t3n5 code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 force0 force1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk chop up vdd vdd_clk vddq_term vddq_wck vddq_ref vss

* terminations
xterm pad odt_en vddq_term vss rx_term
xtermw wck_pad odt_en vddq_wck vss rx_term
xtermwb wckb_pad odt_en vddq_wck vss rx_term

* clock path
xwck wck_pad wckb_pad duty0 duty1 duty2 duty3 duty4 ck8 ck8b vdd_clk vss wck_rx
xdiv ck8 ck8b i ib q qb vdd_clk vss clk_div2
xbuf0 i ck0 vdd_clk vss clk_buf
xbuf90 q ck90 vdd_clk vss clk_buf
xbuf180 ib ck180 vdd_clk vss clk_buf
xbuf270 qb ck270 vdd_clk vss clk_buf
xduty ck0 ck180 ck90 ck270 chop rx_word_clk up vdd_clk vss duty_det

* dummy loads, one copy of the deserializer's clock input on each other phase
xdummy90 ck90 dummy90 dummy90b vdd vss clock_input
xdummy180 ck180 dummy180 dummy180b vdd vss clock_input
xdummy270 ck270 dummy270 dummy270b vdd vss clock_input
Cdummy90 dummy90 vss {cwire}
Cdummy90b dummy90b vss {cwire}
Cdummy180 dummy180 vss {cwire}
Cdummy180b dummy180b vss {cwire}
Cdummy270 dummy270 vss {cwire}
Cdummy270b dummy270b vss {cwire}

* references
xref code_p0 code_p1 code_p2 code_p3 code_p4 code_p5 code_p6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vrefp vrefn vdd vddq_ref vss vref_ladder

* slicers, two per phase
xsl0p ck0 pad vrefp cal t0p0 t0p1 t0p2 t0p3 t0p4 t0p5 s0p s0pb vdd vss rx_slicer
xsl0n ck0 pad vrefn cal t0n0 t0n1 t0n2 t0n3 t0n4 t0n5 s0n s0nb vdd vss rx_slicer
xsl1p ck90 pad vrefp cal t1p0 t1p1 t1p2 t1p3 t1p4 t1p5 s1p s1pb vdd vss rx_slicer
xsl1n ck90 pad vrefn cal t1n0 t1n1 t1n2 t1n3 t1n4 t1n5 s1n s1nb vdd vss rx_slicer
xsl2p ck180 pad vrefp cal t2p0 t2p1 t2p2 t2p3 t2p4 t2p5 s2p s2pb vdd vss rx_slicer
xsl2n ck180 pad vrefn cal t2n0 t2n1 t2n2 t2n3 t2n4 t2n5 s2n s2nb vdd vss rx_slicer
xsl3p ck270 pad vrefp cal t3p0 t3p1 t3p2 t3p3 t3p4 t3p5 s3p s3pb vdd vss rx_slicer
xsl3n ck270 pad vrefn cal t3n0 t3n1 t3n2 t3n3 t3n4 t3n5 s3n s3nb vdd vss rx_slicer

* dfe and deserializer
xdfe s0p s0pb s1p s1pb s2p s2pb s3p s3pb s0n s0nb s1n s1nb s2n s2nb s3n s3nb force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd vss rx_dfe
xdes d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd vss rx_des4to16
.ends dq_rx
