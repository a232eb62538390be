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
rate. Every figure below comes from the whole sign-off run in `.ci/run` on a clean clone of the commit of 2026-12-21 that set every time-out three times over (710eb7c)
(`signoff run signoff/dq_slice.toml`), unless its run is named. Crossed corners (slow and cold, fast and hot at low
supply, passives against transistors) are in `doc/crossed_corners.rst`.

Every row of the sign-off run at every corner, with the worst value, the status and the source (printed by
`python3 -m handrail.datasheet build/signoff/dq_slice --results` from that run):

| Row | Limit | tt | ss | ff | Worst | Status | Source |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, transistors, typical corner (`prbs7_typical`) | at most 0 errors | 0 |  |  | 0 at tt | met | transistors, schematic (`lane`) |
| bits compared in the typical lane, at least two PRBS7 periods (`prbs7_bits_typical`) | at least 254 bits | 256 |  |  | 256 at tt | met | transistors, schematic (`lane`) |
| PRBS7 errors at 16 Gb/s, transistors, every corner (`prbs7`) | at most 0 errors | 0 | 0 | 0 | 0 at tt | met | transistors, schematic (`lane`) |
| bits compared in each lane run, at least two PRBS7 periods (`prbs7_bits`) | at least 254 bits | 256 | 256 | 256 | 256 at tt | met | transistors, schematic (`lane`) |
| energy per bit of TX, RX, clocking and termination, transistors (`energy`) | at most 1.5 pJ/bit | 0.3399 |  |  | 0.3399 at tt | met | transistors, schematic (`lane`) |
| model eye height against the transistor lane, same corner and pattern (`model_agreement`) | at most 20 % | 8.13 | 18.33 | 6.07 | 18.33 at ss | met | transistors, schematic (`lane`) |
| inner eye height at the slicer after the DFE, 1e-12 estimate (model) (`eye_height`) | at least 60 mV | 153.7 | 125.5 | 157.1 | 125.5 at ss | met | model (`model`) |
| inner eye width at the slicer after the DFE, 1e-12 estimate (model) (`eye_width`) | at least 0.3 UI | 0.6356 | 0.5827 | 0.6451 | 0.5827 at ss | met | model (`model`) |
| stretch: inner eye width, 1e-12 estimate (model) (`eye_width_stretch`) | at least 0.38 UI | 0.6356 | 0.5827 | 0.6451 | 0.5827 at ss | met (stretch) | model (`model`) |
| stretch: bring-up from reset to trained, logic on the model (`training`) | at most 20,000 UI | 18,368 | 18,752 | 18,592 | 18,752 at ss | met (stretch) | model (`model`) |
| worst slicer offset after trim, eight slicers, fixed-seed mismatch (`slicer_offset`) | at most 10 mV | 7.38 | 7.38 | 6.38 | 7.38 at tt | met | transistors, schematic (`slicer_offset`) |
| StrongARM resolves +-10 mV to full swing, slow corner, 125 C (`strongarm_resolve`) | at most 50 ps |  | 33.35 |  | 33.35 at ss | met | transistors, schematic (`strongarm`) |
| divider quadrature error, slow corner, fixed-seed mismatch (`divider_quadrature`) | at most 2.5 ps |  | 4.21 (missed) |  | 4.21 at ss | missed | transistors, schematic (`divider`) |
| largest VREF ladder step (`ladder_step`) | at most 6 mV | 3.313 | 3.229 | 3.473 | 3.473 at ff | met | transistors, schematic (`ladder`) |
| ladder steps that fall as the code rises (`ladder_monotonic`) | at most 0 steps | 0 | 0 | 0 | 0 at tt | met | transistors, schematic (`ladder`) |
| largest h1 the ladder sets around VREF (`h1_range`) | at least 120 mV | 175 | 165.6 | 183.8 | 165.6 at ss | met | transistors, schematic (`ladder`) |
| failed cases of the cocotb bench closing the loops around the model (`logic_bench`) | at most 0 cases | 0 |  |  | 0 at tt | met | RTL on the lane model (`logic`) |
| cases run by the cocotb bench, at 8 and 16 bits, with failing calibrations (`logic_cases`) | at least 6 cases | 30 |  |  | 30 at tt | met | RTL on the lane model (`logic`) |
| output bits unknown after reset in Icarus (`reset_unknowns`) | at most 0 bits | 0 |  |  | 0 at tt | met | RTL in Icarus (`reset`) |
| output bits the reset test examined (`reset_checked`) | at least 16 bits | 230 |  |  | 230 at tt | met | RTL in Icarus (`reset`) |
| violations left by the stock OpenROAD flow's detailed router (`flow_violations`) | at most 0 violations | 0 |  |  | 0 at tt | met | layout, stock OpenROAD flow (`flow`) |
| worst setup slack at the slow and fast corners, 5 % derate (`flow_setup_slack`) | at least 0 ns | 0.0406 |  |  | 0.0406 at tt | met | layout, stock OpenROAD flow (`flow`) |
| worst hold slack at the slow and fast corners, 5 % derate (`flow_hold_slack`) | at least 0 ns | 0.0146 |  |  | 0.0146 at tt | met | layout, stock OpenROAD flow (`flow`) |
| receive word bits, counted per side, whose slicer pair on transistors differs from PAIR_OF_BIT (`pair_map`) | at most 0 bits | 0 |  |  | 0 at tt | met | transistors, schematic (`pair_map`) |
| word bits whose pair was decoded on both sides, dq_rx in cal mode (`pair_map_bits_read`) | at least 32 bits | 32 |  |  | 32 at tt | met | transistors, schematic (`pair_map`) |
| worst slicer-clock period against 250 ps, every period of the run, slow corner with passives -20 % (`clock_periods_low_passives`) | at most 2 ps |  | 0.012 at cap_scale=0.8 res_scale=0.8 |  | 0.012 at ss cap_scale=0.8 res_scale=0.8 | met | transistors, schematic (`clock_path`) |
| largest VREF ladder step, slow corner at -40 C and 0.665 V (`ladder_step_cold`) | at most 6 mV |  | 3.145 at temp=-40 vdd=0.665 vddq=0.665 |  | 3.145 at ss temp=-40 vdd=0.665 vddq=0.665 | met | transistors, schematic (`ladder`) |
| power from the termination's own VDDQ source, transmitter held at zeros, twice the 3.10 mW budget for data (`termination_zeros`) | at most 6.2 mW | 6.1 |  |  | 6.1 at tt | met | transistors, schematic (`term_zeros`) |
| rx_des4to16 words that differ from the sent ones, with runs of in-band samples and forced decisions (`dfe_word_errors`) | at most 0 words | 0 | 0 | 0 | 0 at tt | met | transistors, schematic (`rx_dfe`) |
| whole words compared, every one that the 208 decisions leave after latency and the force changes (`dfe_words_checked`) | at least 8 words | 8 | 8 | 8 | 8 at tt | met | transistors, schematic (`rx_dfe`) |
| latest settling of rx_word after the rx_word_clk rise, the input delay that the layout flow times against (`rx_word_settle`) | at most 90 ps |  | 86.93 | 74.78 | 86.93 at ss | met | transistors, schematic (`rx_dfe`) |
| earliest change of rx_word after the rx_word_clk rise, the hold delay that the layout flow times against (`rx_word_change`) | at least 20 ps |  | 46.32 | 25.52 | 25.52 at ff | met | transistors, schematic (`rx_dfe`) |
| trim codes from -31 to +31 whose threshold does not rise above the code before (`trim_monotonic`) | at most 0 steps | 0 | 0 | 0 | 0 at tt | met | transistors, schematic (`trim_sweep`) |
| largest threshold step between adjacent trim codes, reference at 0.75 x VDDQ (`trim_step`) | at most 6 mV | 4.375 | 4.625 | 4.625 | 4.625 at ss | met | transistors, schematic (`trim_sweep`) |
| offset left in data mode after a 30 mV offset is trimmed in cal mode, data from 20 ohm and 180 fF (`slicer_cal_residual`) | at least -10, at most 10 mV | 4.492 | 2.93 | 1.758 | 4.492 at tt | met | transistors, schematic (`slicer_cal`) |
| VREFP time constant after a 30-code step and back, the slower edge (`ladder_settle`) | at most 20 ns |  | 7.122 |  | 7.122 at ss | met | transistors, schematic (`ladder_settle`) |
| spread of the four branches' mean rise and fall delays, opening phase edge to y crossing yb (`tx_mux_edge_spread`) | at most 2 ps |  | 0.1914 |  | 0.1914 at ss | met | transistors, schematic (`tx_mux4to1`) |
| edges of the 508 compared bits that the spread could not time (`tx_mux_edges_timed`) | at most 0 edges |  | 0 |  | 0 at ss | met | transistors, schematic (`tx_mux4to1`) |

