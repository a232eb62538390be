tx_mux4to1 testbench: tx_ser16to4 and tx_mux4to1 serialize a PRBS7 word stream

* supplies
Vser vdd_ser 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vmid mid 0 {vdd/2}

* phases and word clock
Vck0 ck0_src 0 PULSE(0 {vdd} 245p 10p 10p 115p 250p)
Rck0 ck0_src ck0 {40*res_scale}
Vck90 ck90_src 0 PULSE(0 {vdd} 307.5p 10p 10p 115p 250p)
Rck90 ck90_src ck90 {40*res_scale}
Vck180 ck180_src 0 PULSE(0 {vdd} 370p 10p 10p 115p 250p)
Rck180 ck180_src ck180 {40*res_scale}
Vck270 ck270_src 0 PULSE(0 {vdd} 432.5p 10p 10p 115p 250p)
Rck270 ck270_src ck270 {40*res_scale}
Vword_clk word_clk_src 0 PULSE(0 {vdd} 495p 10p 10p 490p 1000p)
Rword_clk word_clk_src word_clk {40*res_scale}

* word bits, PRBS7 from an all-ones seed, word bit 0 first
Vd0 d0_src 0 PWL(0 0 4995p 0 5005p {vdd} 6995p {vdd} 7005p 0 10995p 0 11005p {vdd} 11995p {vdd} 12005p 0 12995p 0 13005p {vdd} 13995p {vdd} 14005p 0 16995p 0 17005p {vdd} 20995p {vdd} 21005p 0 22995p 0 23005p {vdd} 23995p {vdd} 24005p 0 26995p 0 27005p {vdd} 27995p {vdd} 28005p 0 28995p 0 29005p {vdd} 30995p {vdd} 31005p 0)
Rd0 d0_src d0 {40*res_scale}
Vd1 d1_src 0 PWL(0 0 2995p 0 3005p {vdd} 3995p {vdd} 4005p 0 4995p 0 5005p {vdd} 5995p {vdd} 6005p 0 8995p 0 9005p {vdd} 12995p {vdd} 13005p 0 14995p 0 15005p {vdd} 15995p {vdd} 16005p 0 18995p 0 19005p {vdd} 19995p {vdd} 20005p 0 20995p 0 21005p {vdd} 22995p {vdd} 23005p 0 24995p 0 25005p {vdd} 27995p {vdd} 28005p 0 28995p 0 29005p {vdd} 29995p {vdd} 30005p 0 30995p 0 31005p {vdd} 31995p {vdd} 32005p 0)
Rd1 d1_src d1 {40*res_scale}
Vd2 d2_src 0 PWL(0 0 995p 0 1005p {vdd} 4995p {vdd} 5005p 0 6995p 0 7005p {vdd} 7995p {vdd} 8005p 0 10995p 0 11005p {vdd} 11995p {vdd} 12005p 0 12995p 0 13005p {vdd} 14995p {vdd} 15005p 0 16995p 0 17005p {vdd} 19995p {vdd} 20005p 0 20995p 0 21005p {vdd} 21995p {vdd} 22005p 0 22995p 0 23005p {vdd} 23995p {vdd} 24005p 0 25995p 0 26005p {vdd} 30995p {vdd} 31005p 0 31995p 0 32005p {vdd})
Rd2 d2_src d2 {40*res_scale}
Vd3 d3_src 0 PWL(0 0 2995p 0 3005p {vdd} 3995p {vdd} 4005p 0 4995p 0 5005p {vdd} 6995p {vdd} 7005p 0 8995p 0 9005p {vdd} 11995p {vdd} 12005p 0 12995p 0 13005p {vdd} 13995p {vdd} 14005p 0 14995p 0 15005p {vdd} 15995p {vdd} 16005p 0 17995p 0 18005p {vdd} 22995p {vdd} 23005p 0 23995p 0 24005p {vdd} 24995p {vdd} 25005p 0 28995p 0 29005p {vdd} 31995p {vdd} 32005p 0)
Rd3 d3_src d3 {40*res_scale}
Vd4 d4_src 0 PWL(0 0 995p 0 1005p {vdd} 3995p {vdd} 4005p 0 4995p 0 5005p {vdd} 5995p {vdd} 6005p 0 6995p 0 7005p {vdd} 7995p {vdd} 8005p 0 9995p 0 10005p {vdd} 14995p {vdd} 15005p 0 15995p 0 16005p {vdd} 16995p {vdd} 17005p 0 20995p 0 21005p {vdd} 23995p {vdd} 24005p 0 26995p 0 27005p {vdd} 27995p {vdd} 28005p 0 29995p 0 30005p {vdd} 30995p {vdd} 31005p 0)
Rd4 d4_src d4 {40*res_scale}
Vd5 d5_src 0 PWL(0 0 1995p 0 2005p {vdd} 6995p {vdd} 7005p 0 7995p 0 8005p {vdd} 8995p {vdd} 9005p 0 12995p 0 13005p {vdd} 15995p {vdd} 16005p 0 18995p 0 19005p {vdd} 19995p {vdd} 20005p 0 21995p 0 22005p {vdd} 22995p {vdd} 23005p 0 24995p 0 25005p {vdd} 26995p {vdd} 27005p 0 27995p 0 28005p {vdd} 29995p {vdd} 30005p 0 30995p 0 31005p {vdd} 31995p {vdd} 32005p 0)
Rd5 d5_src d5 {40*res_scale}
Vd6 d6_src 0 PWL(0 {vdd} 995p {vdd} 1005p 0 4995p 0 5005p {vdd} 7995p {vdd} 8005p 0 10995p 0 11005p {vdd} 11995p {vdd} 12005p 0 13995p 0 14005p {vdd} 14995p {vdd} 15005p 0 16995p 0 17005p {vdd} 18995p {vdd} 19005p 0 19995p 0 20005p {vdd} 21995p {vdd} 22005p 0 22995p 0 23005p {vdd} 23995p {vdd} 24005p 0 24995p 0 25005p {vdd} 26995p {vdd} 27005p 0 27995p 0 28005p {vdd} 31995p {vdd} 32005p 0)
Rd6 d6_src d6 {40*res_scale}
Vd7 d7_src 0 PWL(0 0 2995p 0 3005p {vdd} 3995p {vdd} 4005p 0 5995p 0 6005p {vdd} 6995p {vdd} 7005p 0 8995p 0 9005p {vdd} 10995p {vdd} 11005p 0 11995p 0 12005p {vdd} 13995p {vdd} 14005p 0 14995p 0 15005p {vdd} 15995p {vdd} 16005p 0 16995p 0 17005p {vdd} 18995p {vdd} 19005p 0 19995p 0 20005p {vdd} 23995p {vdd} 24005p 0 24995p 0 25005p {vdd} 26995p {vdd} 27005p 0 29995p 0 30005p {vdd} 31995p {vdd} 32005p 0)
Rd7 d7_src d7 {40*res_scale}
Vd8 d8_src 0 PWL(0 0 995p 0 1005p {vdd} 2995p {vdd} 3005p 0 3995p 0 4005p {vdd} 5995p {vdd} 6005p 0 6995p 0 7005p {vdd} 7995p {vdd} 8005p 0 8995p 0 9005p {vdd} 10995p {vdd} 11005p 0 11995p 0 12005p {vdd} 15995p {vdd} 16005p 0 16995p 0 17005p {vdd} 18995p {vdd} 19005p 0 21995p 0 22005p {vdd} 23995p {vdd} 24005p 0 24995p 0 25005p {vdd} 25995p {vdd} 26005p 0 27995p 0 28005p {vdd} 28995p {vdd} 29005p 0 29995p 0 30005p {vdd})
Rd8 d8_src d8 {40*res_scale}
Vd9 d9_src 0 PWL(0 0 995p 0 1005p {vdd} 2995p {vdd} 3005p 0 3995p 0 4005p {vdd} 7995p {vdd} 8005p 0 8995p 0 9005p {vdd} 10995p {vdd} 11005p 0 13995p 0 14005p {vdd} 15995p {vdd} 16005p 0 16995p 0 17005p {vdd} 17995p {vdd} 18005p 0 19995p 0 20005p {vdd} 20995p {vdd} 21005p 0 21995p 0 22005p {vdd} 24995p {vdd} 25005p 0 25995p 0 26005p {vdd} 28995p {vdd} 29005p 0 30995p 0 31005p {vdd})
Rd9 d9_src d9 {40*res_scale}
Vd10 d10_src 0 PWL(0 0 995p 0 1005p {vdd} 2995p {vdd} 3005p 0 5995p 0 6005p {vdd} 7995p {vdd} 8005p 0 8995p 0 9005p {vdd} 9995p {vdd} 10005p 0 11995p 0 12005p {vdd} 12995p {vdd} 13005p 0 13995p 0 14005p {vdd} 16995p {vdd} 17005p 0 17995p 0 18005p {vdd} 20995p {vdd} 21005p 0 22995p 0 23005p {vdd} 24995p {vdd} 25005p 0 26995p 0 27005p {vdd} 27995p {vdd} 28005p 0 28995p 0 29005p {vdd} 29995p {vdd} 30005p 0 30995p 0 31005p {vdd} 31995p {vdd} 32005p 0)
Rd10 d10_src d10 {40*res_scale}
Vd11 d11_src 0 PWL(0 0 995p 0 1005p {vdd} 1995p {vdd} 2005p 0 3995p 0 4005p {vdd} 4995p {vdd} 5005p 0 5995p 0 6005p {vdd} 8995p {vdd} 9005p 0 9995p 0 10005p {vdd} 12995p {vdd} 13005p 0 14995p 0 15005p {vdd} 16995p {vdd} 17005p 0 18995p 0 19005p {vdd} 19995p {vdd} 20005p 0 20995p 0 21005p {vdd} 21995p {vdd} 22005p 0 22995p 0 23005p {vdd} 23995p {vdd} 24005p 0 24995p 0 25005p {vdd} 31995p {vdd} 32005p 0)
Rd11 d11_src d11 {40*res_scale}
Vd12 d12_src 0 PWL(0 {vdd} 995p {vdd} 1005p 0 1995p 0 2005p {vdd} 4995p {vdd} 5005p 0 6995p 0 7005p {vdd} 8995p {vdd} 9005p 0 10995p 0 11005p {vdd} 11995p {vdd} 12005p 0 12995p 0 13005p {vdd} 13995p {vdd} 14005p 0 14995p 0 15005p {vdd} 15995p {vdd} 16005p 0 16995p 0 17005p {vdd} 23995p {vdd} 24005p 0 29995p 0 30005p {vdd} 30995p {vdd} 31005p 0)
Rd12 d12_src d12 {40*res_scale}
Vd13 d13_src 0 PWL(0 {vdd} 995p {vdd} 1005p 0 2995p 0 3005p {vdd} 3995p {vdd} 4005p 0 4995p 0 5005p {vdd} 5995p {vdd} 6005p 0 6995p 0 7005p {vdd} 7995p {vdd} 8005p 0 8995p 0 9005p {vdd} 15995p {vdd} 16005p 0 21995p 0 22005p {vdd} 22995p {vdd} 23005p 0 27995p 0 28005p {vdd} 29995p {vdd} 30005p 0)
Rd13 d13_src d13 {40*res_scale}
Vd14 d14_src 0 PWL(0 0 995p 0 1005p {vdd} 7995p {vdd} 8005p 0 13995p 0 14005p {vdd} 14995p {vdd} 15005p 0 19995p 0 20005p {vdd} 21995p {vdd} 22005p 0 25995p 0 26005p {vdd} 26995p {vdd} 27005p 0 27995p 0 28005p {vdd} 28995p {vdd} 29005p 0 31995p 0 32005p {vdd})
Rd14 d14_src d14 {40*res_scale}
Vd15 d15_src 0 PWL(0 0 5995p 0 6005p {vdd} 6995p {vdd} 7005p 0 11995p 0 12005p {vdd} 13995p {vdd} 14005p 0 17995p 0 18005p {vdd} 18995p {vdd} 19005p 0 19995p 0 20005p {vdd} 20995p {vdd} 21005p 0 23995p 0 24005p {vdd} 27995p {vdd} 28005p 0 29995p 0 30005p {vdd} 30995p {vdd} 31005p 0)
Rd15 d15_src d15 {40*res_scale}

Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd_ser 0 tx_ser16to4
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 y yb vdd_mux 0 tx_mux4to1

