rx_dfe and rx_des4to16, in-band runs and forced decisions, every word checked
* written by python3 -m handrail.dfe_stimulus; edit the generator, not this deck

Vdfe vdd_dfe 0 {vdd}
Vdes vdd_des 0 {vdd}
Vlevel level 0 {vdd}

* bench phases, 4 GHz, rising 50 % points at 200 ps + k*62.5 ps
Vck0 ck0_source 0 PULSE({vdd} 0 70p 10p 10p 115p 250p)
Rck0 ck0_source ck0 {40*res_scale}
Vck90 ck90_source 0 PULSE(0 {vdd} 7.5p 10p 10p 115p 250p)
Rck90 ck90_source ck90 {40*res_scale}
Vck180 ck180_source 0 PULSE(0 {vdd} 70p 10p 10p 115p 250p)
Rck180 ck180_source ck180 {40*res_scale}
Vck270 ck270_source 0 PULSE({vdd} 0 7.5p 10p 10p 115p 250p)
Rck270 ck270_source ck270 {40*res_scale}

* slicer pair decisions, as from the sr latches, 65 ps after each sampling edge
* force code: normal, then 10 (n slicer), then 11 (p slicer)
Vsp0 sp0_source 0 PWL(
+ 0p 0 1007.5p 0 1022.5p {vdd} 1257.5p {vdd} 1272.5p 0 2007.5p 0 2022.5p {vdd} 2257.5p {vdd}
+ 2272.5p 0 5757.5p 0 5772.5p {vdd} 6007.5p {vdd} 6022.5p 0 6507.5p 0 6522.5p {vdd} 6757.5p {vdd}
+ 6772.5p 0 9007.5p 0 9022.5p {vdd} 9257.5p {vdd} 9272.5p 0 12007.5p 0 12022.5p {vdd} 12257.5p {vdd}
+ 12272.5p 0)
Esp0b sp0b_source 0 level sp0_source 1
Rsp0 sp0_source sp0 {300*res_scale}
Rsp0b sp0b_source sp0b {300*res_scale}
Vsn0 sn0_source 0 PWL(
+ 0p 0 507.5p 0 522.5p {vdd} 1507.5p {vdd} 1522.5p 0 2007.5p 0 2022.5p {vdd} 2257.5p {vdd}
+ 2272.5p 0 2507.5p 0 2522.5p {vdd} 3757.5p {vdd} 3772.5p 0 4007.5p 0 4022.5p {vdd} 4257.5p {vdd}
+ 4272.5p 0 4757.5p 0 4772.5p {vdd} 5007.5p {vdd} 5022.5p 0 5257.5p 0 5272.5p {vdd} 5507.5p {vdd}
+ 5522.5p 0 5757.5p 0 5772.5p {vdd} 6257.5p {vdd} 6272.5p 0 6507.5p 0 6522.5p {vdd} 7007.5p {vdd}
+ 7022.5p 0 7257.5p 0 7272.5p {vdd} 7757.5p {vdd} 7772.5p 0 8007.5p 0 8022.5p {vdd} 8507.5p {vdd}
+ 8522.5p 0 8757.5p 0 8772.5p {vdd} 9257.5p {vdd} 9272.5p 0 9507.5p 0 9522.5p {vdd} 10507.5p {vdd}
+ 10522.5p 0 10757.5p 0 10772.5p {vdd} 12257.5p {vdd} 12272.5p 0 12757.5p 0 12772.5p {vdd})
Esn0b sn0b_source 0 level sn0_source 1
Rsn0 sn0_source sn0 {300*res_scale}
Rsn0b sn0b_source sn0b {300*res_scale}
Vsp1 sp1_source 0 PWL(
+ 0p 0 3320p 0 3335p {vdd} 3570p {vdd} 3585p 0 6570p 0 6585p {vdd} 6820p {vdd}
+ 6835p 0 8070p 0 8085p {vdd} 8320p {vdd} 8335p 0 8570p 0 8585p {vdd} 8820p {vdd}
+ 8835p 0 10320p 0 10335p {vdd} 10570p {vdd} 10585p 0 12070p 0 12085p {vdd} 12320p {vdd}
+ 12335p 0)
Esp1b sp1b_source 0 level sp1_source 1
Rsp1 sp1_source sp1 {300*res_scale}
Rsp1b sp1b_source sp1b {300*res_scale}
Vsn1 sn1_source 0 PWL(
+ 0p 0 570p 0 585p {vdd} 1070p {vdd} 1085p 0 1320p 0 1335p {vdd} 1570p {vdd}
+ 1585p 0 1820p 0 1835p {vdd} 2320p {vdd} 2335p 0 2570p 0 2585p {vdd} 3820p {vdd}
+ 3835p 0 4070p 0 4085p {vdd} 4320p {vdd} 4335p 0 4570p 0 4585p {vdd} 4820p {vdd}
+ 4835p 0 5320p 0 5335p {vdd} 5570p {vdd} 5585p 0 5820p 0 5835p {vdd} 7070p {vdd}
+ 7085p 0 7320p 0 7335p {vdd} 9070p {vdd} 9085p 0 9320p 0 9335p {vdd} 12320p {vdd}
+ 12335p 0 12820p 0 12835p {vdd})
Esn1b sn1b_source 0 level sn1_source 1
Rsn1 sn1_source sn1 {300*res_scale}
Rsn1b sn1b_source sn1b {300*res_scale}
Vsp2 sp2_source 0 PWL(
+ 0p 0 5632.5p 0 5647.5p {vdd} 5882.5p {vdd} 5897.5p 0 10382.5p 0 10397.5p {vdd} 10632.5p {vdd}
+ 10647.5p 0 12132.5p 0 12147.5p {vdd} 12382.5p {vdd} 12397.5p 0 12882.5p 0 12897.5p {vdd} 13132.5p {vdd}
+ 13147.5p 0)
Esp2b sp2b_source 0 level sp2_source 1
Rsp2 sp2_source sp2 {300*res_scale}
Rsp2b sp2b_source sp2b {300*res_scale}
Vsn2 sn2_source 0 PWL(
+ 0p 0 632.5p 0 647.5p {vdd} 1632.5p {vdd} 1647.5p 0 1882.5p 0 1897.5p {vdd} 2382.5p {vdd}
+ 2397.5p 0 2632.5p 0 2647.5p {vdd} 3382.5p {vdd} 3397.5p 0 3632.5p 0 3647.5p {vdd} 3882.5p {vdd}
+ 3897.5p 0 4132.5p 0 4147.5p {vdd} 4382.5p {vdd} 4397.5p 0 4632.5p 0 4647.5p {vdd} 4882.5p {vdd}
+ 4897.5p 0 5132.5p 0 5147.5p {vdd} 6132.5p {vdd} 6147.5p 0 6382.5p 0 6397.5p {vdd} 6882.5p {vdd}
+ 6897.5p 0 7132.5p 0 7147.5p {vdd} 8132.5p {vdd} 8147.5p 0 8382.5p 0 8397.5p {vdd} 9132.5p {vdd}
+ 9147.5p 0 9382.5p 0 9397.5p {vdd} 9882.5p {vdd} 9897.5p 0 10132.5p 0 10147.5p {vdd} 11632.5p {vdd}
+ 11647.5p 0 11882.5p 0 11897.5p {vdd} 12382.5p {vdd} 12397.5p 0 12882.5p 0 12897.5p {vdd})
Esn2b sn2b_source 0 level sn2_source 1
Rsn2 sn2_source sn2 {300*res_scale}
Rsn2b sn2b_source sn2b {300*res_scale}
Vsp3 sp3_source 0 PWL(
+ 0p 0 945p 0 960p {vdd} 1195p {vdd} 1210p 0 1445p 0 1460p {vdd} 1695p {vdd}
+ 1710p 0 4445p 0 4460p {vdd} 4695p {vdd} 4710p 0 5445p 0 5460p {vdd} 5945p {vdd}
+ 5960p 0 8945p 0 8960p {vdd} 9195p {vdd} 9210p 0 10445p 0 10460p {vdd} 10695p {vdd}
+ 10710p 0 12945p 0 12960p {vdd} 13195p {vdd} 13210p 0)
Esp3b sp3b_source 0 level sp3_source 1
Rsp3 sp3_source sp3 {300*res_scale}
Rsp3b sp3b_source sp3b {300*res_scale}
Vsn3 sn3_source 0 PWL(
+ 0p {vdd} 1695p {vdd} 1710p 0 1945p 0 1960p {vdd} 2445p {vdd} 2460p 0 2695p 0
+ 2710p {vdd} 4945p {vdd} 4960p 0 5195p 0 5210p {vdd} 6195p {vdd} 6210p 0 6445p 0
+ 6460p {vdd} 6945p {vdd} 6960p 0 7195p 0 7210p {vdd} 7695p {vdd} 7710p 0 7945p 0
+ 7960p {vdd} 8445p {vdd} 8460p 0 8695p 0 8710p {vdd} 9195p {vdd} 9210p 0 9445p 0
+ 9460p {vdd} 9945p {vdd} 9960p 0 10195p 0 10210p {vdd} 11695p {vdd} 11710p 0 11945p 0
+ 11960p {vdd} 12195p {vdd} 12210p 0 12695p 0 12710p {vdd})
Esn3b sn3b_source 0 level sn3_source 1
Rsn3 sn3_source sn3 {300*res_scale}
Rsn3b sn3b_source sn3b {300*res_scale}
Vforce0 force0_source 0 PWL(
+ 0p 0 10192.5p 0 10207.5p {vdd})
Vforce1 force1_source 0 PWL(
+ 0p 0 7192.5p 0 7207.5p {vdd})
Rforce0 force0_source force0 {1k*res_scale}
Rforce1 force1_source force1 {1k*res_scale}

