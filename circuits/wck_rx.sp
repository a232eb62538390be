.subckt wck_rx wck wckb duty0 duty1 duty2 duty3 duty4 ck8 ck8b vdd vss

* input coupling and gate bias
* each gate is biased by its own divider, so the wck common mode drops out and the duty
* trim works as an offset between the two gates, which the wck slope turns into time
Ccouplep wck gatep {30f*cap_scale} $ passes 8 ghz to the gate with little loss against the bias divider
Ccouplen wckb gaten {30f*cap_scale} $ matches ccouplep
Rtopp vdd gatep {11k*res_scale} $ with rbottomp sets 0.75 x vdd, 8.3k so the bias settles within a ns
Rbottomp gatep vss {33k*res_scale} $ with rtopp sets 0.75 x vdd, which leaves the mirrored tail its headroom
Rtopn vdd gaten {11k*res_scale} $ matches rtopp
Rbottomn gaten vss {33k*res_scale} $ matches rbottomp
Cgatep gatep vss {cwire}
Cgaten gaten vss {cwire}

* input pair
* resistor loads add no offset of their own. the tail mirrors a current set by a resistor of the
* same kind as the loads, so the output common mode stays near 0.4 to 0.46 v when the passives and
* the transistors go to opposite corners
Ninp ampn gatep tail vss nmos_lvt l=21n nfin=8 $ small-signal gain near 3 at 8 ghz into 5k
Ninn ampp gaten tail vss nmos_lvt l=21n nfin=8 $ matches ninp
Ntail tail tailbias vss vss nmos_lvt l=21n nfin=16 $ about 190 ua at tt, eight times the reference
Nreference tailbias tailbias vss vss nmos_lvt l=21n nfin=2 $ diode of the tail mirror
Rreference vdd tailbias {20k*res_scale} $ same kind as the loads, so their drop does not follow res_scale
Ctailbias tailbias vss {cwire}
Rloadn vdd ampn {5k*res_scale} $ gain of the pair at 8 ghz without a pmos load's offset
Rloadp vdd ampp {5k*res_scale} $ matches rloadn
Campn ampn vss {cwire}
Campp ampp vss {cwire}
Ctail tail vss {cwire}

* full swing
* each converter switches where ampp crosses ampn, whatever their common mode, which moves by
* 100 mV or more when the load resistors and the pair's current go to opposite corners
Xconvertp ampp ampn ck8drive vdd vss clock_converter
Xconvertn ampn ampp ck8bdrive vdd vss clock_converter

* outputs
* the nmos is the stronger side, which puts the crossing of ck8 and ck8b at 40 to 57 percent of
* vdd over the corners and the crossed passives, so the divider latches are never both transparent
Nck8n ck8 ck8drive vss vss nmos_lvt l=21n nfin=5 $ stronger than the pmos to centre the crossing
Nck8p ck8 ck8drive vdd vdd pmos_lvt l=21n nfin=4 $ about 2 ff of divider clock gates
Nck8bn ck8b ck8bdrive vss vss nmos_lvt l=21n nfin=5 $ matches nck8n
Nck8bp ck8b ck8bdrive vdd vdd pmos_lvt l=21n nfin=4 $ matches nck8p
Cck8 ck8 vss {cwire}
Cck8b ck8b vss {cwire}

* duty trim
* a positive code pulls gaten below its bias and stretches the high time of ck8, and a negative
* code pulls gatep. one unit, 820k against the 8.3k divider, is about 5 mV or 1 ps of ck8 high time.
* single resistors serve as binary weights because the offset is static, so the wire load
* of a switched net, behind at least 100k, cannot change it
Nsignn signb duty4 vss vss nmos_lvt l=21n nfin=1 $ static code, minimum
Nsignp signb duty4 vdd vdd pmos_lvt l=21n nfin=1 $ static code, minimum
Csignb signb vss {cwire}

Rtrimn0 gaten trimn0 {820k*res_scale} $ duty lsb, about 5 mv of gate offset, 1 ps
Rtrimn1 gaten trimn1 {410k*res_scale} $ twice the lsb weight
Rtrimn2 gaten trimn2 {205k*res_scale} $ four times the lsb weight
Rtrimn3 gaten trimn3 {102.5k*res_scale} $ eight times the lsb weight
Nbitn0 trimn0 duty0 sinkn vss nmos_lvt l=21n nfin=1 $ on resistance under 1 percent of its branch
Nbitn1 trimn1 duty1 sinkn vss nmos_lvt l=21n nfin=2 $ fins scale with the weight so the ratios stay binary
Nbitn2 trimn2 duty2 sinkn vss nmos_lvt l=21n nfin=4 $ fins scale with the weight so the ratios stay binary
Nbitn3 trimn3 duty3 sinkn vss nmos_lvt l=21n nfin=8 $ fins scale with the weight so the ratios stay binary
Nsinkn sinkn signb vss vss nmos_lvt l=21n nfin=4 $ shared by all weights, small drop at full code
Ctrimn0 trimn0 vss {cwire}
Ctrimn1 trimn1 vss {cwire}
Ctrimn2 trimn2 vss {cwire}
Ctrimn3 trimn3 vss {cwire}
Csinkn sinkn vss {cwire}

Rtrimp0 gatep trimp0 {820k*res_scale} $ duty lsb, about 5 mv of gate offset, 1 ps
Rtrimp1 gatep trimp1 {410k*res_scale} $ twice the lsb weight
Rtrimp2 gatep trimp2 {205k*res_scale} $ four times the lsb weight
Rtrimp3 gatep trimp3 {102.5k*res_scale} $ eight times the lsb weight
Nbitp0 trimp0 duty0 sinkp vss nmos_lvt l=21n nfin=1 $ matches nbitn0
Nbitp1 trimp1 duty1 sinkp vss nmos_lvt l=21n nfin=2 $ matches nbitn1
Nbitp2 trimp2 duty2 sinkp vss nmos_lvt l=21n nfin=4 $ matches nbitn2
Nbitp3 trimp3 duty3 sinkp vss nmos_lvt l=21n nfin=8 $ matches nbitn3
Nsinkp sinkp duty4 vss vss nmos_lvt l=21n nfin=4 $ matches nsinkn
Ctrimp0 trimp0 vss {cwire}
Ctrimp1 trimp1 vss {cwire}
Ctrimp2 trimp2 vss {cwire}
Ctrimp3 trimp3 vss {cwire}
Csinkp sinkp vss {cwire}

.ends wck_rx
