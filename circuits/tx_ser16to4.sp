.subckt tx_ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss

* frame counter
* latches on alternate phases pass word_clk on 125 ps a stage, so (half, middle) of each lane pair
* steps through 10 11 01 00, one state per 250 ps frame. word_clk is taken on ck90 first because its
* edges come with the ck0 rise, where a ck180 latch would be closing.
Nstart_in_n start_node ck90 word_clk vss nmos_lvt l=21n nfin=1 $ minimum, word_clk is quiet while it is open
Nstart_in_p start_node ck270 word_clk vdd pmos_lvt l=21n nfin=1 $ minimum, word_clk is quiet while it is open
Nstart_fwd_n start_b start_node vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one inverter
Nstart_fwd_p start_b start_node vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one inverter
Nstart_back_n start start_b vss vss nmos_lvt l=21n nfin=1 $ minimum, drives the next stage
Nstart_back_p start start_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives the next stage
Nstart_keep_n start_node ck270 start vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nstart_keep_p start_node ck90 start vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nhalf01_in_n half01_node ck180 start vss nmos_lvt l=21n nfin=1 $ minimum, its input settles 45 ps before it opens
Nhalf01_in_p half01_node ck0 start vdd pmos_lvt l=21n nfin=1 $ minimum, its input settles 45 ps before it opens
Nhalf01_fwd_n half01_b half01_node vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nhalf01_fwd_p half01_b half01_node vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nhalf01_back_n half01 half01_b vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nhalf01_back_p half01 half01_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nhalf01_keep_n half01_node ck0 half01 vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nhalf01_keep_p half01_node ck180 half01 vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nhalf23_in_n half23_node ck0 half01 vss nmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nhalf23_in_p half23_node ck180 half01 vdd pmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nhalf23_fwd_n half23_b half23_node vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nhalf23_fwd_p half23_b half23_node vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nhalf23_back_n half23 half23_b vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nhalf23_back_p half23 half23_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nhalf23_keep_n half23_node ck180 half23 vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nhalf23_keep_p half23_node ck0 half23 vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nmiddle01_in_n middle01_node ck180 half23 vss nmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nmiddle01_in_p middle01_node ck0 half23 vdd pmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nmiddle01_fwd_n middle01_b middle01_node vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nmiddle01_fwd_p middle01_b middle01_node vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nmiddle01_back_n middle01 middle01_b vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nmiddle01_back_p middle01 middle01_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nmiddle01_keep_n middle01_node ck0 middle01 vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nmiddle01_keep_p middle01_node ck180 middle01 vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nmiddle23_in_n middle23_node ck0 middle01 vss nmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nmiddle23_in_p middle23_node ck180 middle01 vdd pmos_lvt l=21n nfin=1 $ minimum, its input settles 100 ps before it opens
Nmiddle23_fwd_n middle23_b middle23_node vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nmiddle23_fwd_p middle23_b middle23_node vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates
Nmiddle23_back_n middle23 middle23_b vss vss nmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nmiddle23_back_p middle23 middle23_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives eight select gates and the next stage
Nmiddle23_keep_n middle23_node ck180 middle23 vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nmiddle23_keep_p middle23_node ck0 middle23 vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node

* load pulses
* bits 0 to 7 load from the word_clk rise until half01 rises, bits 8 to 15 while half23 is high
* and middle01 low. The word bits must hold until the second pulse ends, 420 ps after the word_clk rise at ss.
Nfirst_nand_pa load_first_b word_clk vdd vdd pmos_lvt l=21n nfin=2 $ drives one inverter
Nfirst_nand_pb load_first_b half01_b vdd vdd pmos_lvt l=21n nfin=2 $ drives one inverter
Nfirst_nand_na load_first_b word_clk first_nand_stack vss nmos_lvt l=21n nfin=2 $ drives one inverter
Nfirst_nand_nb first_nand_stack half01_b vss vss nmos_lvt l=21n nfin=2 $ drives one inverter
Nfirst_inv_n load_first load_first_b vss vss nmos_lvt l=21n nfin=2 $ drives sixteen one-fin gates
Nfirst_inv_p load_first load_first_b vdd vdd pmos_lvt l=21n nfin=2 $ drives sixteen one-fin gates
Nsecond_nand_pa load_second_b half23 vdd vdd pmos_lvt l=21n nfin=2 $ drives one inverter
Nsecond_nand_pb load_second_b middle01_b vdd vdd pmos_lvt l=21n nfin=2 $ drives one inverter
Nsecond_nand_na load_second_b half23 second_nand_stack vss nmos_lvt l=21n nfin=2 $ drives one inverter
Nsecond_nand_nb second_nand_stack middle01_b vss vss nmos_lvt l=21n nfin=2 $ drives one inverter
Nsecond_inv_n load_second load_second_b vss vss nmos_lvt l=21n nfin=2 $ drives sixteen one-fin gates
Nsecond_inv_p load_second load_second_b vdd vdd pmos_lvt l=21n nfin=2 $ drives sixteen one-fin gates

