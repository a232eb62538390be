.subckt pn_latch d db ck ckb q qb vdd vss

* loads
Nload_q q vss vdd vdd pmos_lvt l=21n nfin=1 $ one fin keeps the static current near 40 ua and the low level near 0.1 v
Nload_qb qb vss vdd vdd pmos_lvt l=21n nfin=1 $ matches the q load

* track
Ntrack_d qb d track vss nmos_lvt l=21n nfin=3 $ three fins with the clock switch pull qb to about 0.1 v against the one-fin load
Ntrack_db q db track vss nmos_lvt l=21n nfin=3 $ matches the d side
Nck track ck vss vss nmos_lvt l=21n nfin=4 $ clock switch in place of a tail, wide so its drop stays small

* hold
Nhold_q q qb keep vss nmos_lvt l=21n nfin=2 $ regeneration only has to beat the one-fin load
Nhold_qb qb q keep vss nmos_lvt l=21n nfin=2 $ matches the q side
Nckb keep ckb vss vss nmos_lvt l=21n nfin=4 $ same width as the track clock switch

Cq q vss {cwire}
Cqb qb vss {cwire}
Ctrack track vss {cwire}
Ckeep keep vss {cwire}
.ends pn_latch