Figures that no row judges, from the same run unless named:

| Figure | Value | Source | Run |
|---|---|---|---|
| PRBS7 errors, 16 Gb/s, through pads and channel, 8 DQ switching | 0 of 256 bits compared at tt, ss and ff, in two segments of 128 | transistors | lane, tt ss ff |
| In-band DFE run on the lane's own `rx_dfe` and `rx_des4to16`, counted in `prbs_errors` | 0 word errors in 11 words (18 in-band samples) at tt, ss and ff | transistors | lane, tt ss ff |
| Latency, word in to word out | 1960.8 ps (32 bits, rotation 0) at tt | transistors | lane, tt |
| Inner eye at the sampling instants, against the DFE-selected threshold | 171.2 mV at tt, 139.4 mV at ss, 180.1 mV at ff | transistors | lane, tt ss ff |
| Same stimulus in the model, deterministic (`model_error_pct`) | 185.1 mV (8.1 %) at tt, 165.0 mV (18.3 %) at ss, 191.1 mV (6.1 %) at ff | model | lane, tt ss ff |
| Inner eye width, transistors and model, same stimulus | 0.732 and 0.844 UI at tt, 0.668 and 0.818 UI at ss, 0.777 and 0.877 UI at ff | transistors, model | lane, tt ss ff |
| Worst slicer residual at the logic's raw trim bits | 1.38 mV at tt, 2.88 mV at ss, 2.88 mV at ff | transistors | lane, tt ss ff |
| L11 less L01 + L10 - L00, medians of `dq_far` at the sampling instants | -1.19 codes at tt, -2.84 at ss, -1.50 at ff | transistors | lane, tt ss ff |
| Phase spacings at the logic's duty code, worst against 62.5 ps | 3.32 ps at tt, 4.44 ps at ss, 2.28 ps at ff | transistors | lane, tt ss ff |
| `chop` to the `up` that `duty_cal` samples | 3 `clk` cycles at tt, ss and ff | transistors and RTL | model, tt ss ff |
| Training from reset, dq_logic on each corner's model | 18,368 UI at tt, 18,752 UI at ss, 18,592 UI at ff | RTL on the model | model, tt ss ff |
| Largest raw slicer offset at code 112, four seeds | 82.1 mV at tt, 73.4 mV at ss, 87.9 mV at ff, within the trim range | transistors | slicer_offset, tt ss ff |
| Driver pad edges into the trace, 20-80 %, mean of 20 | 9.4 ps rise and 16.6 ps fall at tt, 17.6 and 30.8 ps at ss, 6.0 and 10.8 ps at ff | transistors | `driver_tb.sp`, run by hand (`signoff sim`) on 2026-12-21 |
| LVT drain current at 0.33 V of gate drive, ss, -40 C against 125 C | NMOS 2.78 against 4.55 uA, PMOS 1.92 against 4.15 uA | kit models | `device_sweep_tb.sp`, ss, run by hand (`signoff sim`) on 2026-12-21 |
| Channel loss at 8 GHz, Z0, delay | 6.00 dB, 40.2 ohm, 99.9 ps | SPICE channel | `tests/test_channel.py` |
| Logic bench cases at WIDTH 16 and 8 | 34 of 34 pass | RTL on the lane model | `python3 logic/tb/run.py`, one width at a time, on the commit of 2026-12-21 that made the checker relock (5c9fbe4) |
| Training from reset, typical lane model | 19,264 UI at 16 bits, 16,168 UI at 8 bits | RTL on the lane model | `make logic`, 2026-12-21 |

The eye estimates assume 1 ps rms of random jitter, 0.5 mV rms of slicer input noise and the supply noise that the
model bench derives at each corner (1.95 mV rms at tt, 2.18 mV at ss, 1.89 mV at ff), and take each phase's offset and each slicer's residual at the
logic's codes. The model stays within 20 % of the transistor lane's height at every corner. Its width is wider than
the transistors', because it takes the driver's rise and fall as one average edge. The divider row misses at ss,
and the lane's phase spacings at the logic's duty code miss 2.5 ps, because `duty_det`'s own mismatch and
systematic input move the duty loop's null. Each open item is listed with its reason in `signoff/pending`.

The lane at tt on two more mismatch draws (`make lane CORNER=tt SEED=2` and `SEED=3`, on the commit of 2026-12-21
that moved the word launch, before the detector latency and the longer pulse, each beside the other) trained on
its own model and carried PRBS7 without error:

| Draw | Training | PRBS7 errors | Inner eye, transistors and model | Worst residual | L11 derivation | Phase spacing error | Eye at 1e-12 (estimate) |
|---|---|---|---|---|---|---|---|
| 1 (sign-off run of that commit) | 18,352 UI | 0 of 256 | 171.2 and 185.3 mV (8.2 %) | 1.38 mV | -1.19 codes | 3.32 ps | 155.3 mV, 0.638 UI |
| 2 | 17,072 UI | 0 of 256 | 172.7 and 184.7 mV (7.0 %) | 3.12 mV | -0.95 codes | 3.58 ps | 150.8 mV, 0.620 UI |
| 3 | 17,568 UI | 0 of 256 | 174.8 and 189.9 mV (8.7 %) | 2.38 mV | +0.23 codes | 1.50 ps | 158.5 mV, 0.667 UI |

On draws 2 and 3 the largest raw slicer offset at the top extraction line (code 112, 650 mV) was 44.9 and 41.1 mV,
within the trim range.

![statistical eye at tt](doc/eye_tt.png)

![bathtubs at tt](doc/bathtub_tt.png)

The lane's power by branch at tt, over one whole PRBS7 period after settling in each of the two segments (same
run):

| Branch | mW |
|---|---|
| TX core (16:4 stage, 4:1 mux, predriver) | 0.299 |
| TX driver, through its own sense source | 0.118 |
| Termination | 2.981 |
| RX core (slicers, DFE, deserializer) | 0.707 |
| RX clock path (WCK receiver, divider, buffers, duty detector) | 0.414 |
| VREF ladder | 0.097 |
| One eighth of the WCK drivers and terminations | 0.823 |

The TX phases come from the controller's clock generator outside the slice and are not counted. The driver branch
reads -0.088 mW at ff, where current returns into VDDQ through the pull-up; that was not examined further.

### Simulation cost

Every simulator of the sign-off run and of `make test` shares the machine's cores through `handrail.cores`. An
ngspice process is started only when fewer processes of ngspice, Icarus, Yosys or OpenROAD run on the machine than
there are cores (`HANDRAIL_CORES`, which `.ci/run` sets from `getconf`), with a lock held from the count to the
start. An OpenROAD step counts as the threads it is running, and the flow is given three quarters of the cores. The
sign-off tool starts the benches in the order of the rows that name them, twice as many at once as there are cores,
because a command bench waits at the gate and the layout flow, whose fault run ends the sign-off, is the eighteenth
in that order. Deck benches that the tool runs itself are counted but not held back. Every command bench prints its
own CPU time with every process it waited for, and `python3 -m handrail.cost RUN` reads a run's folder and gives
each bench's runs, CPU time, wall time and the minutes of the run it spanned, taking the start and end of each run
from the times of the command and log files that the sign-off tool writes (a deck bench's CPU time is its wall
time). `.ci/run` prints that table and the run's CPU time, and runs `make test` after the sign-off run.

