tx_window testbench: tx_word capture window of tx_ser16to4 around each word_clk rise
* written by python3 -m handrail.tx_window; edit the generator, not this deck

* supplies
Vser vdd_ser 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vpre vdd_pre 0 {vdd}
Vq vddq 0 {vddq}

* phases and word clock as the lane phases them, word_clk rising with ck0 at 500 ps + n x 1 ns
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

* word bits
* even words carry the pattern 1001110100010110 (bit 0 first) and odd words its complement, so every bit
* changes at every word. Word n replaces word n-1 at the rise that should capture it plus shift.
.param shift=-250p
Vd0 d0_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd0 d0_src d0 {40*res_scale}
Vd1 d1_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd1 d1_src d1 {40*res_scale}
Vd2 d2_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd2 d2_src d2 {40*res_scale}
Vd3 d3_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd3 d3_src d3 {40*res_scale}
Vd4 d4_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd4 d4_src d4 {40*res_scale}
Vd5 d5_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd5 d5_src d5 {40*res_scale}
Vd6 d6_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd6 d6_src d6 {40*res_scale}
Vd7 d7_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd7 d7_src d7 {40*res_scale}
Vd8 d8_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd8 d8_src d8 {40*res_scale}
Vd9 d9_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd9 d9_src d9 {40*res_scale}
Vd10 d10_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd10 d10_src d10 {40*res_scale}
Vd11 d11_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd11 d11_src d11 {40*res_scale}
Vd12 d12_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd12 d12_src d12 {40*res_scale}
Vd13 d13_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd13 d13_src d13 {40*res_scale}
Vd14 d14_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)
Rd14 d14_src d14 {40*res_scale}
Vd15 d15_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)
Rd15 d15_src d15 {40*res_scale}

Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 word_clk ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd_ser 0 tx_ser16to4
Xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 y yb vdd_mux 0 tx_mux4to1

* mux load as in dq_tx, the driver into a terminated pad
Xpre y pu_n pd vdd_pre 0 tx_predriver
Xbalance yb balance vdd_pre 0 tx_pre_input
Xdrv pu_n pd pad vddq 0 pod_driver
Cpad pad 0 {180f*cap_scale}
Rterm pad vddq {40*res_scale}

* 1 gohm from every node to ground, because the stack nodes of a shut mux branch sit between two
* off clock switches and cold leakage is too small to give them an operating point
.option rshunt=1e9

* a 2 ps step ends both bisections where a 1 ps step does
.tran 0.5p 4800p 0 2p

.control
set noaskquit
compose pattern values 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 0
let t0 = 500p
let ui = 62.5p
let word = 1n
let first_word = 1
let last_word = 3

* bisection state in ps of shift; the reference must pass and the two far ends must fail
let reference = -250
let setup_pass = reference
let setup_fail = 500
let hold_fail = -1000
let hold_pass = reference
let delay = -1
let half = -1
let first_open = 1
let first_close = -1
let second_open = 1
let second_close = -1
let runs = 0
let done = 0

