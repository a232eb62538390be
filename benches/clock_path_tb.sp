clock path from the wck pins to the four slicer phases, with the duty trim at 0, +-1 and +-15

* supplies ramp from zero, so the divider has to start by itself
Vsupplyrx vddrx 0 PWL(0 0 200p {vdd})
Vsupplydiv vdddiv 0 PWL(0 0 200p {vdd})
Vsupplybuf vddbuf 0 PWL(0 0 200p {vdd})
Vcodehigh codehigh 0 {vdd}

* wck pair as it arrives after the trace, 185 mV a side around 0.75 x vddq
* the 33.6 ps ramps give 11 mV/ps across the crossing, and 20 ohm is the trace in parallel with the termination
Vwck wcksource 0 PULSE({0.75*vddq-0.0925} {0.75*vddq+0.0925} 0 33.6p 33.6p 28.9p 125p)
Vwckb wckbsource 0 PULSE({0.75*vddq+0.0925} {0.75*vddq-0.0925} 0 33.6p 33.6p 28.9p 125p)
Rwck wcksource wck {20*res_scale}
Rwckb wckbsource wckb {20*res_scale}
Cwck wck 0 {180f*cap_scale}
Cwckb wckb 0 {180f*cap_scale}

* duty code, rewritten by the control block
Vduty0 duty0source 0 0
Vduty1 duty1source 0 0
Vduty2 duty2source 0 0
Vduty3 duty3source 0 0
Vduty4 duty4source 0 0
Rduty0 duty0source duty0 {1k*res_scale}
Rduty1 duty1source duty1 {1k*res_scale}
Rduty2 duty2source duty2 {1k*res_scale}
Rduty3 duty3source duty3 {1k*res_scale}
Rduty4 duty4source duty4 {1k*res_scale}

Xreceiver wck wckb duty0 duty1 duty2 duty3 duty4 ck8 ck8b vddrx 0 wck_rx
Xdivider ck8 ck8b i ib q qb vdddiv 0 clk_div2
Xbuf0 i ck0 vddbuf 0 clk_buf
Xbuf90 q ck90 vddbuf 0 clk_buf
Xbuf180 ib ck180 vddbuf 0 clk_buf
Xbuf270 qb ck270 vddbuf 0 clk_buf

* each phase drives two slicer clock pins (3.35 fF each by input charge at tt), 2 fF of dfe latches and wire,
* and the deserializer's clock input or its copy
Cload0 ck0 0 {6.7f+2f*cap_scale}
Cload90 ck90 0 {6.7f+2f*cap_scale}
Cload180 ck180 0 {6.7f+2f*cap_scale}
Cload270 ck270 0 {6.7f+2f*cap_scale}
Xinput0 ck0 input0 input0b vddbuf 0 clock_input
Xinput90 ck90 input90 input90b vddbuf 0 clock_input
Xinput180 ck180 input180 input180b vddbuf 0 clock_input
Xinput270 ck270 input270 input270b vddbuf 0 clock_input

* duty detector on the four phases, its comparator on a 1 GHz word clock
Xdetector ck0 ck180 ck90 ck270 chop ckword up vddbuf 0 duty_det
Vckword ckwordsource 0 PULSE(0 {vdd} 500p 10p 10p 490p 1n)
Rckword ckwordsource ckword 40
Vchop chopsource 0 0
Rchop chopsource chop {1k*res_scale}
Cup up 0 {2f*cap_scale}

.control
set noaskquit
op
let halfsupply = v(codehigh) / 2
let supply = v(codehigh)
set vs = "$&supply"
set half = "$&halfsupply"
set start = 3.5n
set stop = 5n
set check = 2n

