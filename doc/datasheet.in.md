# handrail-dq data slice

handrail-dq is one DQ slice of a single-ended memory interface in the style of GDDR6. It sends 16 Gb/s NRZ (a unit
interval of 62.5 ps) from a controller die to a memory die in the same package, over a 15 mm, 40 ohm
organic-package trace that loses 6 dB at 8 GHz, and the receiver is clocked by a forwarded 8 GHz WCK. The analog
design is pre-layout on the ASAP7 low-threshold FinFET models at 0.7 V. Its analog blocks are hand-written SPICE
schematics, and the training logic `dq_logic` is SystemVerilog that goes through the kit's stock OpenROAD flow.

The transmitter takes one 16-bit word a nanosecond. A static CMOS 16:4 stage and a one-level pseudo-NMOS 4:1 mux
serialize it, and a 40 ohm pseudo-open-drain driver puts it on the pad. The receiver terminates the line in 40 ohm
to VDDQ and divides WCK into four quarter-rate phases. Eight StrongARM slicers, two on each phase, form a
loop-unrolled one-tap DFE, and a selector picks each bit's decision by the bit before it. Each slicer has a 6-bit
capacitive offset trim, and a 7-bit resistor ladder sets the two thresholds VREFP and VREFN. Every latch, divider
and selector on the fast path is differential pseudo-NMOS with PMOS triode loads and no tail source. After reset,
`dq_logic` trains the WCK duty cycle, the slicer offsets and both thresholds, and then carries PRBS or user words.

No error rate is claimed. ngspice transient is noiseless, so a transistor run shows the deterministic eye over the
bits it simulated, and every rate of the eye model is an estimate that is given with the noise and jitter it
assumes. The channel is the project's own model, and compliance with a standard is not claimed.

## Block diagram

```
 word[15:0] @1 GHz                                                  TX package supply (R-L, decap)
      |                                                             shared with 7 neighbour drivers
 +----v-----+ 4 x 4 Gb/s +-----------+ 16 Gb/s +---------+ +------+
 | tx_ser16 |----------->| tx_mux4   |-------->| tx_pre  |-| pod  |--pad--[3-line coupled trace]--pad--+-- rx_term
 | to4      |            | (pn)      |         | driver  | |driver|  180fF                       180fF |   40R to VDDQ
 +----^-----+            +-----^-----+         +---------+ +------+                                     | dq_in
      |                        |                                                                        v
  word_clk, ck0..ck270 (4 GHz phases)                           8 x rx_slicer (cal mux, StrongARM, trim, SR latch)
                                                                        |                ^ vrefp, vrefn
 WCK 8 GHz (own traces) -> wck_rx (duty trim) -> clk_div2 (pn) -> 4 x clk_buf            vref_ladder
                                                                        v
                                                 rx_dfe (pn selectors and latches) -> rx_des4to16 -> word[15:0]
```

## Operating conditions

The slice is judged at three corners of process, supply and temperature. VDDQ follows VDD. The ideal resistors
and capacitors of the pads, terminations and circuits spread with the process, and the channel trace and the
package supply model are the same at every corner.

{{corners}}

Each local net carries an estimated wire load of 0.15 fF. Every transistor of a lane or mismatch bench carries a
fixed-seed threshold shift drawn with a sigma of 15 mV.

## Pins

### Transmitter, `dq_tx`

| Pin | Direction | Function |
|---|---|---|
| `d0` to `d15` | in | word from `dq_logic`'s `tx_word`, bit 0 first on the wire |
| `word_clk` | in | 1 GHz word clock, whose rise loads bits 0 to 7 (bits 8 to 15 follow through latches) |
| `ck0`, `ck90`, `ck180`, `ck270` | in | 4 GHz quarter-rate phases from the controller's clock generator |
| `pad` | out | DQ pad, 180 fF of pad and ESD capacitance |
| `vdd`, `vss` | supply | core supply, 0.7 V |
| `vddq`, `vssq` | supply | driver supply, through the package's R-L model shared with seven neighbouring drivers |

### Receiver, `dq_rx`