Xdfe sp0 sp0b sp1 sp1b sp2 sp2b sp3 sp3b sn0 sn0b sn1 sn1b sn2 sn2b sn3 sn3b force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd_dfe 0 rx_dfe
Xdes d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd_des 0 rx_des4to16

* logic inputs
Cw0 w0 0 {2f*cap_scale}
Cw1 w1 0 {2f*cap_scale}
Cw2 w2 0 {2f*cap_scale}
Cw3 w3 0 {2f*cap_scale}
Cw4 w4 0 {2f*cap_scale}
Cw5 w5 0 {2f*cap_scale}
Cw6 w6 0 {2f*cap_scale}
Cw7 w7 0 {2f*cap_scale}
Cw8 w8 0 {2f*cap_scale}
Cw9 w9 0 {2f*cap_scale}
Cw10 w10 0 {2f*cap_scale}
Cw11 w11 0 {2f*cap_scale}
Cw12 w12 0 {2f*cap_scale}
Cw13 w13 0 {2f*cap_scale}
Cw14 w14 0 {2f*cap_scale}
Cw15 w15 0 {2f*cap_scale}
Cword rx_word_clk 0 {2f*cap_scale}

* without a shunt on every node the operating point fails at ff, as in the slicer and lane decks
.option rshunt=1e9
.tran 1p 15900p 0 1p