The runs of a whole sign-off run, counted from the benches and priced from the runs named below:

| Bench | Runs | Corners | CPU s planned a corner | Measured in |
|---|---|---|---|---|
| `lane` | 224 ngspice decks: 8 block runs, 4 channel ports (ac), the slicer extraction (155 decisions in 20 processes), the residuals (8 decisions), the in-band DFE run and 2 segments of 232 UI; one bring-up in Icarus | tt, ss, ff | 2,300, 2,300, 2,500 | lane bench at tt, ss and ff scaled from cut segment decks |
| `model` | the lane's block runs less the launch run, with the slicer extraction and the bring-up | tt, ss, ff | 720 | model bench at tt |
| `slicer_offset` | 4 seeds x 3 lines x 3 searches, 36 processes and about 377 decisions | tt, ss, ff | 1,003, 1,016, 911 | slicer-offset bench at each corner; 969, 1,007 and 940 in the CI run of 18ae34d below |
| `divider` | 16 seeds x 3 clock-path runs | ss | 2,150 | CI run of 2026-12-21 |
| `flow` | one flow of 19 steps | none | 5,300 at 3 threads, 6,240 at 6 | `FLOW_CORES=3 sh logic/flow/run.sh` on b039377 (2026-12-21), and the CI run below |
| `logic` | 17 cases at WIDTH 16 and 8, one Icarus process a width | none | 660 alone, 771 in the CI run | `python3 logic/tb/run.py --widths 16` and `8`, and the CI run below |
| `pair_map` | 4 runs of `dq_rx` | tt | 801 | CI run below |
| deck benches | 18 runs of 11 decks | their rows' corners | 20 to 450 each, 3,985 in all | CI run below, wall time taken as CPU time |
| faults | the flow, `model` at three corners, the logic bench and `strongarm` at ss again | | 6,240 + 2,160 + 660 + 60 | as above |
| `make test` | 701 cases after the run | | about 900 | `python3 -m pytest -q tests` on 2a5183b (2026-12-21): 657 cases, 850 CPU s with its ngspice runs |

A clean-clone CI run of 0b80b3f (`.ci/run` with `CI=true` and an empty HOME on 8 cores, started on
2026-12-22) ran with `make test` beside the sign-off run and with a gate that counted the flow as its six threads
over its whole length. After 52 minutes the layout flow (37 minutes, 6,240 CPU s of its steps), the logic bench
(771 CPU s), the pair map (801 CPU s), the reset test and the 18 deck runs (3,985 s of wall time together) had
ended, the lane, model, slicer-offset and divider benches had used 6,300 CPU s of ngspice and were still running,
and `make test` had waited at the gate at its 108th case since the start. Every row whose bench had ended held
the figure of the earlier run (the flow's 0 violations, 40.8 ps of setup and 15.7 ps of hold slack, 34 logic cases
without a failure, 0 of 230 reset bits unknown, 0 of 32 pair-map bits off, and the deck benches' rows). That run
had not ended when this was written, so its verdict, the faults and its whole wall time are not recorded here. Its model benches took 1,187 to
1,244 CPU s a corner with the same eye, width and training as before, of which 315 to 384 s in their own Python
against 32 s alone, because every waiting thread counted /proc four times a second. Three changes followed from
that run: only the holder of the gate's lock counts, while the other waiters sleep in the lock, the gate counts
the threads that an OpenROAD step is running, and the tests run after the sign-off run. Counted
from the table above, a whole run needs about 35,000 CPU s, 26,000 of them in the rows and 9,000 in the faults,
of which 6,240 are the layout fault's second flow, so it cannot end within 60 minutes on 8 cores until the flow
and the deck benches cost less. This stands in `signoff/pending` as `ci_wall_time`.

The clean-clone CI run of 18ae34d (`.ci/run` with `CI=true` and an empty HOME on 8 cores, 2026-12-22), with the
tests after the sign-off run and the gate as described above, exited 0 after 4,876 s: within CI's 120 minutes but
not within 60. It ended `SIGNOFF OPEN` with 35 of 36 rows met (`divider_quadrature` open) in 3,149 s, the faults
passed 4 of 4 in 1,514 s, and `make test` passed 702 cases in 181 s. The CI run of 0aefca2 the same day took
4,942 s. The cost table that the run printed (`python3 -m handrail.cost build/signoff/dq_slice`):

| Phase | Bench | Runs | CPU s | Wall s | Minutes of the run |
|---|---|---|---|---|---|
| rows | `ladder` | 4 | 910 | 450 | 0.0 to 7.5 |
| rows | `logic` | 1 | 834 | 674 | 0.0 to 11.2 |
| rows | `reset` | 1 | 1 | 3 | 0.0 to 0.0 |
| rows | `strongarm` | 1 | 36 | 36 | 0.0 to 0.6 |
| rows | `slicer_offset` | 3 | 2,916 | 3,146 | 0.0 to 52.4 |
| rows | `divider` | 1 | 1,581 | 2,896 | 0.0 to 48.3 |
| rows | `model` | 3 | 2,747 | 2,351 | 0.0 to 39.2 |
| rows | `lane` | 3 | 6,966 | 3,100 | 0.0 to 51.7 |
| rows | `flow` | 1 | 6,364 | 2,102 | 0.0 to 35.1 |
| rows | `pair_map` | 1 | 809 | 1,701 | 0.6 to 29.0 |
| rows | `clock_path` | 1 | 218 | 218 | 3.6 to 7.3 |
| rows | `term_zeros` | 1 | 0 | 0 | 4.0 to 4.0 |
| rows | `rx_dfe` | 3 | 804 | 470 | 4.0 to 11.9 |
| rows | `trim_sweep` | 3 | 414 | 321 | 8.5 to 13.9 |
| rows | `slicer_cal` | 3 | 300 | 160 | 11.8 to 14.5 |
| rows | `ladder_settle` | 1 | 14 | 14 | 13.5 to 13.7 |
| rows | `tx_mux4to1` | 1 | 499 | 499 | 13.5 to 21.8 |
| faults, pair_map_bits | `logic` | 1 | 128 | 79 | 52.4 to 53.8 |
| faults, strongarm_tail_fins | `strongarm` | 1 | 25 | 25 | 52.4 to 52.9 |
| faults, term_share_value | `model` | 3 | 2,138 | 405 | 52.5 to 59.2 |
| faults, tx_word_setup_sign | `flow` | 1 | 5,672 | 1,513 | 52.4 to 77.7 |
| all | | 38 | 33,377 | 4,660 | 0 to 77.7 |

The lane deck holds 2,051 transistors: eight slicers of 71 (each StrongARM 53, its trim as one switch of `2^i` fins
a weight and side behind a three-device enable), the VREF ladder 450, the deserializer 306, the 16:4 stage 236, the
DFE 140, `duty_det` 82, the mux 62 and the WCK receiver 32. Device evaluation, once for every Newton iteration,
takes about 87 % of its CPU time, so the cost follows the time points. The 2 ps maximum step gives 31.25 of them a
UI. A pulse or pwl source sets a breakpoint at each corner, where ngspice cuts its step to a tenth and takes
several points to grow it back, and the lane's bench sources (four TX phases, the word clock, the WCK pair, 16 word
bits and seven neighbour streams) added 26 points a UI that way. The lane segment decks therefore drive these
sources as behavioural sources of the same trapezoids, with 10 ps edges through 40 ohm, which set no breakpoints.
The block runs that the model reads keep their pulse and pwl sources. The step stays at 2 ps, because 2.5 ps stops
at ff (Design failures, Lane bench).

The lane bench at tt with each kind of source, on the same model, codes, stimulus and mismatch draw (seed 1), two
workers beside other runs on the machine (`BENCH_WORKERS=2 signoff sim signoff/dq_slice.toml lane --corner tt`,
with pulse sources on the commit of 2026-12-21 that read the bench's worker count, 7864261, and with behavioural
sources on the commit of 2026-12-22 that brought them in, 5f0f404):

