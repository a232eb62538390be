.subckt tx_ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss

* frame counter
* latches on alternate phases pass word_clk on 125 ps a stage, so (half, middle) of each lane pair
* steps through 10 11 01 00, one state per 250 ps frame. word_clk is taken on ck90 first because its
* edges come with the ck0 rise, where a ck180 latch would be closing.
Xstart word_clk ck90 ck270 start start_b vdd vss pass_latch
Xhalf01 start ck180 ck0 half01 half01_b vdd vss pass_latch
Xhalf23 half01 ck0 ck180 half23 half23_b vdd vss pass_latch
Xmiddle01 half23 ck180 ck0 middle01 middle01_b vdd vss pass_latch
Xmiddle23 middle01 ck0 ck180 middle23 middle23_b vdd vss pass_latch

* load pulses
* bits 0 to 7 load from the word_clk rise until half01 rises, bits 8 to 15 while half23 is high
* and middle01 low. The word bits must hold until the second pulse ends, 420 ps after the word_clk rise at ss.
Xload_first word_clk half01_b load_first load_first_b vdd vss and2
Xload_second half23 middle01_b load_second load_second_b vdd vss and2

* word latches
Xbit0 d0 load_first load_first_b bit0 bit0_b vdd vss pass_latch
Xbit1 d1 load_first load_first_b bit1 bit1_b vdd vss pass_latch
Xbit2 d2 load_first load_first_b bit2 bit2_b vdd vss pass_latch
Xbit3 d3 load_first load_first_b bit3 bit3_b vdd vss pass_latch
Xbit4 d4 load_first load_first_b bit4 bit4_b vdd vss pass_latch
Xbit5 d5 load_first load_first_b bit5 bit5_b vdd vss pass_latch
Xbit6 d6 load_first load_first_b bit6 bit6_b vdd vss pass_latch
Xbit7 d7 load_first load_first_b bit7 bit7_b vdd vss pass_latch
Xbit8 d8 load_second load_second_b bit8 bit8_b vdd vss pass_latch
Xbit9 d9 load_second load_second_b bit9 bit9_b vdd vss pass_latch
Xbit10 d10 load_second load_second_b bit10 bit10_b vdd vss pass_latch
Xbit11 d11 load_second load_second_b bit11 bit11_b vdd vss pass_latch
Xbit12 d12 load_second load_second_b bit12 bit12_b vdd vss pass_latch
Xbit13 d13 load_second load_second_b bit13 bit13_b vdd vss pass_latch
Xbit14 d14 load_second load_second_b bit14 bit14_b vdd vss pass_latch
Xbit15 d15 load_second load_second_b bit15 bit15_b vdd vss pass_latch

* lane select
* lanes 0 and 1 step on the ck180 rise and lanes 2 and 3 on the ck0 rise, at least 60 ps
* from the closing edge of their retime latches
Xlane0 bit0_b bit4_b bit8_b bit12_b half01 half01_b middle01 middle01_b q0 vdd vss tg_mux4
Xlane1 bit1_b bit5_b bit9_b bit13_b half01 half01_b middle01 middle01_b q1 vdd vss tg_mux4
Xlane2 bit2_b bit6_b bit10_b bit14_b half23 half23_b middle23 middle23_b q2 vdd vss tg_mux4
Xlane3 bit3_b bit7_b bit11_b bit15_b half23 half23_b middle23 middle23_b q3 vdd vss tg_mux4
.ends tx_ser16to4