* word latches
Nbit0_in_n bit0 load_first d0 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit0_in_p bit0 load_first_b d0 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit0_fwd_n bit0_b bit0 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit0_fwd_p bit0_b bit0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit0_back_n bit0_keep bit0_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit0_back_p bit0_keep bit0_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit0_keep_n bit0 load_first_b bit0_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit0_keep_p bit0 load_first bit0_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit1_in_n bit1 load_first d1 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit1_in_p bit1 load_first_b d1 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit1_fwd_n bit1_b bit1 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit1_fwd_p bit1_b bit1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit1_back_n bit1_keep bit1_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit1_back_p bit1_keep bit1_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit1_keep_n bit1 load_first_b bit1_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit1_keep_p bit1 load_first bit1_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit2_in_n bit2 load_first d2 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit2_in_p bit2 load_first_b d2 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit2_fwd_n bit2_b bit2 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit2_fwd_p bit2_b bit2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit2_back_n bit2_keep bit2_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit2_back_p bit2_keep bit2_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit2_keep_n bit2 load_first_b bit2_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit2_keep_p bit2 load_first bit2_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit3_in_n bit3 load_first d3 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit3_in_p bit3 load_first_b d3 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit3_fwd_n bit3_b bit3 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit3_fwd_p bit3_b bit3 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit3_back_n bit3_keep bit3_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit3_back_p bit3_keep bit3_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit3_keep_n bit3 load_first_b bit3_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit3_keep_p bit3 load_first bit3_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit4_in_n bit4 load_first d4 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit4_in_p bit4 load_first_b d4 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit4_fwd_n bit4_b bit4 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit4_fwd_p bit4_b bit4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit4_back_n bit4_keep bit4_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit4_back_p bit4_keep bit4_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit4_keep_n bit4 load_first_b bit4_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit4_keep_p bit4 load_first bit4_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit5_in_n bit5 load_first d5 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit5_in_p bit5 load_first_b d5 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit5_fwd_n bit5_b bit5 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit5_fwd_p bit5_b bit5 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit5_back_n bit5_keep bit5_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit5_back_p bit5_keep bit5_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit5_keep_n bit5 load_first_b bit5_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit5_keep_p bit5 load_first bit5_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit6_in_n bit6 load_first d6 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit6_in_p bit6 load_first_b d6 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit6_fwd_n bit6_b bit6 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit6_fwd_p bit6_b bit6 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit6_back_n bit6_keep bit6_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit6_back_p bit6_keep bit6_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit6_keep_n bit6 load_first_b bit6_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit6_keep_p bit6 load_first bit6_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit7_in_n bit7 load_first d7 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit7_in_p bit7 load_first_b d7 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit7_fwd_n bit7_b bit7 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit7_fwd_p bit7_b bit7 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit7_back_n bit7_keep bit7_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit7_back_p bit7_keep bit7_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit7_keep_n bit7 load_first_b bit7_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit7_keep_p bit7 load_first bit7_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit8_in_n bit8 load_second d8 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit8_in_p bit8 load_second_b d8 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit8_fwd_n bit8_b bit8 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit8_fwd_p bit8_b bit8 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit8_back_n bit8_keep bit8_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit8_back_p bit8_keep bit8_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit8_keep_n bit8 load_second_b bit8_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit8_keep_p bit8 load_second bit8_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit9_in_n bit9 load_second d9 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit9_in_p bit9 load_second_b d9 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit9_fwd_n bit9_b bit9 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit9_fwd_p bit9_b bit9 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit9_back_n bit9_keep bit9_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit9_back_p bit9_keep bit9_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit9_keep_n bit9 load_second_b bit9_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit9_keep_p bit9 load_second bit9_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit10_in_n bit10 load_second d10 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit10_in_p bit10 load_second_b d10 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit10_fwd_n bit10_b bit10 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit10_fwd_p bit10_b bit10 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit10_back_n bit10_keep bit10_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit10_back_p bit10_keep bit10_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit10_keep_n bit10 load_second_b bit10_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit10_keep_p bit10 load_second bit10_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit11_in_n bit11 load_second d11 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit11_in_p bit11 load_second_b d11 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit11_fwd_n bit11_b bit11 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit11_fwd_p bit11_b bit11 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit11_back_n bit11_keep bit11_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit11_back_p bit11_keep bit11_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit11_keep_n bit11 load_second_b bit11_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit11_keep_p bit11 load_second bit11_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit12_in_n bit12 load_second d12 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit12_in_p bit12 load_second_b d12 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit12_fwd_n bit12_b bit12 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit12_fwd_p bit12_b bit12 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit12_back_n bit12_keep bit12_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit12_back_p bit12_keep bit12_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit12_keep_n bit12 load_second_b bit12_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit12_keep_p bit12 load_second bit12_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit13_in_n bit13 load_second d13 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit13_in_p bit13 load_second_b d13 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit13_fwd_n bit13_b bit13 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit13_fwd_p bit13_b bit13 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit13_back_n bit13_keep bit13_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit13_back_p bit13_keep bit13_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit13_keep_n bit13 load_second_b bit13_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit13_keep_p bit13 load_second bit13_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit14_in_n bit14 load_second d14 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit14_in_p bit14 load_second_b d14 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit14_fwd_n bit14_b bit14 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit14_fwd_p bit14_b bit14 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit14_back_n bit14_keep bit14_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit14_back_p bit14_keep bit14_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit14_keep_n bit14 load_second_b bit14_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit14_keep_p bit14 load_second bit14_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit15_in_n bit15 load_second d15 vss nmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit15_in_p bit15 load_second_b d15 vdd pmos_lvt l=21n nfin=1 $ minimum, the word bit is held for 500 ps
Nbit15_fwd_n bit15_b bit15 vss vss nmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit15_fwd_p bit15_b bit15 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, feeds one select switch
Nbit15_back_n bit15_keep bit15_b vss vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit15_back_p bit15_keep bit15_b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit15_keep_n bit15 load_second_b bit15_keep vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nbit15_keep_p bit15 load_second bit15_keep vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node