| Pin | Direction | Function |
|---|---|---|
| `pad` | in | DQ pad, terminated in 40 ohm to `vddq_term` |
| `wck_pad`, `wckb_pad` | in | forwarded 8 GHz WCK, each side terminated in 40 ohm to `vddq_wck` |
| `odt_en` | in | termination on |
| `duty0` to `duty4` | in | WCK duty trim |
| `cal` | in | calibration mode |
| `tkp0` to `tkp5`, `tkn0` to `tkn5` (k = 0 to 3) | in | offset trim of slicers kp and kn |
| `code_p0` to `code_p6`, `code_n0` to `code_n6` | in | VREFP and VREFN ladder taps |
| `force0`, `force1` | in | DFE force |
| `w0` to `w15` | out | received word, to `dq_logic`'s `rx_word` |
| `rx_word_clk` | out | 1 GHz word clock of the deserializer |
| `chop` | in | duty detector chop |
| `up` | out | duty detector decision |
| `vdd` | supply | slicers, DFE, deserializer and ladder decode |
| `vdd_clk` | supply | WCK receiver, divider, clock buffers and duty detector |
| `vddq_term`, `vddq_wck`, `vddq_ref` | supply | DQ termination, WCK terminations and the top of the VREF ladder |
| `vss` | supply | ground |

The slice does not train its sampling phase. The controller places WCK against DQ, by its own WCK-to-DQ training
for example, so that the slicer clocks rise at the centre of the eye at the receiver pad. The lane bench does so
at each corner: it places the WCK source so that the mean rise of the four slicer clocks, at the trained duty
code, falls at the centre of the eye that the far pad's crossings give in the launch run.

### Logic, `dq_logic`

`dq_logic` has a parameter `WIDTH` of 16 or 8 bits. Both of its clocks run at one word a cycle, 1 GHz at 16 bits.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| `clk` | in | 1 | | reference clock, always running |
| `rst_n` | in | 1 | | reset, active low |
| `reg_write` | in | 1 | `clk` | register write strobe |
| `reg_addr` | in | 5 | `clk` | register address |
| `reg_wdata` | in | 16 | `clk` | register write data |
| `reg_rdata` | out | 16 | `clk` | data of the register `reg_addr` named at the last rise of `clk` |
| `tx_data` | in | WIDTH | `clk` | user word, sent after training when `CTRL.user` is set |
| `tx_word` | out | WIDTH | `clk` | word to `tx_ser16to4`, bit 0 first on the wire |
| `rx_word_clk` | in | 1 | | word clock from `rx_des4to16` |
| `rx_word` | in | WIDTH | `rx_word_clk`, falling edge | word from `rx_des4to16` |
| `rx_data` | out | WIDTH | `rx_word_clk` | received word after alignment |
| `rx_valid` | out | 1 | `rx_word_clk` | `rx_data` is aligned |
| `up` | in | 1 | none | `duty_det` decision, synchronized inside |
| `chop` | out | 1 | `clk` | `duty_det` chop |
| `trim` | out | 48 | `clk` | slicer s at bits 6s+5 to 6s, in the order 0p 0n 1p 1n 2p 2n 3p 3n |
| `duty` | out | 5 | `clk` | WCK duty trim |
| `code_p`, `code_n` | out | 7 each | `clk` | VREFP and VREFN taps |
| `dfe_force` | out | 2 | `clk` | pins `force1 force0` |
| `cal` | out | 1 | `clk` | calibration mode |
| `odt_en` | out | 1 | `clk` | termination on |
| `trained`, `failed` | out | 1 each | `clk` | bring-up ended well or with a failure |

Every output of `dq_logic` comes from a flip-flop with a reset value, and its code outputs carry the pin encodings
below, so the slice takes its raw bits.

## Codes

The code pins hold static CMOS levels. Both signed codes are in sign-magnitude form.

| Code | Pins | Encoding | Polarity |
|---|---|---|---|
| Slicer offset trim | `trim[5:0]` (`t5` to `t0` on `rx_slicer`) | `t5` sign (1 negative), `t4..t0` magnitude 0 to 31 | a positive code raises the slicer's threshold, about 3.3 mV a step at tt |
| WCK duty trim | `duty[4:0]` | `duty4` sign (1 negative), `duty3..duty0` magnitude 0 to 15 | a positive code lengthens the high time of `ck8`, 1.2 to 1.7 ps a step near zero |
| VREF taps | `code_p[6:0]`, `code_n[6:0]` | binary tap index | tap voltage 0.40 x VDDQ + code x 0.6 x VDDQ / 127 |
| DFE force | `force[1:0]` | `0x` normal, `10` every lane takes VREF-h1, `11` every lane takes VREF+h1 | |
| Calibration | `cal` | 1 ties each slicer's input to its own reference line | |
| Termination | `odt_en` | 1 switches on 40 ohm to VDDQ | |
| Duty detector | `chop` in, `up` out | `chop` swaps the two averages at `duty_det`'s comparator, and `up` is held from one fall of `rx_word_clk` to the next | at `chop` 0, `up` 1 asks for a higher duty code |