.control
set noaskquit
run
let half = v(level)[0]/2
let t0 = 200p
let ui = 62.5p
let nbits = 208

* expected bits, force mode per bit (0 normal, 1 n, 2 p), checked bits
compose expect values 0 0 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 1 0 0 0 0 0 1 0 1 1 0 1 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 0 0 1 0 1 0 1 0 0 0 0 0 0 1 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 0 0 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 1 1 1 1 1 1 1 0 0 1 1 1 1 1 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0
compose mode values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
compose care values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* each meas starts from a value it cannot give, because a failed one keeps the value it had; a crossing may be missing only
* where no bit changes, and every other miss quits

* word samples at the falling edges of rx_word_clk, once the counter runs
let nfalls = 14
let nwords = 0
let got = vector(16*nfalls)*0
let falls = vector(nfalls)*0
let edge = 1
while edge <= nfalls
  let tf = -1
  meas tran tf when v(rx_word_clk)=half fall=$&edge
  if tf < 0
    echo "error: rx_word_clk has no falling edge $&edge"
    quit 1
  end
  let edge = edge + 1
  if tf < t0 + 1n
    continue
  end
  let falls[nwords] = tf
  let i = 0
  while i < 16
    let level_bit = -1
    meas tran level_bit find v(w$&i) at=$&tf
    if level_bit < -0.5
      echo "error: w$&i not read at $&tf"
      quit 1
    end
    let got[16*nwords+i] = level_bit gt half
    let i = i + 1
  end
  let nwords = nwords + 1
end

