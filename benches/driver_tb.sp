driver_tb: predriver, pod driver, trace and termination at 16 Gb/s
.include $ROOT/channel/trace.sp

vcore vdd 0 {vdd}
vtx vddq_tx 0 {vddq}
vrx vddq_rx 0 {vddq}
vquiet vddq_nb 0 {vddq}
vodt odt_src 0 {vdd}
rodt odt_src odt 1k

* from 250 ps, 62.5 ps a bit, 10 ps edges: 8 ones, 8 zeros, then prbs7
vdata src 0 pwl(
+ 0 0 245p 0 255p {vdd} 745p {vdd} 755p 0 1620p 0 1630p {vdd} 1682.5p {vdd} 1692.5p 0 1995p 0 2005p {vdd}
+ 2120p {vdd} 2130p 0 2370p 0 2380p {vdd} 2432.5p {vdd} 2442.5p 0 2495p 0 2505p {vdd} 2557.5p {vdd} 2567.5p 0
+ 2745p 0 2755p {vdd} 2995p {vdd} 3005p 0 3120p 0 3130p {vdd} 3182.5p {vdd} 3192.5p 0 3370p 0 3380p {vdd}
+ 3432.5p {vdd} 3442.5p 0 3495p 0 3505p {vdd} 3620p {vdd} 3630p 0 3745p 0 3755p {vdd} 3932.5p {vdd} 3942.5p 0
+ 3995p 0 4005p {vdd} 4057.5p {vdd} 4067.5p 0 4120p 0 4130p {vdd} 4182.5p {vdd} 4192.5p 0 4307.5p 0
+ 4317.5p {vdd} 4620p {vdd} 4630p 0 4682.5p 0 4692.5p {vdd} 4745p {vdd} 4755p 0 4995p 0 5005p {vdd}
+ 5182.5p {vdd} 5192.5p 0 5370p 0 5380p {vdd} 5432.5p {vdd} 5442.5p 0 5557.5p 0 5567.5p {vdd} 5620p {vdd}
+ 5630p 0 5745p 0 5755p {vdd} 5870p {vdd} 5880p 0 5932.5p 0 5942.5p {vdd} 6057.5p {vdd} 6067.5p 0 6120p 0
+ 6130p {vdd} 6182.5p {vdd} 6192.5p 0 6245p 0 6255p {vdd} 6370p {vdd} 6380p 0 6432.5p 0 6442.5p {vdd}
+ 6682.5p {vdd} 6692.5p 0 6745p 0 6755p {vdd} 6870p {vdd} 6880p 0 7057.5p 0 7067.5p {vdd} 7182.5p {vdd}
+ 7192.5p 0 7245p 0 7255p {vdd} 7307.5p {vdd} 7317.5p 0 7432.5p 0 7442.5p {vdd} 7495p {vdd} 7505p 0 7557.5p 0
+ 7567.5p {vdd} 7745p {vdd} 7755p 0 7807.5p 0 7817.5p {vdd} 7995p {vdd} 8005p 0 8120p 0 8130p {vdd}
+ 8245p {vdd} 8255p 0 8370p 0 8380p {vdd} 8432.5p {vdd} 8442.5p 0 8495p 0 8505p {vdd} 8557.5p {vdd} 8567.5p 0
+ 8620p 0 8630p {vdd} 8682.5p {vdd} 8692.5p 0 8745p 0 8755p {vdd}
+ )
rdata src in {40*res_scale}

xpre in pu_n pd vdd 0 tx_predriver
xdrv pu_n pd txpad vddq_tx 0 pod_driver
ctx txpad 0 {180f*cap_scale}
xline an txpad bn af rxpad bf 0 dq_trace3
crx rxpad 0 {180f*cap_scale}
xterm rxpad odt vddq_rx 0 rx_term

* quiet neighbours
ran an vddq_nb 40
rbn bn vddq_nb 40
raf af vddq_nb 40
rbf bf vddq_nb 40

.control
* uniform 0.5 ps output so the eye can be read by index
option interp
tran 0.5p 9.4n

meas tran vcore find v(vdd) at=10p
meas tran high find v(vddq_tx) at=10p
meas tran tx_low find v(txpad) at=200p
meas tran rx_low find v(rxpad) at=200p

