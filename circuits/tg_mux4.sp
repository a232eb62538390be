.subckt tg_mux4 first second third fourth half half_b middle middle_b out vdd vss

* half picks within each pair
Nfirst_n outer half first vss nmos_lvt l=21n nfin=1 $ minimum, settles in a few ps into a small node
Nfirst_p outer half_b first vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n
Nfourth_n outer half_b fourth vss nmos_lvt l=21n nfin=1 $ matches nfirst_n
Nfourth_p outer half fourth vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n
Nsecond_n inner half second vss nmos_lvt l=21n nfin=1 $ matches nfirst_n
Nsecond_p inner half_b second vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n
Nthird_n inner half_b third vss nmos_lvt l=21n nfin=1 $ matches nfirst_n
Nthird_p inner half third vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n

* middle picks the pair
Nouter_n pick middle_b outer vss nmos_lvt l=21n nfin=1 $ matches nfirst_n
Nouter_p pick middle outer vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n
Ninner_n pick middle inner vss nmos_lvt l=21n nfin=1 $ matches nfirst_n
Ninner_p pick middle_b inner vdd pmos_lvt l=21n nfin=1 $ matches nfirst_n

* output inverter
Nout_n out pick vss vss nmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter
Nout_p out pick vdd vdd pmos_lvt l=21n nfin=2 $ drives one retime latch input and its inverter

Couter outer vss {cwire}
Cinner inner vss {cwire}
Cpick pick vss {cwire}
Cout out vss {cwire}
.ends tg_mux4
