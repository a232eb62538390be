.subckt pod_driver pu_n pd pad vddq vss
Nup up pu_n vddq vddq pmos_lvt l=21n nfin=620 $ about 13 ohm on, a third of the 40 ohm leg at tt
Rup up pad {27*res_scale} $ ideal share keeps the leg linear over the 350 mV swing
Ndn dn pd vss vss nmos_lvt l=21n nfin=460 $ 13 ohm at the 0.35 v zero level, a third of the 40 ohm leg at tt
Rdn dn pad {27*res_scale} $ ideal share keeps the leg linear over the 350 mV swing
Cup up vss {cwire}
Cdn dn vss {cwire}
Cpad pad vss {cwire}
.ends pod_driver