* codes in sign-magnitude, duty4 the sign
foreach code 0 1 -1 15 -15
  let magnitude = abs($code)
  let bit0 = magnitude - 2 * floor(magnitude / 2)
  let bit1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let bit2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let bit3 = floor(magnitude / 8)
  let bit4 = 0
  if $code < 0
    let bit4 = 1
  end
  let level0 = bit0 * $vs
  let level1 = bit1 * $vs
  let level2 = bit2 * $vs
  let level3 = bit3 * $vs
  let level4 = bit4 * $vs
  alter vduty0 dc = $&level0
  alter vduty1 dc = $&level1
  alter vduty2 dc = $&level2
  alter vduty3 dc = $&level3
  alter vduty4 dc = $&level4
  tran 0.5p 5n

  * every period of every phase from 2 ns, where the bias has settled, to the end
  let worstperiod = 0
  let smallestswing = $vs
  foreach phase ck0 ck90 ck180 ck270
    meas tran top max v($phase) from=$check to=$stop
    meas tran bottom min v($phase) from=$check to=$stop
    if top - bottom < smallestswing
      let smallestswing = top - bottom
    end
    meas tran edge when v($phase)=$half rise=1 td=$check
    let previous = edge
    foreach count 2 3 4 5 6 7 8 9 10 11
      meas tran edge when v($phase)=$half rise=$count td=$check
      let deviation = abs(edge - previous - 250p) * 1e12
      if deviation > worstperiod
        let worstperiod = deviation
      end
      let previous = edge
    end
  end
  let swingpct = 100 * smallestswing / $vs
  echo "period_error_max_ps_$code = $&worstperiod"
  echo "swing_min_pct_$code = $&swingpct"
  if worstperiod > 2
    echo "error: at duty code $code a phase has a period $&worstperiod ps away from 250 ps"
    quit 1
  end
  if swingpct < 80
    echo "error: at duty code $code a phase swings only $&swingpct percent of vdd"
    quit 1
  end

  * ck8 high time and duty between the crossings of ck8 and ck8b
  meas tran ck8rise when v(ck8)=v(ck8b) rise=1 td=$start
  meas tran ck8fall when v(ck8)=v(ck8b) fall=1 td=$&ck8rise
  meas tran ck8next when v(ck8)=v(ck8b) rise=1 td=$&ck8fall
  let ck8high = (ck8fall - ck8rise) * 1e12
  meas tran crossup find v(ck8) at=$&ck8rise
  meas tran crossdown find v(ck8) at=$&ck8fall
  let crossing = 50 * (crossup + crossdown) / $vs
  let ck8duty = 100 * (ck8fall - ck8rise) / (ck8next - ck8rise)

  * phase spacings, rising edges in order
  meas tran rise0 when v(ck0)=$half rise=1 td=$start
  meas tran rise90 when v(ck90)=$half rise=1 td=$&rise0
  meas tran rise180 when v(ck180)=$half rise=1 td=$&rise90
  meas tran rise270 when v(ck270)=$half rise=1 td=$&rise180
  meas tran rise360 when v(ck0)=$half rise=1 td=$&rise270
  let space0 = (rise90 - rise0) * 1e12
  let space90 = (rise180 - rise90) * 1e12
  let space180 = (rise270 - rise180) * 1e12
  let space270 = (rise360 - rise270) * 1e12
  let worst = abs(space0 - 62.5)
  if abs(space90 - 62.5) > worst
    let worst = abs(space90 - 62.5)
  end
  if abs(space180 - 62.5) > worst
    let worst = abs(space180 - 62.5)
  end
  if abs(space270 - 62.5) > worst
    let worst = abs(space270 - 62.5)
  end

  if $code = 0
    * wck crossing that launched this ck0 edge, at most one wck period earlier
    let window = rise0 - 125p
    meas tran wckcross when v(wck)=v(wckb) rise=last from=$&window to=$&rise0
    let delay = (rise0 - wckcross) * 1e12

    * four whole ck0 periods from 3.5 ns show that the divider started after the ramp
    meas tran fifth when v(ck0)=$half rise=5 td=$start
    let period = (fifth - rise0) * 1e12 / 4
    let low = 0.2 * $vs
    let high = 0.8 * $vs
    meas tran ck0rise trig v(ck0) val=$&low rise=1 td=$start targ v(ck0) val=$&high rise=1 td=$start
    let risetime = ck0rise * 1e12

    * slope at the crossing and supply currents over whole 4 GHz periods
    let before = wckcross - 2p
    let after = wckcross + 2p
    meas tran wckbefore find v(wck) at=$&before
    meas tran wckbbefore find v(wckb) at=$&before
    meas tran wckafter find v(wck) at=$&after
    meas tran wckbafter find v(wckb) at=$&after
    let slope = ((wckafter - wckbafter) - (wckbefore - wckbbefore)) / 4e-3
    meas tran currentrx avg i(vsupplyrx) from=$start to=$stop
    meas tran currentdiv avg i(vsupplydiv) from=$start to=$stop
    meas tran currentbuf avg i(vsupplybuf) from=$start to=$stop
    let rxma = -currentrx * 1e3
    let divma = -currentdiv * 1e3
    let bufma = -currentbuf * 1e3
    let totalma = rxma + divma + bufma
    let powermw = totalma * $vs

    echo "ck_delay_ps = $&delay"
    echo "ck0_period_ps = $&period"
    echo "ck0_rise_20_80_ps = $&risetime"
    echo "spacing_0_90_ps = $&space0"
    echo "spacing_90_180_ps = $&space90"
    echo "spacing_180_270_ps = $&space180"
    echo "spacing_270_0_ps = $&space270"
    echo "quadrature_error_ps = $&worst"
    echo "ck8_high_ps = $&ck8high"
    echo "ck8_duty_pct = $&ck8duty"
    echo "ck8_crossing_pct = $&crossing"
    echo "wck_slope_mv_ps = $&slope"
    echo "current_rx_ma = $&rxma"
    echo "current_div_ma = $&divma"
    echo "current_buf_ma = $&bufma"
    echo "current_total_ma = $&totalma"
    echo "power_mw = $&powermw"
    set high0 = "$&ck8high"
  end
  if $code = 1
    let stepup = ck8high - $high0
    echo "trim_step_p1_ps = $&stepup"
  end
  if $code = -1
    let stepdown = ck8high - $high0
    echo "trim_step_m1_ps = $&stepdown"
  end
  if $code = 15
    let trimup = ck8high - $high0
    echo "ck8_high_p15_ps = $&ck8high"
    echo "quadrature_error_p15_ps = $&worst"
    echo "trim_range_pos_ps = $&trimup"
  end
  if $code = -15
    let trimdown = ck8high - $high0
    echo "ck8_high_m15_ps = $&ck8high"
    echo "quadrature_error_m15_ps = $&worst"
    echo "trim_range_neg_ps = $&trimdown"
  end
  destroy all
end
.endc
.end