* latency search, w15 of word 0 is bit base, 250 ps to 3 ns old
let first = floor((falls[0] - t0 - 250p)/ui)
let best_score = -1e9
let best_base = 0
let candidate = 0
while candidate < 44
  let base = first - candidate
  let errors = 0
  let checked = 0
  let m = 0
  while m < nwords
    let i = 0
    while i < 16
      let n = base + 16*m - 15 + i
      if n >= 0
        if n < nbits
          if care[n] > 0.5
            let checked = checked + 1
            let errors = errors + abs(got[16*m+i] - expect[n])
          end
        end
      end
      let i = i + 1
    end
    let m = m + 1
  end
  let score = checked - 4*errors
  if score > best_score
    let best_score = score
    let best_base = base
  end
  let candidate = candidate + 1
end

* word by word at the best latency
let word_errors = 0
let words_checked = 0
let forced_words_checked = 0
let m = 0
while m < nwords
  let whole = 1
  let wrong = 0
  let i = 0
  while i < 16
    let n = best_base + 16*m - 15 + i
    if n < 0
      let whole = 0
    else
      if n >= nbits
        let whole = 0
      else
        if care[n] < 0.5
          let whole = 0
        end
        if abs(got[16*m+i] - expect[n]) > 0.5
          let wrong = 1
        end
      end
    end
    let i = i + 1
  end
  if whole > 0.5
    let words_checked = words_checked + 1
    let word_errors = word_errors + wrong
    if mode[best_base + 16*m] > 0.5
      let forced_words_checked = forced_words_checked + 1
    end
  end
  let m = m + 1
end
if words_checked < 1
  echo "error: no whole word checked"
  quit 1
end
let latency_ps = (falls[0] - 500p - (t0 + (best_base - 15)*ui))*1e12

* decision ready, last crossing of latch k after its edge; a latch must move where its lane's bit changes
let ready_worst = 0
let selector_worst = -1
let hold_worst = 1
let n = 8
while n < nbits - 4
  let lane = n - 4*floor(n/4)
  let ts = t0 + n*ui
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  let moves = care[n-4]*abs(expect[n] - expect[n-4])
  let moves_next = care[n+4]*abs(expect[n+4] - expect[n])
  set lanename = "$&lane"
  let tfrom = ts + 20p
  let tto = ts + 250p
  let crossing = -1
  meas tran crossing when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=last from=$&tfrom to=$&tto
  if crossing > 0
    let ready = crossing - ts
    if ready > ready_worst
      let ready_worst = ready
    end
  else
    if moves > 0.5
      echo "error: latch $&lane did not take bit $&n"
      quit 1
    end
  end
  let tfrom = ts - 40p
  let crossing = -1
  meas tran crossing when v(xdfe.dec{$lanename})=v(xdfe.dec{$lanename}b) cross=last from=$&tfrom to=$&tto
  if crossing > 0
    if crossing - ts - 65p > selector_worst
      let selector_worst = crossing - ts - 65p
    end
  else
    if moves > 0.5
      echo "error: selector $&lane did not take bit $&n"
      quit 1
    end
  end
  let tfrom = ts + 250p
  let tto = ts + 500p
  let crossing = -1
  meas tran crossing when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=1 from=$&tfrom to=$&tto
  if crossing > 0
    let hold = crossing - ts - 250p
    if hold < hold_worst
      let hold_worst = hold
    end
  else
    if moves_next > 0.5
      echo "error: latch $&lane did not take the bit after bit $&n"
      quit 1
    end
  end
  let n = n + 1
end
let decision_ready_ps = ready_worst*1e12
let selector_ps = selector_worst*1e12
let retime_setup_ps = (250p - ready_worst)*1e12
let retime_hold_ps = hold_worst*1e12

* lane outputs against the rising edge of phase k+2
let lane_min = 1
let lane_max = 0
let n = 8
while n < nbits
  let lane = n - 4*floor(n/4)
  let tr = t0 + n*ui + 125p
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  let moves = care[n-4]*abs(expect[n] - expect[n-4])
  let tfrom = tr - 60p
  let tto = tr + 120p
  let crossing = -1
  meas tran crossing when v(d$&lane)=half cross=last from=$&tfrom to=$&tto
  if crossing > 0
    if crossing - tr < lane_min
      let lane_min = crossing - tr
    end
    if crossing - tr > lane_max
      let lane_max = crossing - tr
    end
  else
    if moves > 0.5
      echo "error: d$&lane did not take bit $&n"
      quit 1
    end
  end
  let n = n + 1