### Pair map

The deserializer retimes lane 2 first, on the falling edge of `ck0`, and places it in word bit 0. Word bit 4j + m
therefore carries slicer pair (m + 2) mod 4.

| Word bit m of each group of four | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| Slicer pair | 2 | 3 | 0 | 1 |

The logic's decision counts (`PAIR_OF_BIT`) and the lane model use this map, and the `pair_map` bench shows it on
transistors.

## Registers

Registers are 16 bits wide, and unused bits read 0. A read takes one cycle. `reg_addr` is sampled on a rising edge
of `clk` while `reg_write` is low, and from that edge to the next `reg_rdata` holds the register's value from just
before the edge. `reg_rdata` reads 0 during reset.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | bit 0 start (writing 1 restarts bring-up, reads 0), bit 1 PRBS31 instead of PRBS7, bit 2 user data after training, bit 3 override (the code pins carry the override values) |
| 0x01 | STATUS | ro | | bit 0 busy, 1 trained, 2 failed, 3 locked, 4 aligned, bits 11:8 step, bits 15:12 cause |
| 0x02 | ERRORS | ro | 0 | PRBS errors in the check and after it, saturating |
| 0x03 | BITS | ro | 0 | bits compared in the check and after it, saturating |
| 0x04 | CHECK_BITS | rw | 4096 | bits in the final PRBS check |
| 0x05 | SETTLE | rw | 128 / WIDTH | `clk` cycles a ladder line settles after its code changes |
| 0x06 | TRAIN_CYCLES | ro | 0 | `clk` cycles from the start of bring-up to its end, saturating |
| 0x07 | ROTATION | ro | 0 | bits 3:0 word rotation found |
| 0x08 to 0x0F | TRIM0P to TRIM3N | rw | 0 | read: bits 5:0 the slicer's trim pins; write: override value |
| 0x10 | DUTY | rw | 0 | read: bits 4:0 the duty pins; write: override value |
| 0x11 | CODE_P | rw | 83 | read: bits 6:0 the pins; write: override value and the start of VREFP, held within 16 to 112 in training |
| 0x12 | CODE_N | rw | 65 | read: bits 6:0 the pins; write: override value and the start of VREFN, held within 16 to 112 in training |
| 0x13 | MODE | rw | 0 | read: bits 1:0 `dfe_force`, bit 2 `cal`, bit 3 `odt_en` pins; write: override values |
| 0x14 to 0x17 | LEVEL11, LEVEL01, LEVEL10, LEVEL00 | ro | 0 | bits 6:0 ladder code of each level, named by the previous bit and the bit; LEVEL11 reads L01 + L10 - L00 |

With the start codes 83 and 65, VREF sits at code 74 (0.525 V, the middle of the 350 mV swing below VDDQ) and h1 is
about 30 mV.

## Interface timing

`clk` and `word_clk` come from one source, and `clk` leads `word_clk` by a quarter word (250 ps at 16 bits).
`tx_word` is launched on the rise of `clk`, so it changes 250 ps before the `word_clk` rise that loads it. The
serializer takes bits 0 to 7 at that rise and bits 8 to 15 through transparent latches some 300 to 420 ps later, so
a word may arrive after the rise but must be held until the second load closes. `rx_des4to16` changes `rx_word`
shortly after `rx_word_clk` rises, and `dq_logic` captures it on the falling edge. The windows below were measured
on transistors against the 50 % point of the clock pin. The margins leave out the logic's own clock-to-output
delay and clock insertion, which the layout flow times.

| Port | Clock | Edge in `dq_logic` | Window at ss | Window at ff | Margin |
|---|---|---|---|---|---|
| `tx_word` | `word_clk` rise | `clk` rise, 250 ps ahead | valid from 152 ps after the rise until 407 ps after it | from 141 ps until 394 ps | setup 402 ps at ss and 391 ps at ff, hold 343 ps at ss and 356 ps at ff |
| `rx_word` | `rx_word_clk` rise | `rx_word_clk` fall, 501.3 ps at ss and 500.7 to 501.0 ps at ff | changes from 46.3 ps, settled by 86.9 ps | changes from 25.5 ps, settled by 74.8 ps | setup 414.3 ps at ss, hold 524.5 ps at ff |