| Lane bench at tt | Pulse and pwl sources | Behavioural sources |
|---|---|---|
| Time points a UI in the segments | 57.4 | 31.3 |
| CPU s of ngspice in the two segments of 232 UI | 1,869 | 1,287 |
| CPU s a bit (`cpu_s_per_bit`) | 4.03 | 2.77 |
| Inner eye (`inner_eye_mv`) | 171.2 mV | 171.5 mV |
| Inner eye width (`inner_eye_width_ui`) | 0.7319 UI | 0.7331 UI |
| Phase spacings from ck0, ck90, ck180 and ck270 | 65.02, 60.51, 65.30, 59.18 ps | 65.00, 60.56, 65.24, 59.20 ps |
| Slicer residuals, worst of eight | 1.38 mV | 1.38 mV, each the same |
| L11 derivation (`l11_derivation_codes`) | -1.19 codes | -1.18 codes |
| PRBS7 errors | 0 of 256 | 0 of 256 |
| Wall time of the bench | 25.1 min | 21.4 min |

Segment 1's deck of that run, cut to 6 ns (96 UI), gave the figures below, each run beside one other. The ss and ff
decks carry tt's codes. Against the pulse sources, the behavioural sources moved the settled slicer-clock edges by
0.2 ps or less on average at every corner (0.26 ps at worst) and `dq_far` by 0.23 mV rms at tt. CPU time fell by
less than the time points, because a 2 ps step takes more Newton iterations than the short steps after a
breakpoint (4.24 a point against 3.65 at tt).

| Segment deck cut to 96 UI | Time points a UI | CPU s |
|---|---|---|
| tt, pulse and pwl sources | 57.1 | 329 |
| tt, behavioural clocks, pwl bit streams | 37.4 | 244 |
| tt, pulse clocks, behavioural bit streams | 50.6 | 326 |
| tt, behavioural sources | 31.4 | 233 |
| tt, behavioural sources with Gear integration (edges 0.8 ps late) | 32.9 | 256 |
| tt, behavioural sources at `reltol=2e-3` | 31.4 | 229 |
| tt, behavioural sources at a 2.5 ps step | 25.3 | 204 |
| ss, pulse and pwl sources | 57.0 | 345 |
| ss, behavioural sources | 31.4 | 219 |
| ff, pulse and pwl sources | 57.4 | 356 |
| ff, behavioural sources | 31.7 | 248 |
| ff, behavioural sources at a 2.5 ps step | stops at 0.434 ns | |

A sine into a bench clock buffer was not used, because the buffer's output edge moves with its threshold against
the sine by about 2 ps per 20 mV at 4 GHz, more than the 0.3 ps that the phase spacings may move.

