* shared by the eight drivers of the byte, does not follow the corner
.subckt tx_package vddq_board vss_board vddq_die vss_die
Rvddq vddq_board vddq_via 50m
Lvddq vddq_via vddq_die 0.1n
Rvss vss_board vss_via 50m
Lvss vss_via vss_die 0.1n

* on-die decoupling
Cdecap vddq_die decap 1n
Rdecap decap vss_die 0.1
.ends tx_package
