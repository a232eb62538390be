.subckt rx_des4to16 d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd vss

* ck0 enters through one buffer, whose copies load the other three phases equally
Xck ck0 ck ckb vdd vss clock_input

* johnson counter on ck0, one state per quarter of the word
* states a b: 00, 10, 11, 01
Xamaster bb ckb ck am amb vdd vss pass_latch
Xaslave am ck ckb a ab vdd vss pass_latch_strong
Xbmaster a ckb ck bm bmb vdd vss pass_latch
Xbslave bm ck ckb b bb vdd vss pass_latch_strong

* word clock rises with the output window, 50 % duty
* it keeps a latch of its own, one gate from its input, so that it rises before the word changes
Nwordin wordnode ckb ab vss nmos_lvt l=21n nfin=1 $ input gate, minimum
Nwordip wordnode ck ab vdd pmos_lvt l=21n nfin=1 $ input gate, minimum
Nwordan rx_word_clk wordnode vss vss nmos_lvt l=21n nfin=3 $ drives the port and logic input
Nwordap rx_word_clk wordnode vdd vdd pmos_lvt l=21n nfin=3 $ drives the port and logic input
Nwordbn wordkeep rx_word_clk vss vss nmos_lvt l=21n nfin=1 $ holds the node
Nwordbp wordkeep rx_word_clk vdd vdd pmos_lvt l=21n nfin=1 $ holds the node
Nwordkn wordnode ck wordkeep vss nmos_lvt l=21n nfin=1 $ feedback gate, minimum
Nwordkp wordnode ckb wordkeep vdd pmos_lvt l=21n nfin=1 $ feedback gate, minimum

* lane 2 changes just after ck0 rises, so it moves to the falling edge first
Xlatemaster d2 ck ckb latem latemb vdd vss pass_latch
Xlateslave latem ckb ck late2 late2b vdd vss pass_latch

* output window: ck0 low in state 10
Nwinn1 winb ckb win1 vss nmos_lvt l=21n nfin=2 $ three in series; two fins hold the old word until some 30 ps after the word clock rises
Nwinn2 win1 a win2 vss nmos_lvt l=21n nfin=2 $ three in series; two fins hold the old word until some 30 ps after the word clock rises
Nwinn3 win2 bb vss vss nmos_lvt l=21n nfin=2 $ three in series; two fins hold the old word until some 30 ps after the word clock rises
Nwinp1 winb ckb vdd vdd pmos_lvt l=21n nfin=2 $ closes the window as ck0 rises
Nwinp2 winb a vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nwinp3 winb bb vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nwinn win winb vss vss nmos_lvt l=21n nfin=3 $ clocks sixteen output latches
Nwinp win winb vdd vdd pmos_lvt l=21n nfin=3 $ clocks sixteen output latches

* first rank, quarter 0: ck0 low in state 11, so it opens only after the output window has shut
Nq0winn1 q0winb ckb q0win1 vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winn2 q0win1 a q0win2 vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winn3 q0win2 b vss vss nmos_lvt l=21n nfin=2 $ three in series, four latches of load
Nq0winp1 q0winb ckb vdd vdd pmos_lvt l=21n nfin=1 $ closes the window as ck0 rises
Nq0winp2 q0winb a vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq0winp3 q0winb b vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq0winn q0win q0winb vss vss nmos_lvt l=21n nfin=1 $ four latches
Nq0winp q0win q0winb vdd vdd pmos_lvt l=21n nfin=1 $ four latches
Xq0b0 late2 q0win q0winb r0 r0b vdd vss pass_latch
Xq0b1 d3 q0win q0winb r1 r1b vdd vss pass_latch
Xq0b2 d0 q0win q0winb r2 r2b vdd vss pass_latch
Xq0b3 d1 q0win q0winb r3 r3b vdd vss pass_latch

* first rank, quarter 1: state 01
Nq1winn1 q1winb ab q1win1 vss nmos_lvt l=21n nfin=2 $ two in series, four latches of load
Nq1winn2 q1win1 b vss vss nmos_lvt l=21n nfin=2 $ two in series, four latches of load
Nq1winp1 q1winb ab vdd vdd pmos_lvt l=21n nfin=1 $ state change, slow
Nq1winp2 q1winb b vdd vdd pmos_lvt l=21n nfin=2 $ b falls last of all the window edges, after the buffered clock, so it closes fast
Nq1winn q1win q1winb vss vss nmos_lvt l=21n nfin=2 $ four latches, closes fast with nq1winp2
Nq1winp q1win q1winb vdd vdd pmos_lvt l=21n nfin=1 $ four latches
Xq1b4 late2 q1win q1winb r4 r4b vdd vss pass_latch
Xq1b5 d3 q1win q1winb r5 r5b vdd vss pass_latch
Xq1b6 d0 q1win q1winb r6 r6b vdd vss pass_latch
Xq1b7 d1 q1win q1winb r7 r7b vdd vss pass_latch

* first rank, quarter 2: states 01 and 00
Xq2b8 late2 ab a r8 r8b vdd vss pass_latch
Xq2b9 d3 ab a r9 r9b vdd vss pass_latch
Xq2b10 d0 ab a r10 r10b vdd vss pass_latch
Xq2b11 d1 ab a r11 r11b vdd vss pass_latch

* output latches, open in the window; quarter 3 comes straight from the lanes
Xw0 r0 win winb w0 w0b vdd vss pass_latch_strong
Xw1 r1 win winb w1 w1b vdd vss pass_latch_strong
Xw2 r2 win winb w2 w2b vdd vss pass_latch_strong
Xw3 r3 win winb w3 w3b vdd vss pass_latch_strong
Xw4 r4 win winb w4 w4b vdd vss pass_latch_strong
Xw5 r5 win winb w5 w5b vdd vss pass_latch_strong
Xw6 r6 win winb w6 w6b vdd vss pass_latch_strong
Xw7 r7 win winb w7 w7b vdd vss pass_latch_strong
Xw8 r8 win winb w8 w8b vdd vss pass_latch_strong
Xw9 r9 win winb w9 w9b vdd vss pass_latch_strong
Xw10 r10 win winb w10 w10b vdd vss pass_latch_strong
Xw11 r11 win winb w11 w11b vdd vss pass_latch_strong
Xw12 late2 win winb w12 w12b vdd vss pass_latch_strong
Xw13 d3 win winb w13 w13b vdd vss pass_latch_strong
Xw14 d0 win winb w14 w14b vdd vss pass_latch_strong
Xw15 d1 win winb w15 w15b vdd vss pass_latch_strong

* wire load, the cells carry their own
Cwordnode wordnode vss {cwire}
Crx_word_clk rx_word_clk vss {cwire}
Cwordkeep wordkeep vss {cwire}
Cwinb winb vss {cwire}
Cwin1 win1 vss {cwire}
Cwin2 win2 vss {cwire}
Cwin win vss {cwire}
Cq0winb q0winb vss {cwire}
Cq0win1 q0win1 vss {cwire}
Cq0win2 q0win2 vss {cwire}
Cq0win q0win vss {cwire}
Cq1winb q1winb vss {cwire}
Cq1win1 q1win1 vss {cwire}
Cq1win q1win vss {cwire}

.ends rx_des4to16