* tx pad edges, 20-80 %, mean of 20 of each
let v20 = tx_low + 0.2 * (high - tx_low)
let v80 = tx_low + 0.8 * (high - tx_low)
let rise_sum = 0
let fall_sum = 0
let k = 1
while k <= 20
  let edge = -1
  meas tran edge trig v(txpad) val=$&v20 rise=$&k targ v(txpad) val=$&v80 rise=$&k
  if edge < 0
    echo "error: tx pad rise $&k not timed"
    quit 1
  end
  let rise_sum = rise_sum + edge
  let edge = -1
  meas tran edge trig v(txpad) val=$&v80 fall=$&k targ v(txpad) val=$&v20 fall=$&k
  if edge < 0
    echo "error: tx pad fall $&k not timed"
    quit 1
  end
  let fall_sum = fall_sum + edge
  let k = k + 1
end
let tx_rise_ps = rise_sum / 20 * 1e12
let tx_fall_ps = fall_sum / 20 * 1e12

* rx pad edges on the first long runs
let v20 = rx_low + 0.2 * (high - rx_low)
let v80 = rx_low + 0.8 * (high - rx_low)
let edge = -1
meas tran edge trig v(rxpad) val=$&v20 rise=1 targ v(rxpad) val=$&v80 rise=1
if edge < 0
  echo "error: rx pad rise not timed"
  quit 1
end
let rx_rise_ps = edge * 1e12
let edge = -1
meas tran edge trig v(rxpad) val=$&v80 fall=1 targ v(rxpad) val=$&v20 fall=1
if edge < 0
  echo "error: rx pad fall not timed"
  quit 1
end
let rx_fall_ps = edge * 1e12

* delays from the source, first edges of the preamble
let half = vcore / 2
let tx_mid = (tx_low + high) / 2
let rx_mid = (rx_low + high) / 2
let delay = -1
meas tran delay trig v(src) val=$&half rise=1 targ v(txpad) val=$&tx_mid rise=1
if delay < 0
  echo "error: no rise delay to the tx pad"
  quit 1
end
let tx_delay_rise_ps = delay * 1e12
let delay = -1
meas tran delay trig v(src) val=$&half fall=1 targ v(txpad) val=$&tx_mid fall=1
if delay < 0
  echo "error: no fall delay to the tx pad"
  quit 1
end
let tx_delay_fall_ps = delay * 1e12
let delay = -1
meas tran delay trig v(src) val=$&half rise=1 targ v(rxpad) val=$&rx_mid rise=1
if delay < 0
  echo "error: no rise delay to the rx pad"
  quit 1
end
let launch_to_rx_ps = delay * 1e12

* eye at the far pad, prbs7 bits 8 to 126, best phase within 24 ps of the bit centre
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let start = 250p + 16 * 62.5p + launch_to_rx_ps * 1e-12
let step = 0.5p
let best = -1
let phase = -24p
while phase <= 24p
  let one_min = 1
  let zero_max = 0
  let one_sum = 0
  let zero_sum = 0
  let ones = 0
  let k = 8
  while k < 127
    let t = start + (k + 0.5) * 62.5p + phase
    let sample = v(rxpad)[floor(t / step + 0.5)]
    if bits[k] > 0.5
      let one_min = min(one_min, sample)
      let one_sum = one_sum + sample
      let ones = ones + 1
    else
      let zero_max = max(zero_max, sample)
      let zero_sum = zero_sum + sample
    end
    let k = k + 1
  end
  if one_min - zero_max > best
    let best = one_min - zero_max
    let eye_one_min_v = one_min
    let eye_zero_max_v = zero_max
    let eye_one_mean_v = one_sum / ones
    let eye_zero_mean_v = zero_sum / (119 - ones)
    let eye_phase_ps = floor(phase * 1e12 + 0.5)
  end
  let phase = phase + 4p
end
let eye_height_mv = best * 1e3

echo "tx_rise_ps = $&tx_rise_ps"
echo "tx_fall_ps = $&tx_fall_ps"
echo "rx_rise_ps = $&rx_rise_ps"
echo "rx_fall_ps = $&rx_fall_ps"
echo "tx_delay_rise_ps = $&tx_delay_rise_ps"
echo "tx_delay_fall_ps = $&tx_delay_fall_ps"
echo "launch_to_rx_ps = $&launch_to_rx_ps"
echo "eye_one_mean_v = $&eye_one_mean_v"
echo "eye_zero_mean_v = $&eye_zero_mean_v"
echo "eye_one_min_v = $&eye_one_min_v"
echo "eye_zero_max_v = $&eye_zero_max_v"
echo "eye_height_mv = $&eye_height_mv"
echo "eye_phase_ps = $&eye_phase_ps"
.endc
.end