* lane select
* lanes 0 and 1 step on the ck180 rise and lanes 2 and 3 on the ck0 rise, at least 60 ps
* from the closing edge of their retime latches
Nfirst0_n outer0 half01 bit0_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfirst0_p outer0 half01_b bit0_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth0_n outer0 half01_b bit12_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth0_p outer0 half01 bit12_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond0_n inner0 half01 bit4_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond0_p inner0 half01_b bit4_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird0_n inner0 half01_b bit8_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird0_p inner0 half01 bit8_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter0_n pick0 middle01_b outer0 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter0_p pick0 middle01 outer0 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner0_n pick0 middle01 inner0 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner0_p pick0 middle01_b inner0 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nlane0_n q0 pick0 vss vss nmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nlane0_p q0 pick0 vdd vdd pmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nfirst1_n outer1 half01 bit1_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfirst1_p outer1 half01_b bit1_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth1_n outer1 half01_b bit13_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth1_p outer1 half01 bit13_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond1_n inner1 half01 bit5_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond1_p inner1 half01_b bit5_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird1_n inner1 half01_b bit9_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird1_p inner1 half01 bit9_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter1_n pick1 middle01_b outer1 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter1_p pick1 middle01 outer1 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner1_n pick1 middle01 inner1 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner1_p pick1 middle01_b inner1 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nlane1_n q1 pick1 vss vss nmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nlane1_p q1 pick1 vdd vdd pmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nfirst2_n outer2 half23 bit2_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfirst2_p outer2 half23_b bit2_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth2_n outer2 half23_b bit14_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth2_p outer2 half23 bit14_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond2_n inner2 half23 bit6_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond2_p inner2 half23_b bit6_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird2_n inner2 half23_b bit10_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird2_p inner2 half23 bit10_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter2_n pick2 middle23_b outer2 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter2_p pick2 middle23 outer2 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner2_n pick2 middle23 inner2 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner2_p pick2 middle23_b inner2 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nlane2_n q2 pick2 vss vss nmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nlane2_p q2 pick2 vdd vdd pmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nfirst3_n outer3 half23 bit3_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfirst3_p outer3 half23_b bit3_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth3_n outer3 half23_b bit15_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfourth3_p outer3 half23 bit15_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond3_n inner3 half23 bit7_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nsecond3_p inner3 half23_b bit7_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird3_n inner3 half23_b bit11_b vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nthird3_p inner3 half23 bit11_b vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter3_n pick3 middle23_b outer3 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nouter3_p pick3 middle23 outer3 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner3_n pick3 middle23 inner3 vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Ninner3_p pick3 middle23_b inner3 vdd pmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nlane3_n q3 pick3 vss vss nmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nlane3_p q3 pick3 vdd vdd pmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter

Cstart_node start_node vss {cwire}
Cstart_b start_b vss {cwire}
Cstart start vss {cwire}
Chalf01_node half01_node vss {cwire}
Chalf01_b half01_b vss {cwire}
Chalf01 half01 vss {cwire}
Chalf23_node half23_node vss {cwire}
Chalf23_b half23_b vss {cwire}
Chalf23 half23 vss {cwire}
Cmiddle01_node middle01_node vss {cwire}
Cmiddle01_b middle01_b vss {cwire}
Cmiddle01 middle01 vss {cwire}
Cmiddle23_node middle23_node vss {cwire}
Cmiddle23_b middle23_b vss {cwire}
Cmiddle23 middle23 vss {cwire}
Cload_first_b load_first_b vss {cwire}
Cfirst_nand_stack first_nand_stack vss {cwire}
Cload_first load_first vss {cwire}
Cload_second_b load_second_b vss {cwire}
Csecond_nand_stack second_nand_stack vss {cwire}
Cload_second load_second vss {cwire}
Cbit0 bit0 vss {cwire}
Cbit0_b bit0_b vss {cwire}
Cbit0_keep bit0_keep vss {cwire}
Cbit1 bit1 vss {cwire}
Cbit1_b bit1_b vss {cwire}
Cbit1_keep bit1_keep vss {cwire}
Cbit2 bit2 vss {cwire}
Cbit2_b bit2_b vss {cwire}
Cbit2_keep bit2_keep vss {cwire}
Cbit3 bit3 vss {cwire}
Cbit3_b bit3_b vss {cwire}
Cbit3_keep bit3_keep vss {cwire}
Cbit4 bit4 vss {cwire}
Cbit4_b bit4_b vss {cwire}
Cbit4_keep bit4_keep vss {cwire}
Cbit5 bit5 vss {cwire}
Cbit5_b bit5_b vss {cwire}
Cbit5_keep bit5_keep vss {cwire}
Cbit6 bit6 vss {cwire}
Cbit6_b bit6_b vss {cwire}
Cbit6_keep bit6_keep vss {cwire}
Cbit7 bit7 vss {cwire}
Cbit7_b bit7_b vss {cwire}
Cbit7_keep bit7_keep vss {cwire}
Cbit8 bit8 vss {cwire}
Cbit8_b bit8_b vss {cwire}
Cbit8_keep bit8_keep vss {cwire}
Cbit9 bit9 vss {cwire}
Cbit9_b bit9_b vss {cwire}
Cbit9_keep bit9_keep vss {cwire}
Cbit10 bit10 vss {cwire}
Cbit10_b bit10_b vss {cwire}
Cbit10_keep bit10_keep vss {cwire}
Cbit11 bit11 vss {cwire}
Cbit11_b bit11_b vss {cwire}
Cbit11_keep bit11_keep vss {cwire}
Cbit12 bit12 vss {cwire}
Cbit12_b bit12_b vss {cwire}
Cbit12_keep bit12_keep vss {cwire}
Cbit13 bit13 vss {cwire}
Cbit13_b bit13_b vss {cwire}
Cbit13_keep bit13_keep vss {cwire}
Cbit14 bit14 vss {cwire}
Cbit14_b bit14_b vss {cwire}
Cbit14_keep bit14_keep vss {cwire}
Cbit15 bit15 vss {cwire}
Cbit15_b bit15_b vss {cwire}
Cbit15_keep bit15_keep vss {cwire}
Couter0 outer0 vss {cwire}
Cinner0 inner0 vss {cwire}
Cpick0 pick0 vss {cwire}
Cq0 q0 vss {cwire}
Couter1 outer1 vss {cwire}
Cinner1 inner1 vss {cwire}
Cpick1 pick1 vss {cwire}
Cq1 q1 vss {cwire}
Couter2 outer2 vss {cwire}
Cinner2 inner2 vss {cwire}
Cpick2 pick2 vss {cwire}
Cq2 q2 vss {cwire}
Couter3 outer3 vss {cwire}
Cinner3 inner3 vss {cwire}
Cpick3 pick3 vss {cwire}
Cq3 q3 vss {cwire}
.ends tx_ser16to4