* y drives the predriver and pod driver into a terminated pad, yb the input stage copy as in dq_tx
Vpre vdd_pre 0 {vdd}
Vq vddq 0 {vddq}
Xpre y pu_n pd vdd_pre 0 tx_predriver
Xdrv pu_n pd pad vddq 0 pod_driver
Cpad pad 0 {180f*cap_scale}
Rterm pad vddq {40*res_scale}
Xbalance yb balance vdd_pre 0 tx_pre_input

* 1 gohm from every node to ground, because the stack nodes of a shut mux branch sit between two
* off clock switches and cold leakage is too small to give them an operating point
.option rshunt=1e9
.tran 0.25p 33600p 0 1p

.control
run
linearize v(y) v(yb) v(mid) v(ck0) v(ck90) v(ck180) v(ck270) v(word_clk) v(vdd_ser) i(vser) i(vmux)

compose bit values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0
let step = time[1] - time[0]
let start = time[0]
let ui = 62.5e-12
let t0 = 500e-12
let out = v(y)
let diff = v(y) - v(yb)
let phase0 = v(ck0) - v(mid)
let phase1 = v(ck90) - v(mid)
let phase2 = v(ck180) - v(mid)
let phase3 = v(ck270) - v(mid)
let wordclk = v(word_clk) - v(mid)