end
let lane_out_min_ps = lane_min*1e12
let lane_out_max_ps = lane_max*1e12

* word changes against each rx_word_clk rise; a bit must move where the words differ
let settle = 0
let earliest = 1
let fall_earliest = 1
let fall_latest = 0
let changes = 0
let m = 1
while m < nwords
  let tfrom = falls[m] - 750p
  let tto = falls[m]
  let tr = -1
  meas tran tr when v(rx_word_clk)=half rise=1 from=$&tfrom to=$&tto
  if tr < 0
    echo "error: rx_word_clk does not rise before its fall at $&tto"
    quit 1
  end
  if falls[m] - tr < fall_earliest
    let fall_earliest = falls[m] - tr
  end
  if falls[m] - tr > fall_latest
    let fall_latest = falls[m] - tr
  end
  let tfrom = tr - 200p
  let tto = tr + 900p
  let i = 0
  while i < 16
    let moves = abs(got[16*m+i] - got[16*(m-1)+i])
    let crossing = -1
    meas tran crossing when v(w$&i)=half cross=last from=$&tfrom to=$&tto
    if crossing > 0
      let changes = changes + 1
      if crossing - tr > settle
        let settle = crossing - tr
      end
    else
      if moves > 0.5
        echo "error: w$&i did not change before word $&m"
        quit 1
      end
    end
    let crossing = -1
    meas tran crossing when v(w$&i)=half cross=1 from=$&tfrom to=$&tto
    if crossing > 0
      if crossing - tr < earliest
        let earliest = crossing - tr
      end
    end
    let i = i + 1
  end
  let m = m + 1
end
if changes < 1
  echo "error: no word bit changed"
  quit 1
end
let word_settle_ps = settle*1e12
let word_hold_ps = earliest*1e12
let word_fall_ps = fall_earliest*1e12
let word_fall_latest_ps = fall_latest*1e12

* deserializer windows, closing after ck0 rises
let close_min = 1
let close_max = 0
foreach window xdes.win xdes.q0win xdes.q1win xdes.ab
  let tc = -1
  meas tran tc when v($window)=half fall=3
  if tc < 0
    echo "error: $window has no third falling edge"
    quit 1
  end
  let k0 = floor((tc - t0)/250p + 0.5)
  let gap = tc - t0 - k0*250p
  if gap < close_min
    let close_min = gap
  end
  if gap > close_max
    let close_max = gap
  end
end
let capture_setup_ps = (62.5p - lane_max + close_min)*1e12
let capture_hold_ps = (62.5p + lane_min - close_max)*1e12

* word clock against ck0
let tw = -1
meas tran tw when v(rx_word_clk)=half rise=2
if tw < 0
  echo "error: rx_word_clk has no second rising edge"
  quit 1
end
let k0 = floor((tw - t0)/250p)
let word_clock_delay_ps = (tw - t0 - k0*250p)*1e12

* supply power over whole words
let tfrom = falls[1]
let tto = falls[nwords-1]
let idfe = 1
let ides = 1
meas tran idfe avg i(vdfe) from=$&tfrom to=$&tto
meas tran ides avg i(vdes) from=$&tfrom to=$&tto
if idfe > 0
  echo "error: no dfe supply current"
  quit 1
end
if ides > 0
  echo "error: no deserializer supply current"
  quit 1
end
let dfe_power_mw = -idfe*v(level)[0]*1e3
let des_power_mw = -ides*v(level)[0]*1e3

echo "word_errors = $&word_errors"
echo "words_checked = $&words_checked"
echo "forced_words_checked = $&forced_words_checked"
echo "latency_ps = $&latency_ps"
echo "decision_ready_ps = $&decision_ready_ps"
echo "selector_ps = $&selector_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "retime_hold_ps = $&retime_hold_ps"
echo "lane_out_min_ps = $&lane_out_min_ps"
echo "lane_out_max_ps = $&lane_out_max_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "word_settle_ps = $&word_settle_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "word_fall_ps = $&word_fall_ps"
echo "word_fall_latest_ps = $&word_fall_latest_ps"
echo "word_clock_delay_ps = $&word_clock_delay_ps"
echo "dfe_power_mw = $&dfe_power_mw"
echo "des_power_mw = $&des_power_mw"
.endc

.end