The windows come from the `tx_window` and `rx_dfe` benches at ss and ff.

## Bring-up

Bring-up starts when reset is released and again on `CTRL.start`. Each step has its own time-out in `clk` cycles,
counted from the step's first cycle. When a step times out, `failed` rises exactly that many cycles after the step
began, and STATUS keeps the step and the cause.

| Step | Name | Action | Time-out, WIDTH 16 (cycles) | Time-out, WIDTH 8 (cycles) |
|---|---|---|---|---|
| 1 | duty | termination on; sign-sign loop on `duty` from `up ^ chop`, equal decisions in both chop states | 512 | 1024 |
| 2 | offset | `cal` on, lines at their start codes; each slicer steps its trim one code per majority of 16 decisions until the decision turns and keeps the code of the two with the more even split, groups p (`dfe_force` 11) and n (10) interleaved | 1024 | 2048 |
| 3 | align | TX sends 0x00FF (0x0F at 8 bits); RX accepts the rotation that matches on four words in a row | 256 | 512 |
| 4 | lock | TX sends PRBS; the checker loads its state and must predict 254 bits without error, with a nonzero state and the expected density of ones | 256 | 512 |
| 5 | lms | sign-sign LMS with `dfe_force` and the checker's prediction as the bit reference: VREFP finds L01, VREFN finds L00 and then L10, each line halving its step at each turn and staying within codes 16 to 112 | 2048 | 4096 |
| 6 | offset2 | offset calibration again at the trained lines, from the present codes | 1024 | 2048 |
| 7 | lms2 | 1-code LMS from the first-pass levels; then code_p = L10 + (L01 - L00) / 2 and code_n = (L01 + L00) / 2 | 1024 | 2048 |
| 8 | check | PRBS check over CHECK_BITS bits with normal DFE decisions; any error fails | 1024 | 2048 |
| 9 | done | `trained`; TX sends PRBS or `tx_data`, and errors keep counting | | |

| Cause | Meaning |
|---|---|
| 1 | time-out of the step in STATUS, including alignment or lock that never succeeded |
| 2 | a trim code reached +-31 before its decision turned |
| 3 | the duty code held at +-15 |
| 4 | a line held at code 16 or 112, or a trained code beyond them |
| 5 | opening L01 - L00 (equal to L11 - L10) under 8 codes |
| 6 | PRBS errors in the check |

No slicer is placed on L11. On a POD line a 1 after a 1 lies within tens of millivolts of VDDQ, where a slicer's
raw offset can outgrow its trim range, so L11 is derived as L01 + L10 - L00. The trained thresholds are then
VREFP = (L11 + L10) / 2 and VREFN = (L01 + L00) / 2. The derivation is exact only on a linear line, and the lane
bench prints its error on transistors. Every line that training uses stays within ladder codes 16 to 112 (0.476 to
0.929 x VDDQ), the range over which every slicer stays within its trim range. Override mode is not bounded.

Training time from reset on each corner's model, with `dq_logic` at WIDTH 16 in Icarus:

{{training}}

## Results

{{run}}

Each row is given at every corner it runs at, with its worst value over those corners and the status that the
sign-off run gave it. A value from transistors comes from ngspice on the schematic netlists with the estimated wire
loads, a value from the model is an estimate, and the logic's rows come from its RTL and its routed layout. Stretch
rows are printed and gate nothing.

{{results}}

### Rows not met

{{not_met}}

### Other open items

{{open_items}}

### Eye model

The eye model estimates the inner eye at the slicer after the DFE, with eight DQ lines switching, from block runs
that the model bench makes at the same corner. Its supply noise is the die ground's movement as the bench derives
it, and its slicer input noise is an estimate because ngspice transient is noiseless.

{{model}}

### Power

{{power}}

## Wire load

Every row again with the wire load on each local net doubled, from a second run of every row on the same commit:

{{wireload}}

## Plots

The channel's loss, the statistical eye and the bathtubs come from the model bench of the sign-off run above at
the typical corner.

![channel loss at tt](channel_loss_tt.png)

![statistical eye at tt](eye_tt.png)

![bathtubs at tt](bathtub_tt.png)

The training trace shows the codes of a normal bring-up at WIDTH 16 on the typical lane model (`make logic`).

![training trace](training_trace.png)

The routed `dq_logic` comes from the stock OpenROAD flow (`make flow`).

![routed dq_logic](logic_layout.png)
