.subckt cinv_latch d en enb q vdd vss

* clocked inverter in, on while en is high
Ninp inp d vdd vdd pmos_lvt l=21n nfin=1 $ gate input keeps kickback off the pseudo-nmos d
Ninpc node enb inp vdd pmos_lvt l=21n nfin=1 $ minimum, drives the output inverter alone
Ninnc node en inn vss nmos_lvt l=21n nfin=1 $ minimum, drives the output inverter alone
Ninn inn d vss vss nmos_lvt l=21n nfin=1 $ gate input keeps kickback off the pseudo-nmos d

Noutp q node vdd vdd pmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire
Noutn q node vss vss nmos_lvt l=21n nfin=2 $ drives the deserializer inputs and wire

* clocked feedback inverter, on while en is low
Nkeepp keepp q vdd vdd pmos_lvt l=21n nfin=1 $ feedback, only holds the node
Nkeeppc node en keepp vdd pmos_lvt l=21n nfin=1 $ feedback, only holds the node
Nkeepnc node enb keepn vss nmos_lvt l=21n nfin=1 $ feedback, only holds the node
Nkeepn keepn q vss vss nmos_lvt l=21n nfin=1 $ feedback, only holds the node

Cinp inp vss {cwire}
Cinn inn vss {cwire}
Cnode node vss {cwire}
Ckeepp keepp vss {cwire}
Ckeepn keepn vss {cwire}
Cq q vss {cwire}
.ends cinv_latch
