.subckt clk_buf in out vdd vss
Nfirstn mid in vss vss nmos_lvt l=21n nfin=4 $ fan-out near 4 into the output stage
Nfirstp mid in vdd vdd pmos_lvt l=21n nfin=4 $ fan-out near 4 into the output stage
Nsecondn out mid vss vss nmos_lvt l=21n nfin=14 $ about 14 ps 20 to 80 percent edges at ss into two slicer clocks and 2 ff
Nsecondp out mid vdd vdd pmos_lvt l=21n nfin=18 $ strong rising edge, where the slicers sample and mismatch matters most
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends clk_buf
