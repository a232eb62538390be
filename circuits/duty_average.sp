.subckt duty_average in out vss
R1 in first {25k*res_scale} $ three 0.25 ns poles leave about 1 mV of 8 ghz ripple and settle in 2 ns
C1 first vss {10f*cap_scale} $ with r1 the first 0.25 ns pole
R2 first second {25k*res_scale} $ matches r1
C2 second vss {10f*cap_scale} $ matches c1
R3 second out {25k*res_scale} $ matches r1
C3 out vss {10f*cap_scale} $ matches c1, with the comparator's gates
Cfirst first vss {cwire}
Csecond second vss {cwire}
.ends duty_average
