vdd vdd 0 0.7
vin in 0 0.3
x1 in out1 vdd 0 stage
x2 out1 out2 vdd 0 stage
.dc vin 0 0.7 0.025