* vectors made before the first run live in the constants plot, so they outlast destroy
while done < 0.5
  if runs eq 0
    let x = reference
  else
    if runs eq 1
      let x = setup_fail
    else
      if runs eq 2
        let x = hold_fail
      else
        if setup_fail - setup_pass > 1
          let x = floor((setup_pass + setup_fail)/2)
        else
          let x = floor((hold_pass + hold_fail)/2)
        end
      end
    end
  end
  let shift_seconds = x*1e-12
  alterparam shift = $&shift_seconds
  reset
  run
  let half = v(vdd_ser)[0]/2

  * load pulses and mux delay, from the reference run
  if runs eq 0
    let n = first_word
    while n <= last_word
      let tfrom = t0 + n*word - 100p
      let tto = tfrom + 900p
      let edge_rise = -1
      let open_rise = -1
      let close_fall = -1
      meas tran edge_rise when v(word_clk)=half rise=1 from=$&tfrom to=$&tto
      if edge_rise < 0
        echo "error: word_clk does not rise near word $&n"
        quit 1
      end
      meas tran open_rise when v(xser.load_first)=half rise=1 from=$&tfrom to=$&tto
      meas tran close_fall when v(xser.load_first)=half fall=1 from=$&tfrom to=$&tto
      if open_rise < 0
        echo "error: load_first does not open near word $&n"
        quit 1
      end
      if close_fall < 0
        echo "error: load_first does not close near word $&n"
        quit 1
      end
      if open_rise - edge_rise < first_open
        let first_open = open_rise - edge_rise
      end
      if close_fall - edge_rise > first_close
        let first_close = close_fall - edge_rise
      end
      let open_rise = -1
      let close_fall = -1
      meas tran open_rise when v(xser.load_second)=half rise=1 from=$&tfrom to=$&tto
      meas tran close_fall when v(xser.load_second)=half fall=1 from=$&tfrom to=$&tto
      if open_rise < 0
        echo "error: load_second does not open near word $&n"
        quit 1
      end
      if close_fall < 0
        echo "error: load_second does not close near word $&n"
        quit 1
      end
      if open_rise - edge_rise < second_open
        let second_open = open_rise - edge_rise
      end
      if close_fall - edge_rise > second_close
        let second_close = close_fall - edge_rise
      end
      let n = n + 1
    end

    * opening phase edge to y crossing half, over every bit that differs from the one before
    let delay_sum = 0
    let delay_count = 0
    let n = first_word
    while n <= last_word
      let i = 0
      while i < 16
        if i eq 0
          let bit_before = 1 - pattern[15]
        else
          let bit_before = pattern[i - 1]
        end
        if pattern[i] ne bit_before
          let open = t0 + n*word + 250p + i*ui
          let tto = open + ui
          let y_cross = -1
          meas tran y_cross when v(y)=half cross=1 from=$&open to=$&tto
          if y_cross < 0
            echo "error: y does not change in bit $&i of word $&n at the reference shift"
            quit 1
          end
          let delay_sum = delay_sum + y_cross - open
          let delay_count = delay_count + 1
        end
        let i = i + 1
      end
      let n = n + 1
    end
    if delay_count < 1
      echo "error: the pattern gives y no change to time"
      quit 1
    end
    let delay = delay_sum/delay_count
  end

  * every bit of the checked words at its centre
  linearize v(y)
  let step = time[1] - time[0]
  let start = time[0]
  let last = length(time) - 1
  let errors = 0
  let n = first_word
  while n <= last_word
    let odd = n - 2*floor(n/2)
    let i = 0
    while i < 16
      let centre = t0 + n*word + 250p + i*ui + delay + ui/2
      let j = floor((centre - start)/step)
      if j > last
        echo "error: bit $&i of word $&n lies past the end of the run"
        quit 1
      end
      let expect = abs(pattern[i] - odd)
      let got = v(y)[j] gt half
      if got ne expect
        let errors = errors + 1
      end
      let i = i + 1
    end
    let n = n + 1
  end
  echo "shift $&x ps: $&errors bit errors"

  * bracket checks, then bisection
  if runs eq 0
    if errors > 0
      echo "error: words not serialized whole at the reference shift of $&reference ps"
      quit 1
    end
  else
    if runs eq 1
      if errors eq 0
        echo "error: words still whole at a shift of $&setup_fail ps, so the setup side is not bracketed"
        quit 1
      end
    else
      if runs eq 2
        if errors eq 0
          echo "error: words still whole at a shift of $&hold_fail ps, so the hold side is not bracketed"
          quit 1
        end
      else
        if setup_fail - setup_pass > 1
          if errors eq 0
            let setup_pass = x
          else
            let setup_fail = x
          end
        else
          if errors eq 0
            let hold_pass = x
          else
            let hold_fail = x
          end
        end
      end
    end
  end
  let runs = runs + 1
  if setup_fail - setup_pass <= 1
    if hold_pass - hold_fail <= 1
      let done = 1
    end
  end
  if runs > 40
    echo "error: the bisection did not converge in 40 runs"
    quit 1
  end
  destroy all
end

let tx_setup_ps = -setup_pass
let tx_hold_ps = hold_pass + 1000
let tx_window_ps = tx_setup_ps + tx_hold_ps
let latest_change_ps = setup_pass
let earliest_change_ps = hold_pass
let load_first_open_ps = first_open*1e12
let load_first_close_ps = first_close*1e12
let load_second_open_ps = second_open*1e12
let load_second_close_ps = second_close*1e12
let mux_delay_ps = delay*1e12
let window_runs = runs
echo "tx_setup_ps = $&tx_setup_ps"
echo "tx_hold_ps = $&tx_hold_ps"
echo "tx_window_ps = $&tx_window_ps"
echo "latest_change_ps = $&latest_change_ps"
echo "earliest_change_ps = $&earliest_change_ps"
echo "load_first_open_ps = $&load_first_open_ps"
echo "load_first_close_ps = $&load_first_close_ps"
echo "load_second_open_ps = $&load_second_open_ps"
echo "load_second_close_ps = $&load_second_close_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "window_runs = $&window_runs"
.endc

.end
