.subckt pass_latch d en enb q qb vdd vss

* pass while en is high
Npassn node en d vss nmos_lvt l=21n nfin=1 $ minimum, every input here is a static cmos output
Npassp node enb d vdd pmos_lvt l=21n nfin=1 $ minimum, every input here is a static cmos output

Nforwardn qb node vss vss nmos_lvt l=21n nfin=1 $ drives the output inverter only
Nforwardp qb node vdd vdd pmos_lvt l=21n nfin=1 $ drives the output inverter only
Noutn q qb vss vss nmos_lvt l=21n nfin=1 $ one fin drives the feedback gate and up to four latch inputs
Noutp q qb vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the feedback gate and up to four latch inputs

* hold while en is low
Nkeepn node enb q vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nkeepp node en q vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node

Cnode node vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends pass_latch