Every slicer search (a bisection of the eight slicers' offsets, the toggle search or the trim calibration) runs in
one ngspice process. The inputs, trim pins, cal and every node's initial condition are deck parameters. Each
decision sets them with `alterparam`, reloads the circuit with `reset` and runs its 1 ps transient from the
operating point at its pins, with the edge at 100 ps and each SR latch holding the slicer's previous decision, and
stops at the first of 35, 45 and 80 ps after the edge by which every slicer has resolved. Offsets, codes and
residuals are those of the bench that ran a process for each decision, to the last digit. Nearly all of a
decision's cost is its own transient of 568 devices (about 2.6 CPU s at tt beside other runs), so the searches save
about a fifth, and a 2 ps step or a start from the whole operating point would move offsets by up to 4.5 and
0.75 mV:

| Run at tt, one worker, before (3bb6b54, 2026-12-21) and after (1c37cf4, 2026-12-22) side by side | Before | After |
|---|---|---|
| `signoff sim signoff/dq_slice.toml slicer_offset --corner tt`, 377 decisions | 1,241 CPU s, 550 ngspice processes | 1,003 CPU s, 36 processes |
| slicer extraction of the model bench, five lines, 155 decisions | 504 CPU s, 200 processes | 388 CPU s, 20 processes |

The slicer-offset bench took 1,016 CPU s at ss (375 decisions) and 911 CPU s at ff (382), 2,930 CPU s for its three
corners. The model bench at tt (`BENCH_WORKERS=1 signoff sim signoff/dq_slice.toml model --corner tt`, same commits)
took 719 CPU s against 859 before, 671 of them in ngspice: the slicer extraction 365, the clock-path runs at duty
-4 and +4 100 each, the chop run 50, the supply run 38, the four channel runs 11 and the ladder run 9. Its own
Python took 32 CPU s and the bring-up in Icarus 12. At a 1 ps step the slicer offsets at the top line are not
converged (Design failures, Slicer), so these figures compare runs with each other, not with a finer step.

The layout flow is not yet cheaper. In the CI run below it took 6,240 CPU s of its steps at six threads over 37
minutes, 4,597 of them in the detailed router at 370 % of a core, against 5,300 CPU s at three threads alone. The
gate of that run held six cores for the flow over its whole length, serial steps included, so the benches beside it
ran on two cores until it ended. The gate now counts the threads that an OpenROAD step is running. Trial flows with
datapath registers that need no reset value left without one, and with pin-dense cells kept out of the mapping,
still spent 1,700 CPU s or more in the router, and none of them is in the design yet. The flow's cost is listed as
`flow_cost` in `signoff/pending`.

## Codes

Codes are static CMOS levels during a lane run. Both signed codes are sign-magnitude, so the logic drives the pins
with exactly these bits.

| Code | Pins | Encoding | Polarity |
|---|---|---|---|
| Slicer offset trim | `trim[5:0]` (`t5` to `t0` on `rx_slicer`) | `t5` sign (1 negative), `t4..t0` magnitude 0 to 31 | a positive code raises the slicer's threshold, about 3.3 mV a step at tt |
| WCK duty trim | `duty[4:0]` | `duty4` sign (1 negative), `duty3..duty0` magnitude 0 to 15 | a positive code lengthens the high time of `ck8`, 1.2 to 1.7 ps a step near zero (model bench, tt ss ff) |
| VREF taps | `code_p[6:0]`, `code_n[6:0]` | binary tap index | tap voltage 0.40 x VDDQ + code x 0.6 x VDDQ / 127 |
| DFE force | `force[1:0]` | `0x` normal, `10` every lane takes VREF-h1, `11` every lane takes VREF+h1 | |
| Calibration | `cal` | 1 ties each slicer's input to its own reference line | |
| Termination | `odt_en` | 1 switches on 40 ohm to VDDQ | |
| Duty detector | `chop` in, `up` out | `chop` swaps the two averages at `duty_det`'s comparator; `up` is held from one fall of `rx_word_clk` to the next | at `chop` 0, `up` 1 asks for a higher duty code |

`rx_des4to16` retimes lane 2 on the falling edge of `ck0` first and places it in word bit 0, so word bits 4j + m
carry slicer pair (m + 2) mod 4: bit 0 pair 2, bit 1 pair 3, bit 2 pair 0 and bit 3 pair 1. The RTL's decision
counts (`PAIR_OF_BIT` in `decision_count`) and the lane model (`handrail.lanemodel.PAIR_OF_BIT`) take this one
map. `tests/test_pair_map.py` traces every `w` pin through `rx_dfe` and `dq_rx` to both slicers of its pair and
holds both constants to the netlists, and the `pair_map` bench shows the map on transistors.

## Model

The eye model (`handrail/`) estimates the inner eye at the slicer after the DFE at 1e-12, with 8 DQ switching. One
script serves two command benches at each corner: `python3 -m handrail.bench model` builds the model and trains the
logic on it, and `python3 -m handrail.bench lane` does the same and goes on to the transistor lane. Every block run
that the model reads is made inside the command at the corner, from the netlists that the sign-off tool writes, and
nothing is kept between runs.

| Block run | Deck | What the model takes |
|---|---|---|
| Driver (`tx_predriver`, `pod_driver`) into 40 ohm | `channel.driver_block` | pull-up and pull-down resistance at the data levels, 20-80 % pad edges |
| Termination (`rx_term`) | `channel.termination_block` | resistance at the low and high data levels |
| Channel (`dq_trace3`, 180 fF pads) in `.ac`, 0 to 150 GHz | `channel.channel_network` | a 4-port Touchstone file, read by scikit-rf |
| Eight drivers through the TX package | `supply.supply_block` | the TX die's ground against the board |
| Clock path at duty codes -4 and +4, with `duty_det` | `lane.run_clock` | each phase's edge, the four phase spacings, the duty error a code; `duty_det`'s gain, averaging time constant and systematic input |
| Clock path with `duty_det` on a bench word clock, 10 codes from the detector's null, `chop` changed once each way 50 ps before a word clock rise | `chop_latency.run` | the latency from each change of `chop` to `up`, and from it the `clk` cycles until `duty_cal`'s sampled `up` shows the new chop state |
| VREF ladder, 30-code step up and back | `ladder.ladder_block` | the settling time constant that paces the model's lines |
| Eight slicers at five line voltages, ladder codes 16 to 112 (0.476 to 0.929 x VDDQ, the lines training uses), `cal` and data mode | `slicers.extract` | raw offset, toggle code and trim gain on both sides at each line |

The channel network is renormalised to the driver's and the termination's resistances, and each path (victim, and
the two coupled neighbours to the victim's far pad) is fitted by scikit-rf's `VectorFitting` with its delay taken
out. Pulse responses come from the fit's poles and residues in closed form, with the driver's rise and fall as one
average ramp. Each pulse runs past the main cursor until the cursors of every path beyond its end add up to less
than 0.002 of the main cursor, which is 115 UI at tt. The skin-effect tail past 24 UI carries about 0.05 of the
main cursor. The statistical eye, the bit-level lane model's cursors and crosstalk, the supply noise and the lane
comparison all take the whole pulse. Pytests hold the pulses to an FFT of the sampled transfer and to a transient
of the same deck, and the summed cursors to those of the FFT within 0.005 of the main cursor. The supply noise at
the victim is the die ground's movement filtered by the victim's step response and sampled at the far pad's eye
centre, because the die rails move together and the victim's driver reference moves with them. Each slicer's offset
and trim gain are natural cubic splines in line voltage through the five extraction points.

The statistical eye convolves the distributions of every victim cursor except the main one and h1, both
neighbours' cursors and the noise terms on a 0.1 mV grid, for each of the four phases at its own offset and with
each slicer's residual at its line, and takes the worst phase. The DFE meets h1 with the threshold pair the logic
trained. Random jitter of 1 ps rms is convolved in time. The height is the largest opening in threshold at the
best sampling instant, and the width the largest opening in time at the best threshold, each at a BER of 1e-12
averaged over the four cases of current and previous bit. Every rate from the model is an estimate, and the bench
prints the noise and jitter it assumed beside its figures. Slicer input noise (0.5 mV rms) is an estimate too,
because ngspice transient is noiseless.

The bring-up of `dq_logic` (WIDTH 16, Icarus, cocotb) then runs on the corner's bit-level lane model, and the eye
is taken at the codes it ends with. The model's `up` is `duty_det` as the clock-path runs extract it: its gain in
volts a picosecond of duty error, the time constant of its averages, and its systematic input, which turns with
`chop` as a duty error does and so shifts the loop's null; the comparator's own offset, which the chop cancels, is
not seen in these runs and is taken as zero.

The model's `up` lags the chop state and duty code it decides on by whole `clk` cycles, as `duty_det` and the
synchronizer make it do on transistors. The chop run changes `chop` 50 ps before a rise of the detector's word
clock, and `up` shows the new decision 20 to 52 ps after the following fall, because the comparator decides on the
rise and its flop holds the decision from fall to fall. A change that arrives at any other phase of `clk` meets
its deciding rise at most one word later, so the worst latency is the longest measured one plus a word. The launch
of `chop` from its register (100 ps) and the setup of the synchronizer's first register (50 ps) are estimates,
since the flow leaves both paths untimed. With them, that register takes `up` on the second `clk` edge after the
change, and the second register passes it to `duty_cal` on the third. The bench prints this as
`detector_latency_cycles`. The model delays its `up` by one cycle, the part ahead of the synchronizer, which the
RTL adds itself. `duty_cal` waits four cycles after each change of `chop`, one more than the latency, and eight
(fourteen at WIDTH 8) after a code step.

| Corner | `chop` rise and fall to `up` | Worst over `clk`'s phase | Spare before one more cycle | `detector_latency_cycles` |
|---|---|---|---|---|
| tt | 585.0 and 578.1 ps | 1585.0 ps | 265 ps | 3 |
| ss | 601.6 and 591.9 ps | 1601.6 ps | 248 ps | 3 |
| ff | 574.6 and 569.5 ps | 1574.6 ps | 275 ps | 3 |

These come from `signoff sim signoff/dq_slice.toml model --corner X` on 2026-12-21, one corner after another. The
chop run took 29 to 39 CPU s of ngspice a corner, about 6 % of the model bench's ngspice time.

The lane
bench applies the raw output bits of that bring-up to the transistor lane's code pins, measures each slicer's
residual at them on its own slicer instances, and compares the deterministic inner eye of its own stimulus (same
words, neighbour streams and codes, noise and jitter off) on transistors and in the model (`model_error_pct`).
It also reads the width of that deterministic eye (`inner_eye_width_ui`, `model_inner_eye_width_ui`), the span of
sampling offset, common to the four phases, over which every compared bit stays on its side of its selected
threshold, on transistors from `dq_far` and in the model from the superposed line. The model's width rests on one
average driver edge, so it cannot show the gap between the driver's rise and fall (6.9 and 12.9 ps at tt, 9.8 and
19.6 ps at ss).

`make eye CORNER=tt` runs the model bench and draws `doc/channel_loss_tt.png`, `doc/eye_tt.png` and
`doc/bathtub_tt.png` (`handrail/plots.py`), each naming its run.

## Logic

`dq_logic` (SystemVerilog, `logic/rtl/`, parameter `WIDTH` = 16 or 8) trains the slice and carries its words. It
runs in two clock domains. The reference clock `clk` runs the registers, the sequencer with its time-outs, the
transmit pattern and the decisions of the three loops. The receive word clock `rx_word_clk` runs word alignment,
the PRBS checker and the decision counters. Each measurement is requested from `clk` and counted on
`rx_word_clk`, and its command and result cross by a request and acknowledge handshake through two-flip-flop
synchronizers, so a stopped `rx_word_clk` ends in a time-out. Reset is asserted asynchronously and released
synchronously in each domain. Both clocks run at one word a cycle (1 GHz at 16 bits).

### Ports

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
| `rx_word` | in | WIDTH | `rx_word_clk`, falling edge | word from `rx_des4to16`; bits 4j + m from slicer pair (m + 2) mod 4 (`PAIR_OF_BIT`) |
| `rx_data` | out | WIDTH | `rx_word_clk` | received word after alignment |
| `rx_valid` | out | 1 | `rx_word_clk` | `rx_data` is aligned |
| `up` | in | 1 | none | `duty_det` decision, synchronized inside |
| `chop` | out | 1 | `clk` | `duty_det` chop |
| `trim` | out | 48 | `clk` | slicer s at bits 6s+5 to 6s, order 0p 0n 1p 1n 2p 2n 3p 3n |
| `duty` | out | 5 | `clk` | WCK duty trim |
| `code_p`, `code_n` | out | 7 each | `clk` | VREFP and VREFN taps |
| `dfe_force` | out | 2 | `clk` | pins `force1 force0` |
| `cal` | out | 1 | `clk` | calibration mode |
| `odt_en` | out | 1 | `clk` | termination on |
| `trained`, `failed` | out | 1 each | `clk` | bring-up ended well or with a failure |

The code outputs carry the pin encodings of the code table above, so the slice takes the raw output bits. Every
output comes from a flip-flop with a reset value.

### Interface timing

`clk` and `word_clk` come from one source, with `clk` a quarter word (250 ps at 16 bits) ahead of `word_clk`.
`dq_logic` launches `tx_word` on the rising edge of `clk`, so the word changes 250 ps before the `word_clk` rise
that loads it into `tx_ser16to4`, and the lane bench drives its words at that instant. `tx_ser16to4` loads bits 0
to 7 from the `word_clk` rise and bits 8 to 15 about 300 to 420 ps after it, through transparent latches, so a word
may arrive after the rise but must stay until the second load closes. `rx_des4to16` changes `rx_word` shortly
after `rx_word_clk` rises, and `dq_logic` captures it on the falling edge. The windows are measured on transistors
against the clock pin's 50 % point, and the margins leave out the logic's own clock-to-output delay and clock
insertion, which the layout flow times.

| Port | Clock | Edge in `dq_logic` | Window at ss | Window at ff | Margin | Run |
|---|---|---|---|---|---|---|
| `tx_word` | `word_clk` rise | `clk` rise, 250 ps ahead | valid from 152 ps after the rise until 407 ps after it | from 141 ps until 394 ps | setup 402 ps at ss and 391 ps at ff, hold 343 ps at ss and 356 ps at ff | `tx_window`, ss ff |
| `rx_word` | `rx_word_clk` rise | `rx_word_clk` fall, 501.3 ps at ss and 500.7 to 501.0 ps at ff | changes from 46.3 ps, settled by 86.9 ps | changes from 25.5 ps, settled by 74.8 ps | setup 414.3 ps at ss, hold 524.5 ps at ff | `rx_dfe`, ss ff |

`tx_window` (`benches/tx_window_tb.sp`, written by `python3 -m handrail.tx_window`) drives `tx_ser16to4` with its
mux and predriver load from bench phases, and finds by bisection to 1 ps the latest and earliest change of the
word, against the rise that loads it, at which every bit of three complementary words still leaves the mux in
order. `rx_dfe` reads every `w` bit's first and last crossing around each measured `rx_word_clk` rise. Both ran
by `signoff sim signoff/dq_slice.toml BENCH --corner ss` and `--corner ff` on the commit of 2026-12-21 that added
`tx_window`. `rx_dfe` now runs in the sign-off run at every corner, and rows `rx_word_settle` and `rx_word_change`
hold its window at ss and ff within the layout flow's input delays of 90 ps and 20 ps. `tx_window` does not run
in the sign-off run.

### Registers

Registers are 16 bits wide, and unused bits read 0. A read takes one cycle: `reg_addr` is sampled on a rising
edge of `clk` with `reg_write` low, and from that edge until the next `reg_rdata` carries the register's value as
it was just before the edge. `reg_rdata` reads 0 during reset.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x0000 | bit 0 start (writing 1 restarts bring-up, reads 0), bit 1 PRBS31 instead of PRBS7 (a change after lock makes the checker lock again before it counts), bit 2 user data after training, bit 3 override (the code pins carry the override values) |
| 0x01 | STATUS | ro | | bit 0 busy, 1 trained, 2 failed, 3 locked, 4 aligned, bits 11:8 step, bits 15:12 cause |
| 0x02 | ERRORS | ro | 0 | PRBS errors in the check and after it, saturating |
| 0x03 | BITS | ro | 0 | bits compared in the check and after it, saturating |
| 0x04 | CHECK_BITS | rw | 4096 | bits in the final PRBS check, 0 to 65,535, read when the check step begins; the check's time-out follows it |
| 0x05 | SETTLE | rw | 128 / WIDTH | `clk` cycles a ladder line settles after its code changes |
| 0x06 | TRAIN_CYCLES | ro | 0 | `clk` cycles from the start of bring-up to its end, saturating |
| 0x07 | ROTATION | ro | 0 | bits 3:0 word rotation found |
| 0x08 to 0x0F | TRIM0P to TRIM3N | rw | 0 | read: bits 5:0 the slicer's trim pins; write: override value |
| 0x10 | DUTY | rw | 0 | read: bits 4:0 the duty pins; write: override value |
| 0x11 | CODE_P | rw | 83 | read: bits 6:0 the pins; write: override value and the start of VREFP, held within 16 to 112 in training |
| 0x12 | CODE_N | rw | 65 | read: bits 6:0 the pins; write: override value and the start of VREFN, held within 16 to 112 in training |
| 0x13 | MODE | rw | 0 | read: bits 1:0 `dfe_force`, bit 2 `cal`, bit 3 `odt_en` pins; write: override values |
| 0x14 to 0x17 | LEVEL11, LEVEL01, LEVEL10, LEVEL00 | ro | 0 | bits 6:0 ladder code of each level, named by the previous bit and the bit; LEVEL11 reads L01 + L10 - L00 |

The start codes 83 and 65 set VREF to code 74 (0.525 V, the middle of the 350 mV swing below VDDQ) and h1 to
about 30 mV.

### Bring-up

Bring-up starts when reset is released, and again on `CTRL.start`. Each step has its own time-out, counted in
`clk` cycles from the step's first cycle. `failed` rises exactly that many cycles after the step began, and STATUS
keeps the step and the cause.

| Step | Name | Action | Time-out, WIDTH 16 (cycles) | Time-out, WIDTH 8 (cycles) |
|---|---|---|---|---|
| 1 | duty | termination on; sign-sign loop on `duty` from `up ^ chop`, equal decisions in both chop states | 512 | 1024 |
| 2 | offset | `cal` on, lines at their start codes; each slicer steps its trim one code per majority of 16 decisions until the decision turns and keeps the code of the two with the more even split, groups p (`dfe_force` 11) and n (10) interleaved | 1024 | 2048 |
| 3 | align | TX sends 0x00FF (0x0F at 8 bits); RX accepts the rotation that matches on four words in a row | 256 | 512 |
| 4 | lock | TX sends PRBS; the checker loads its state and must predict 254 bits without error, with a nonzero state and the expected density of ones | 256 | 512 |
| 5 | lms | sign-sign LMS with `dfe_force` and the checker's free-running prediction as the bit reference: VREFP finds L01, VREFN finds L00 and then L10, the two lines interleaved; L01 is searched from 32 codes above the start of VREFP less twice the start h1, L00 from 32 codes below the start of VREFN, both in 8-code steps, and L10 from twice the start h1 above L00 in 4-code steps, each halving the step at each turn; every line stays within codes 16 to 112; updates paced by SETTLE | 2048 | 4096 |
| 6 | offset2 | offset calibration again at the trained lines, from the present codes | 1024 | 2048 |
| 7 | lms2 | 1-code LMS from the first-pass levels, each level the mean of its last updates (four for L01 and L10, two for L00); then code_p = L10 + (L01 - L00) / 2 and code_n = (L01 + L00) / 2 | 1024 | 2048 |
| 8 | check | PRBS check over CHECK_BITS bits with normal DFE decisions; any error fails | 1024, or the power of two at or above CHECK_BITS / 4 if larger | 2048, or the power of two at or above CHECK_BITS / 2 if larger |
| 9 | done | `trained`; TX sends PRBS or `tx_data`, errors keep counting; a change of CTRL's PRBS31 bit drops the lock, and the checker locks again on the new pattern before it counts | | |

| Cause | Meaning |
|---|---|
| 1 | time-out of the step in STATUS (also alignment or lock that never succeeded) |
| 2 | a trim code reached +-31 and its decision had not turned |
| 3 | the duty code held at +-15 |
| 4 | a line held at code 16 or 112, or a trained code beyond them |
| 5 | opening L01 - L00 (equal to L11 - L10) under 8 codes |
| 6 | PRBS errors in the check |

No slicer is put on L11. On a POD line a 1 after a 1 lies within tens of millivolts of VDDQ, where a StrongARM's
raw offset can outgrow its trim range, so L11 is derived as L01 + L10 - L00, and the trained thresholds are
VREFP = (L11 + L10) / 2 and VREFN = (L01 + L00) / 2. The derivation is exact only on a linear line, and the lane
prints its error on transistors (`l11_derivation_codes`). Every line that training uses stays within ladder codes
16 to 112 (0.476 to 0.929 x VDDQ), the range over which the slicer-offset bench holds every slicer within its trim
range. Override mode is not bounded.

Levels are kept to 1/32 of a code, and each update reads the fraction of decisions off even as a part of a code.
Near a level an update takes 32 samples of its pattern, which is every occurrence of it in a PRBS7 period.

`rx_word` is captured on the falling edge of `rx_word_clk`, half a word away from the edge after which
`rx_des4to16` changes it, and retimed on the next rise, so the rest of the receive domain runs on the rising edge
as before. The per-pair counts of offset calibration read the falling-edge register directly, a half-cycle path,
because one more word of latency in every calibration step cost about 1,000 UI of training at WIDTH 16.

### Verification

`make logic` runs the cocotb bench (`logic/tb/`, Icarus 13, cocotb 2.1) at WIDTH 16 and 8 with the bit-level
lane model (`handrail/lanemodel.py`) in its loops, then the reset test, and draws the training trace. The model
runs on a typical parameter set typed in from the first lane at tt, `ladder_settle_tb.sp` at ss and the design
review's figures, with 2 mV rms of noise at the slicer input. The bench reads the code pins on every `clk` cycle
of every case and fails a case on a negative zero, on a calibration step of more than one code, or on a line
outside codes 16 to 112 outside override. The harness changes `rx_word` 30 ps after the rise of `rx_word_clk` and
holds it unknown until 110 ps, as the deserializer's outputs settle. At zero delay a capture on the rising edge
would still read the old word, so the bench does not show the capture edge; the layout flow times it. The table
gives the cases of the run on the commit of 2026-12-21 that added the detector latency (`make logic`, no transistor
corner).

| Case | Checks | WIDTH 16 | WIDTH 8 |
|---|---|---|---|
| `normal` | trained, every code within one step of the model's optimum, 64 delivered words equal to sent words, 4096 checked bits error-free | pass | pass |
| `closed_eye` | main cursor 4 mV in 30 mV of noise: failed, with its cause | pass (align time-out) | pass (align time-out) |
| `rare_isi` | main cursor 60 mV, medians 30 codes apart, inner eye closed by residual ISI and crosstalk on rare patterns: failed; at 0.9 of that ISI, failed in the check with PRBS errors | pass | pass |
| `post_cursors` | h1 30 mV with h2 to h4 of 12, 6 and 4 mV: trained h1 within one code of 30 mV | pass (9.0 against 9.07 codes) | pass (8.5) |
| `stuck_patterns` | all zeros, all ones, inverted data: failed | pass | pass |
| `rotations` | every rotation: trained, delivered words equal to sent words | pass (16) | pass (8) |
| `stopped_word_clock` | `rx_word_clk` stopped in offset calibration: time-out at exactly 1024 (2048) cycles | pass | pass |
| `word_clock_phases` | six start phases of `rx_word_clk` against `clk`: trained and delivered | pass | pass |
| `trim_out_of_range` | one slicer 150 mV off: failed in offset calibration at the end of the range | pass | pass |
| `line_dependent_raw_offsets` | raw offsets that follow the line by 0.2 mV a mV: the second calibration moves the codes, every residual within one step | pass | pass |
| `line_dependent_offsets` | h1 70 mV, raw offsets near 50 mV, trim gain following the line by 5 % per 10 mV: as above | pass (0.80 of a step) | pass (0.80) |
| `line_bounds` | main cursor 180 mV, L01 above code 112: failed with a ladder clamp in step lms | pass | pass |
| `prbs31_user_data` | trained on PRBS31, sent words follow the PRBS31 recurrence, 4096 checked bits error-free; then `tx_data` on `tx_word` and delivered on `rx_data` | pass | pass |
| `override` | every code pin carries its written override value, including lines outside 16 to 112, and reads back | pass | pass |
| `detector_latency` | `up` three `clk` cycles behind `chop` at `duty_cal`, as on transistors at every corner, and four: trained, duty code within one of the model's optimum | pass (code 4 at both) | pass (4) |
| `prbs_mode_switch` | trained on PRBS7, then PRBS31 and PRBS7 again written into CTRL without a restart: each time the lock drops and returns, at least 4,096 bits are counted after the relock with no error, and the delivered words equal the sent words | pass (lock back 30 cycles after the write) | pass (48) |
| `longest_check` | CHECK_BITS 65,535 reads back, and bring-up trains with its check error-free, running 4,122 cycles against a time-out of 16,384 (8,234 against 32,768 at WIDTH 8) | pass | pass |

`line_dependent_offsets` missed with a ladder clamp while VREFP measured L11, and trains since L11 is derived
(`doc/design_failures.rst`, Logic). Its derived L11 is 14 codes below the case's true level, because its n
slicers read L00 about 9 codes high some 20 codes below the line where they were trimmed. Training from reset takes
19,264 UI at WIDTH 16 and 16,168 UI at WIDTH 8 on the typical model, against the architecture's budget of
17,800 UI and the stretch limit of 20,000 UI. Trained cases other than `normal` take up to 23,344 UI at WIDTH 16
(`line_dependent_offsets`), which no check judges. `doc/training_trace.png` shows the codes of the normal case at
WIDTH 16.

![training trace](doc/training_trace.png)

The reset test (`logic/tb/reset_test.py`) releases reset with both clocks running at unequal phases and every
input driven, and reads every output bit for 64 cycles in each domain: 230 bits over both widths, none unknown.
Yosys (`logic/synth.ys`, `read_slang`, `synth -top dq_logic`, WIDTH 16) maps the logic to 12,147 cells, 1,844
of them flip-flops (120 on the falling edge), and the script fails on any inferred latch; none is inferred. Verilator `--lint-only -Wall` passes
at both widths, with one waiver beside its line (an unused acknowledge of the snapshot handshake). The layout flow
below times every path of both clocks.

### Layout

`make flow` runs `logic/flow/run.sh`, which calls the kit's stock OpenROAD flow (`$FLOW_HOME`, platform asap7) on
`dq_logic` at WIDTH 16 with `logic/flow/config.mk` and `logic/flow/dq_logic.sdc`. Then `handrail.flow_report`
reads the flow's own reports and `logic/flow/draw_layout.py` draws the routed block with KLayout. Synthesis maps
against the slow Liberty (`CORNER = WC`). Placement, clock tree, repair and the final timing run at the slow and
fast Liberty corners together (`CORNERS = slow fast`, with the kit's WC and BC NLDM lists), the final timing on
the parasitics that OpenRCX extracts from the routed block. Repair aims 20 ps past the SDC's hold margin. The
sign-off run's `flow` bench runs the same script in its own folder and prints the three figures that its rows
judge. The flow's own `make lvs` is not used, and no GDS is kept.

| Constraint | Value | Reason |
|---|---|---|
| `clk`, `rx_word_clk` | 1,000 ps, asynchronous groups | one word a cycle; results cross by handshake and synchronizers |
| `word_clk` | virtual clock in `clk`'s group, rising 250 ps after `clk` | the clock that loads `tx_ser16to4` |
| derate | 5 %, early and late, on cells and nets | |
| uncertainty | 20 ps for setup and 20 ps for hold on every clock | jitter, and the hold margin |
| `tx_word` | output delay of -141 ps (max) and -407 ps (min) against `word_clk` | the serializer's window, the tighter of ss and ff |
| `rx_word` | input delay of 90 ps (max) and 20 ps (min) against `rx_word_clk` | the deserializer's latest settling at ss (86.9 ps) and earliest change at ff (25.5 ps), with guard band |
| register bus, `tx_data`, `trained`, `failed` | 300 ps outside, on `clk` | |
| `rx_data`, `rx_valid` | 300 ps outside, on `rx_word_clk` | |
| `rst_n`, `up` | false paths | released through `reset_sync`, read through a two-register synchronizer |
| `trim`, `duty`, `code_p`, `code_n`, `dfe_force`, `cal`, `odt_en`, `chop` | false paths | they change only between measurements, and every loop waits for its block to settle |

| Figure | Value |
|---|---|
| Cell area, utilisation | 1,781 um2 of cells, 56 % of the core |
| Violations left by the detailed router | 0 |

The figures come from the `flow` bench of the clean-clone CI run of 0b80b3f (2026-12-22, Simulation cost), which
ran the flow to its end, on the RTL with the checker's relock and the check time-out.

| Clock | Setup slack, slow | Setup slack, fast | Hold slack, slow | Hold slack, fast |
|---|---|---|---|---|
| `clk` | 59.7 ps | 483.2 ps | 62.5 ps | 15.7 ps |
| `word_clk` | 40.8 ps | 212.6 ps | 591.9 ps | 455.3 ps |
| `rx_word_clk` | 82.0 ps | 296.5 ps | 63.6 ps | 16.7 ps |

The tightest setup path is the launch of `tx_word`. At the slow corner the `clk` tree takes about 180 ps to the
registers and the register and its output buffer about 150 ps more, against the serializer's latest change 141 ps
after the `word_clk` rise, 250 ps after `clk`. The tightest hold paths are register-to-register paths at the fast
corner (15.7 ps on `clk`, 16.7 ps on `rx_word_clk`). The layout fault
`tests/faults/tx_word_setup_sign.patch` enters the serializer's latest change with the wrong sign, as a settling
time before the rise, so the word would have to reach its port about 90 ps after the launch instead of the 334 ps
it takes. The sign-off run applies it to a copy, reruns the flow and expects row `flow_setup_slack` to fail
(Sign-off, Planted faults). `logic/flow/draw_layout.py` drew the picture from the same run's routed block.

![routed dq_logic](doc/logic_layout.png)

## Sign-off

`signoff run signoff/dq_slice.toml` runs every bench at the corners its rows name and judges each figure against
the specification. The project's own rows (the pair map, two crossed corners, and the block benches of the design
review) stand beside the locked ones in `signoff/dq_slice.toml`. The run ends `SIGNOFF OPEN` while a row is listed
in `signoff/pending`, and only `SIGNOFF PASS` is signed off.

### Planted faults

The sign-off run plants four slips, each a patch in `tests/faults/` that it applies to a copy of the project, and
reruns the bench of the row that must catch it. A crash is not a catch.

| Fault | Slip | Row that must fail | Bench rerun |
|---|---|---|---|
| `pair_map_bits` | `decision_count` counts pair k from word bits 4j + k instead of `PAIR_OF_BIT` | `logic_bench` | cocotb bench, both widths |
| `tx_word_setup_sign` | the SDC enters the serializer's latest change of `tx_word` with the wrong sign | `flow_setup_slack` | the layout flow |
| `term_share_value` | `rx_term`'s ideal share entered as 3 ohm instead of 30 | `eye_height` | `model` at tt, ss and ff |
| `strongarm_tail_fins` | the StrongARM's clocked tail entered with 8 fins instead of 28 | `strongarm_resolve` | `strongarm` at ss |

In the CI run above the `faults` check passed 4 of 4 items in 1,018 s: each fault turned its row from passing to
failing. With the patches applied by hand (`signoff sim`, 2026-12-21) the model fault gives 43.2 mV at tt and 14.1
mV at ff against 60 mV (64.5 mV at ss, which passes), as the logic's bring-up on that model stops in word
alignment, and the StrongARM fault gives 69.7 ps at ss against 50 ps.

### Wire loads

`make wireload` runs every row again with 0.30 fF instead of 0.15 fF on each local net (`-D wire=2x`, without the
planted faults, which judge no margin) and writes `doc/wireload.md`, a table of each row at each corner at both
loads with the margin left at 0.30 fF. It gates nothing.

The run of every row with 0.30 fF (`signoff run signoff/dq_slice.toml -D wire=2x --only spec`, on the same commit
as the CI run above, 2026-12-21, 5,959 s beside it) ended `SIGNOFF FAIL` with 32 of 36 items met. PRBS7 stayed
error-free on transistors at every corner, and the model's eye fell from 153.7 to 148.3 mV at tt and from 125.5
to 123.7 mV at ss. Four rows miss at 0.30 fF:

| Row | 0.15 fF | 0.30 fF | Limit |
|---|---|---|---|
| `model_agreement` at ss | 18.3 % | 25.0 % | at most 20 % |
| `rx_word_settle` at ss | 86.9 ps | 100.9 ps | at most 90 ps, the flow's input delay |
| `divider_quadrature` at ss | 4.21 ps | 4.56 ps | at most 2.5 ps (missed at both loads) |
| `clock_periods_low_passives`, ss with passives -20 % | 0.01 ps | no value: at duty code 15 a phase's period lies 250 ps from 250 ps | at most 2 ps |

The energy per bit at tt is 0.340 pJ/bit at 0.15 fF and 0.345 pJ/bit at 0.30 fF. `doc/wireload.md` gives every
row at every corner at both loads, with its margin.

### Datasheet

`make datasheet` writes `doc/datasheet.md` from a whole sign-off run (`build/signoff/dq_slice` unless `RUN` names
another), the model bench's printed figures, the lane's power table, `doc/wireload.md` and the plots, into the
template `doc/datasheet.in.md`. It redraws the channel-loss, eye and bathtub plots at tt from the run's model
bench, and fails on a missing or garbled input or a run of other sources than the checkout's.

The committed `doc/datasheet.md` was written by the command of `make datasheet` (`python3 -m handrail.datasheet`)
from the CI run's folder, with `--commit` naming that run's commit, and with the wire-load table of the two runs.

### Release check

`signoff run signoff/dq_slice.toml --release` applies the release bars, under which an open row may stand only
with `out_of_reach` set in the lock. It was started twice on 2026-12-21, beside earlier CI and wire-load runs, and
stopped before its rows had run, because the three whole runs did not fit the machine's time side by side, so
no verdict of it is recorded here. Of the open items, `divider_quadrature` has its three recorded attempts
(`doc/design_failures.rst`, Clock path) but no `out_of_reach` in the lock yet, so a release fails on it until the
lock sets it. The other open items are the project's own rows and the IBIS-AMI view that the specification
defers, each with its reason in `signoff/pending`.

## Set-up

Run the lane at the typical corner on a fresh clone (it installs the Python packages it needs):

    python3 -m pip install -r requirements.txt && make lane CORNER=tt

Run it on another mismatch draw (the default draw, 1, is the one the sign-off run uses; the bench prints the draw):

    make lane CORNER=tt SEED=2

Run the model bench at a corner and draw the channel, eye and bathtub plots into `doc/`:

    make eye CORNER=tt

Run the logic's cocotb bench and reset test, and lint and synthesize the RTL:

    make logic
    make rtl

Run the logic through the kit's stock OpenROAD flow, print its figures and draw `doc/logic_layout.png`:

    make flow

Run the whole sign-off, then every row again with the wire load doubled, and write the wire-load table and the
datasheet from the two runs (each run takes over an hour on 8 cores):

    make signoff
    make wireload
    make datasheet

Run the tests:

    make test

Print each bench's runs, CPU time and wall time from a sign-off run's folder, as `.ci/run` does:

    python3 -m handrail.cost build/signoff/dq_slice

Every simulation that a bench or test starts waits until fewer simulators run on the machine than it has cores.
`HANDRAIL_CORES=4` holds them to four.

## Tools

The slice needs ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit (`$PDK_ROOT/asap7`), Python 3.11 with
numpy, scipy 1.17, scikit-rf 2.3 (its vector fit changed between releases), pytest, cocotb 2.1 and matplotlib,
Icarus Verilog 13, Verilator, Yosys with `read_slang`, the OpenROAD flow scripts with OpenROAD and the ASAP7
platform (`$FLOW_HOME`), KLayout's Python module (`$PYTHON_EXE`) for the layout picture, GNU make, and the sign-off
command `signoff`, which runs every bench at every corner and judges each figure against the specification.
Only a final line of `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and the rows still open
are listed, each with its reason, in `signoff/pending`.
