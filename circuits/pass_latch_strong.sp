.subckt pass_latch_strong d en enb q qb vdd vss

* pass while en is high
Npassn node en d vss nmos_lvt l=21n nfin=1 $ minimum, the input stays settled while the latch is open
Npassp node enb d vdd pmos_lvt l=21n nfin=1 $ minimum, the input stays settled while the latch is open

Nforwardn qb node vss vss nmos_lvt l=21n nfin=2 $ two fins for the output inverter or the counter's gates
Nforwardp qb node vdd vdd pmos_lvt l=21n nfin=2 $ two fins for the output inverter or the counter's gates
Noutn q qb vss vss nmos_lvt l=21n nfin=2 $ drives 2 ff of logic input, or the counter's window and latch gates
Noutp q qb vdd vdd pmos_lvt l=21n nfin=2 $ drives 2 ff of logic input, or the counter's window and latch gates

* hold while en is low
Nkeepn node enb q vss nmos_lvt l=21n nfin=1 $ minimum, only holds the node
Nkeepp node en q vdd pmos_lvt l=21n nfin=1 $ minimum, only holds the node

Cnode node vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends pass_latch_strong