* edge delays, from the opening phase edge to y crossing yb
* counting starts at word 1, because word 0 is loaded while the frame counter leaves its power-up state.
* over 508 bits every lane carries each PRBS7 position once, so the four lanes are compared on the same patterns.
let rise_sum = vector(4) * 0
let rise_count = vector(4) * 0
let fall_sum = vector(4) * 0
let fall_count = vector(4) * 0
let edge_low = 1
let edge_high = -1
let latency_sum = 0
let latency_count = 0
let i = 16
while i < 524
  let word = floor(i / 16)
  let place = i - 16 * word
  let lane = i - 4 * floor(i / 4)
  let open = t0 + 250e-12 + i * ui
  if bit[i] ne bit[i - 1]
    let lo = floor((open - 10e-12 - start) / step)
    let seg = diff[lo, lo + 240]
    let first = seg[0]
    let n = mean((seg * first) gt 0) * length(seg)
    if n < length(seg)
      let j = lo + n - 1
      let cross = time[j] + step * diff[j] / (diff[j] - diff[j + 1])
      if lane eq 0
        let ref = phase0
      end
      if lane eq 1
        let ref = phase1
      end
      if lane eq 2
        let ref = phase2
      end
      if lane eq 3
        let ref = phase3
      end
      let lo = floor((open - 20e-12 - start) / step)
      let seg = ref[lo, lo + 160]
      let n = mean(seg lt 0) * length(seg)
      if n > 0
        if n < length(seg)
          let j = lo + n - 1
          let delay = cross - time[j] - step * ref[j] / (ref[j] - ref[j + 1])
          if bit[i] eq 1
            let rise_sum[lane] = rise_sum[lane] + delay
            let rise_count[lane] = rise_count[lane] + 1
          else
            let fall_sum[lane] = fall_sum[lane] + delay
            let fall_count[lane] = fall_count[lane] + 1
          end
          if delay < edge_low
            let edge_low = delay
          end
          if delay > edge_high
            let edge_high = delay
          end
        end
      end
      if place eq 0
        let lo = floor((open - 270e-12 - start) / step)
        let seg = wordclk[lo, lo + 160]
        let n = mean(seg lt 0) * length(seg)
        if n > 0
          if n < length(seg)
            let j = lo + n - 1
            let latency_sum = latency_sum + cross - time[j] - step * wordclk[j] / (wordclk[j] - wordclk[j + 1])
            let latency_count = latency_count + 1
          end
        end
      end
    end
  end
  let i = i + 1
