.subckt duty_det i ib q qb chop ck up vdd vss

* i xor q and its complement, each phase loading both gates alike
Xpulse i ib q qb pulse vdd vss phase_xor
Xgap qb q i ib gap vdd vss phase_xor

* averages
Xaveragepulse pulse pulseaverage vss duty_average
Xaveragegap gap gapaverage vss duty_average

* chop
* the averages swap at the comparator, so its own offset keeps its sign while the duty error
* changes sign, and the logic's sum over both chop states holds only the duty error
Nchopbn chopb chop vss vss nmos_lvt l=21n nfin=1 $ static control, minimum
Nchopbp chopb chop vdd vdd pmos_lvt l=21n nfin=1 $ static control, minimum
Xstraightp pulseaverage inp chopb chop vdd vss transfer_gate
Xstraightn gapaverage inn chopb chop vdd vss transfer_gate
Xcrossp gapaverage inp chop chopb vdd vss transfer_gate
Xcrossn pulseaverage inn chop chopb vdd vss transfer_gate

* comparator timing
* while ck is low every stage is shorted to its own threshold and the first sees inp. on the rising
* edge the stages open in order, first to last, so each absorbs the charge its predecessor injects,
* and only then does the first stage see inn
Xclock1 ck clock1 vdd vss delay_stage
Xclock2 clock1 clock2 vdd vss delay_stage
Xclock3 clock2 clock3 vdd vss delay_stage
Xclock4 clock3 clock4 vdd vss delay_stage
Xclock5 clock4 clock5 vdd vss delay_stage
Xclock6 clock5 clock6 vdd vss delay_stage
Xclock7 clock6 clock7 vdd vss delay_stage
Xclock8 clock7 clock8 vdd vss delay_stage
Nckbn ckb ck vss vss nmos_lvt l=21n nfin=1 $ minimum, clocks the output flop
Nckbp ckb ck vdd vdd pmos_lvt l=21n nfin=1 $ minimum, clocks the output flop

* comparator
* three inverters that store their own thresholds, so no pair of devices has to match, and the
* stored offset is the same in both chop states
Xselectp inp sample clock7 clock8 vdd vss transfer_gate
Xselectn inn sample clock8 clock7 vdd vss transfer_gate
Xfirst sample first clock1 clock2 vdd vss zeroed_stage
Xsecond first second clock3 clock4 vdd vss zeroed_stage
Xthird second third clock5 clock6 vdd vss zeroed_stage
Nfourthn fourth third vss vss nmos_lvt l=21n nfin=1 $ minimum, drives one flop input
Nfourthp fourth third vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one flop input

* hold the decision from one falling edge of ck to the next, up high when the pulse average is the
* lower at chop 0
Xmaster fourth ck ckb held vdd vss cinv_latch
Xslave held ckb ck up vdd vss cinv_latch

Cpulseaverage pulseaverage vss {cwire}
Cgapaverage gapaverage vss {cwire}
Cinp inp vss {cwire}
Cinn inn vss {cwire}
Cchopb chopb vss {cwire}
Cckb ckb vss {cwire}
Csample sample vss {cwire}
Cheld held vss {cwire}
.ends duty_det
