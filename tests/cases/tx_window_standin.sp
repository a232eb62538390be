* Deliberate stand-in for tests/test_tx_window.py, not a design. Ideal switches hold each word bit
* while its load pulse is high, load_first from 20 ps to 150 ps after each word_clk rise at 500 ps + n x 1 ns
* and load_second from 300 ps to 400 ps, and bit i of the held word reaches y 2 ps after 250 ps + i x 62.5 ps.
.subckt serializer_standin d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk y vdd vss
Vfirst load_first vss PULSE(0 0.7 519.5p 1p 1p 129p 1000p)
Vsecond load_second vss PULSE(0 0.7 799.5p 1p 1p 99p 1000p)
.model hold sw vt=0.35 vh=0 ron=10 roff=1e12
S0 d0 h0 load_first vss hold
C0 h0 vss 10f
S1 d1 h1 load_first vss hold
C1 h1 vss 10f
S2 d2 h2 load_first vss hold
C2 h2 vss 10f
S3 d3 h3 load_first vss hold
C3 h3 vss 10f
S4 d4 h4 load_first vss hold
C4 h4 vss 10f
S5 d5 h5 load_first vss hold
C5 h5 vss 10f
S6 d6 h6 load_first vss hold
C6 h6 vss 10f
S7 d7 h7 load_first vss hold
C7 h7 vss 10f
S8 d8 h8 load_second vss hold
C8 h8 vss 10f
S9 d9 h9 load_second vss hold
C9 h9 vss 10f
S10 d10 h10 load_second vss hold
C10 h10 vss 10f
S11 d11 h11 load_second vss hold
C11 h11 vss 10f
S12 d12 h12 load_second vss hold
C12 h12 vss 10f
S13 d13 h13 load_second vss hold
C13 h13 vss 10f
S14 d14 h14 load_second vss hold
C14 h14 vss 10f
S15 d15 h15 load_second vss hold
C15 h15 vss 10f
Vslot0 s0 vss PULSE(0 1 751.5p 1p 1p 61.5p 1000p)
Vslot1 s1 vss PULSE(0 1 814p 1p 1p 61.5p 1000p)
Vslot2 s2 vss PULSE(0 1 876.5p 1p 1p 61.5p 1000p)
Vslot3 s3 vss PULSE(0 1 939p 1p 1p 61.5p 1000p)
Vslot4 s4 vss PULSE(0 1 1001.5p 1p 1p 61.5p 1000p)
Vslot5 s5 vss PULSE(0 1 1064p 1p 1p 61.5p 1000p)
Vslot6 s6 vss PULSE(0 1 1126.5p 1p 1p 61.5p 1000p)
Vslot7 s7 vss PULSE(0 1 1189p 1p 1p 61.5p 1000p)
Vslot8 s8 vss PULSE(0 1 1251.5p 1p 1p 61.5p 1000p)
Vslot9 s9 vss PULSE(0 1 1314p 1p 1p 61.5p 1000p)
Vslot10 s10 vss PULSE(0 1 1376.5p 1p 1p 61.5p 1000p)
Vslot11 s11 vss PULSE(0 1 1439p 1p 1p 61.5p 1000p)
Vslot12 s12 vss PULSE(0 1 1501.5p 1p 1p 61.5p 1000p)
Vslot13 s13 vss PULSE(0 1 1564p 1p 1p 61.5p 1000p)
Vslot14 s14 vss PULSE(0 1 1626.5p 1p 1p 61.5p 1000p)
Vslot15 s15 vss PULSE(0 1 1689p 1p 1p 61.5p 1000p)
By y vss V = v(h0)*v(s0) + v(h1)*v(s1) + v(h2)*v(s2) + v(h3)*v(s3)
+ + v(h4)*v(s4) + v(h5)*v(s5) + v(h6)*v(s6) + v(h7)*v(s7)
+ + v(h8)*v(s8) + v(h9)*v(s9) + v(h10)*v(s10) + v(h11)*v(s11)
+ + v(h12)*v(s12) + v(h13)*v(s13) + v(h14)*v(s14) + v(h15)*v(s15)
.ends serializer_standin