end
let rise = rise_sum / rise_count
let fall = fall_sum / fall_count
let both = vector(8)
let both[0] = rise[0]
let both[1] = rise[1]
let both[2] = rise[2]
let both[3] = rise[3]
let both[4] = fall[0]
let both[5] = fall[1]
let both[6] = fall[2]
let both[7] = fall[3]
let found = mean(rise_count + fall_count) * 4
let mean_delay = 10e-12
if found > 0
  let mean_delay = mean(rise_sum + fall_sum) * 4 / found
end

* bit order and levels, y sampled in the middle of each bit
let errors = 0
let high_sum = 0
let high_count = 0
let low_sum = 0
let low_count = 0
let i = 16
while i < 524
  let j = floor((t0 + 250e-12 + i * ui + mean_delay + ui / 2 - start) / step)
  if (diff[j] gt 0) ne (bit[i] eq 1)
    let errors = errors + 1
  end
  if bit[i] eq 1
    let high_sum = high_sum + out[j]
    let high_count = high_count + 1
  else
    let low_sum = low_sum + out[j]
    let low_count = low_count + 1
  end
  let i = i + 1
end

* supply, over the compared bits
let lo = floor((t0 + 250e-12 + 16 * ui - start) / step)
let hi = floor((t0 + 250e-12 + 524 * ui - start) / step)
let supply = v(vdd_ser)
let ser_current = -mean(i(vser)[lo, hi - 1])
let mux_current = -mean(i(vmux)[lo, hi - 1])

