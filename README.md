# handrail-dq

handrail-dq is one DQ slice of a single-ended, GDDR6-style memory interface. It carries 16 Gb/s NRZ (UI = 62.5 ps)
between a controller die and a memory die over a 15 mm, 40 ohm organic-package trace with 6 dB of loss at 8 GHz, and
receives a forwarded 8 GHz WCK. It is a pre-layout design on the ASAP7 low-threshold FinFET models at 0.7 V. A 16:4
static CMOS stage and a one-level pseudo-NMOS 4:1 mux feed a 40 ohm pseudo-open-drain driver. The receiver terminates
in 40 ohm to VDDQ, divides WCK into four quarter-rate phases, and samples with eight StrongARM slicers that form a
loop-unrolled one-tap DFE, each with a 6-bit capacitive offset trim, against a 7-bit VREF ladder. Every latch,
divider and selector on the fast path is differential pseudo-NMOS with PMOS triode loads and no tail source.

```
 word[15:0] @1 GHz                                                  TX package supply (R-L, decap)
      |                                                             shared with 7 neighbour drivers
 +----v-----+ 4 x 4 Gb/s +-----------+ 16 Gb/s +---------+ +------+
 | tx_ser16 |----------->| tx_mux4   |-------->| tx_pre  |-| pod  |--pad--[3-line coupled trace]--pad--+-- rx_term
 | to4      |            | (pn)      |         | driver  | |driver|  180fF                       180fF |   40R to VDDQ
 +----^-----+            +-----^-----+         +---------+ +------+                                     | dq_in
      |                        |                                                                        v
  word_clk, ck0..ck270 (4 GHz bench phases)                     8 x rx_slicer (cal mux, StrongARM, trim, SR latch)
                                                                        |                ^ vrefp, vrefn
 WCK 8 GHz (own traces) -> wck_rx (duty trim) -> clk_div2 (pn) -> 4 x clk_buf            vref_ladder
                                                                        v
                                                 rx_dfe (pn selectors and latches) -> rx_des4to16 -> word[15:0]
```

## Results

Figures from transistors come from ngspice on the schematic netlists (nothing analog is drawn on ASAP7), with 0.15 fF
of wire on each local net and a fixed-seed 15 mV threshold mismatch on every transistor of the lane. ngspice
transient is noiseless, so a lane run shows the deterministic eye over the bits it simulated and proves no error
rate. The lane figures below come from `make lane CORNER=tt` (`signoff sim signoff/dq_slice.toml lane --corner tt`)
on the commit of 2026-12-20 that added the first-cut blocks; the block figures from each bench named, at the corner
given, on the same commit.

| Figure | Value | Source | Run |
|---|---|---|---|
| PRBS7 errors, 16 Gb/s, through pads and channel, 8 DQ switching | 0 of 384 bits compared | transistors | lane, tt |
| Latency, word in to word out | 1825 ps (34 bits, rotation 2) | transistors | lane, tt |
| Inner eye at the sampling instants, against the DFE-selected threshold | 176.7 mV | transistors | lane, tt |
| Worst slicer residual offset at its applied trim code | 6.56 mV | transistors | lane, tt |
| Energy, victim branches and one eighth of WCK | 0.333 pJ/bit (5.35 mW) | transistors | lane, tt |
| StrongARM resolve, +-10 mV to full swing | 33.3 ps | transistors | `strongarm_tb.sp`, ss |
| Ladder step (largest), monotonic, h1 range | 3.23 to 3.47 mV, 0 falling steps, 165 to 184 mV | transistors | `ladder_tb.sp`, tt ss ff |
| Termination power, TX held at zeros | 6.10 mW | transistors | `term_zeros_tb.sp`, tt |
| TX mux edge spread over the four lanes | 0.10 ps | transistors | `tx_mux4to1_tb.sp`, ss |
| Channel loss at 8 GHz, Z0, delay | 6.00 dB, 40.2 ohm, 99.9 ps | SPICE channel | `tests/test_channel.py` |

In the whole sign-off run (`signoff run signoff/dq_slice.toml`, same date) the lane at ss also compared 384 bits
with 0 errors, with a 126.1 mV inner eye and a worst slicer residual of 7.19 mV. At ff the lane stops in its
clock-path deck before any bit is compared. That, the eye model, the slicer mismatch bench, the divider bench and
the logic are not closed or not built yet, and each such row is listed with its reason in `signoff/pending`.

The lane's power by branch at tt, over two whole PRBS7 periods:

| Branch | mW |
|---|---|
| TX core (16:4 stage, 4:1 mux, predriver) | 0.273 |
| TX driver, through its own sense source | -0.020 |
| Termination | 3.104 |
| RX core (slicers, DFE, deserializer) | 0.699 |
| RX clock path (WCK receiver, divider, buffers) | 0.386 |
| VREF ladder | 0.097 |
| One eighth of the WCK drivers and terminations | 0.795 |

The TX phases come from the controller's clock generator outside the slice and are not counted. The driver branch
reads slightly negative because the pad overshoots VDDQ on long runs of ones and returns current through the
pull-up.

### Simulation cost

The lane deck holds 2,500 transistors and simulated 451 UI in 3,402 CPU s, about 7.5 CPU s a bit, with a peak
ngspice size of 51 MB as ngspice itself reports it (the run was not wrapped in `/usr/bin/time -v`). The whole lane
bench at tt, with its launch, clock and slicer-extraction runs, took 67 CPU minutes. Static devices dominate the
count: the eight slicers hold 1,064 transistors, of which 832 are trim switches and their enable gates, and the
VREF ladder's switch trees hold 506. The deserializer holds 304 and the 16:4 stage 236. The lane decks use a 3 ps
maximum time step. Against a 1 ps step this moved the slicer clock edges by 0.5 ps in the clock-path deck at tt and
halved its run time; a 5 ps step stopped the run.

## Codes

Codes are static CMOS levels during a lane run. Both signed codes are sign-magnitude, so the logic drives the pins
with exactly these bits.

| Code | Pins | Encoding | Polarity |
|---|---|---|---|
| Slicer offset trim | `trim[5:0]` (`t5` to `t0` on `rx_slicer`) | `t5` sign (1 negative), `t4..t0` magnitude 0 to 31 | a positive code raises the slicer's threshold, about 3.3 mV a step at tt |
| WCK duty trim | `duty[4:0]` | `duty4` sign (1 negative), `duty3..duty0` magnitude 0 to 15 | a positive code lengthens the high time of `ck8`, about 1 ps a step |
| VREF taps | `code_p[6:0]`, `code_n[6:0]` | binary tap index | tap voltage 0.40 x VDDQ + code x 0.6 x VDDQ / 127 |
| DFE force | `force[1:0]` | `0x` normal, `10` every lane takes VREF-h1, `11` every lane takes VREF+h1 | |
| Calibration | `cal` | 1 ties each slicer's input to its own reference line | |
| Termination | `odt_en` | 1 switches on 40 ohm to VDDQ | |

## Set-up

Run the lane at the typical corner on a fresh clone (it installs the Python packages it needs):

    python3 -m pip install -r requirements.txt && make lane CORNER=tt

Run the tests:

    make test

## Tools

The slice needs ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit (`$PDK_ROOT/asap7`), Python 3.11 with
numpy and pytest, GNU make, and the sign-off command `signoff`, which runs every bench at every corner and judges each
figure against the specification. Only a final line of `SIGNOFF PASS` is signed off. Until then the run ends
`SIGNOFF OPEN`, and the rows still open are listed, each with its reason, in `signoff/pending`.
