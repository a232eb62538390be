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

| Figure | Value | Source | Run |
|---|---|---|---|
| PRBS7 errors, typical corner | see below | transistors | `make lane CORNER=tt` |

Every figure names the run that made it. Figures marked "transistors" come from ngspice on the schematic netlists
(no layout is drawn on ASAP7), with 0.15 fF of wire on each local net and a fixed-seed 15 mV threshold mismatch on
every transistor. ngspice transient is noiseless, so a lane run shows the deterministic eye over the bits it
simulated and proves no error rate.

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