* figures
let lane0_rise_ps = rise[0] * 1e12
let lane0_fall_ps = fall[0] * 1e12
let lane1_rise_ps = rise[1] * 1e12
let lane1_fall_ps = fall[1] * 1e12
let lane2_rise_ps = rise[2] * 1e12
let lane2_fall_ps = fall[2] * 1e12
let lane3_rise_ps = rise[3] * 1e12
let lane3_fall_ps = fall[3] * 1e12
let edge_spread_ps = (vecmax(both) - vecmin(both)) * 1e12
let rise_fall_ps = (mean(rise) - mean(fall)) * 1e12
let edge_pp_ps = (edge_high - edge_low) * 1e12
let latency_ps = latency_sum / latency_count * 1e12
let order_errors = errors
let bits_compared = 524 - 16
let edges_missing = 256 - found
let y_high_mv = high_sum / high_count * 1e3
let y_low_mv = low_sum / low_count * 1e3
let y_swing_mv = y_high_mv - y_low_mv
let ser_current_ua = ser_current * 1e6
let mux_current_ua = mux_current * 1e6
let ser_power_uw = ser_current * supply[0] * 1e6
let mux_power_uw = mux_current * supply[0] * 1e6
let core_current_ua = ser_current_ua + mux_current_ua
echo "lane0_rise_ps = $&lane0_rise_ps"
echo "lane0_fall_ps = $&lane0_fall_ps"
echo "lane1_rise_ps = $&lane1_rise_ps"
echo "lane1_fall_ps = $&lane1_fall_ps"
echo "lane2_rise_ps = $&lane2_rise_ps"
echo "lane2_fall_ps = $&lane2_fall_ps"
echo "lane3_rise_ps = $&lane3_rise_ps"
echo "lane3_fall_ps = $&lane3_fall_ps"
echo "edge_spread_ps = $&edge_spread_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "edge_pp_ps = $&edge_pp_ps"
echo "edges_missing = $&edges_missing"
echo "latency_ps = $&latency_ps"
echo "order_errors = $&order_errors"
echo "bits_compared = $&bits_compared"
echo "y_high_mv = $&y_high_mv"
echo "y_low_mv = $&y_low_mv"
echo "y_swing_mv = $&y_swing_mv"
echo "ser_current_ua = $&ser_current_ua"
echo "mux_current_ua = $&mux_current_ua"
echo "core_current_ua = $&core_current_ua"
echo "ser_power_uw = $&ser_power_uw"
echo "mux_power_uw = $&mux_power_uw"
.endc
.end
