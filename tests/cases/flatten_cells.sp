* inverter with a source resistor, two of them in a stage
.subckt inv in out vdd vss
Np out in vdd vdd pmos_lvt l=21n nfin=2 $ pull-up
Nn out in src vss nmos_lvt l=21n
+ nfin=3 $ pull-down
Rsrc src vss 400
Cout out vss 0.2f
.ends inv

.subckt stage in out vdd vss
xa in mid vdd vss inv
Rmid mid tap 2k ; series resistor
xb tap out vdd vss inv
Rload out vss 20k
.ends stage
