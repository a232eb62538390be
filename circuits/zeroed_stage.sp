.subckt zeroed_stage in out zero zerob vdd vss
Cinput in gate {5f*cap_scale} $ holds the stored threshold, large against the gate so little signal is lost
Nn out gate vss vss nmos_lvt l=21n nfin=1 $ minimum, gain near 6 about its own threshold
Np out gate vdd vdd pmos_lvt l=21n nfin=1 $ minimum, gain near 6 about its own threshold
Nzeron gate zero out vss nmos_lvt l=21n nfin=1 $ minimum, so it injects little charge on opening
Nzerop gate zerob out vdd pmos_lvt l=21n nfin=1 $ minimum, its charge opposes nzeron's
Cgate gate vss {cwire}
Cout out vss {cwire}
.ends zeroed_stage
