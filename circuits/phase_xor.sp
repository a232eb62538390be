.subckt phase_xor a ab b bb out vdd vss

* each input sits next to the output in one branch and next to the rail in the other, so its two
* edges a period see the two positions in turn and neither input is systematically faster
Nupab upab ab vdd vdd pmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Nupb out b upab vdd pmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Nupbb upbb bb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Nupa out a upbb vdd pmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Ndowna out a downb vss nmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Ndownb downb b vss vss nmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Ndownbb out bb downab vss nmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase
Ndownab downab ab vss vss nmos_lvt l=21n nfin=1 $ minimum, the same gate load on every phase

Cupab upab vss {cwire}
Cupbb upbb vss {cwire}
Cdownb downb vss {cwire}
Cdownab downab vss {cwire}
Cout out vss {cwire}
.ends phase_xor
