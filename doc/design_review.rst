Design review
=============

The plan was reviewed before design by readers who had only the specification, the plan and the locked limits. Each
finding below was worked as a concrete failing case, and the plan was changed where it held. A second reading of the
plan added the cases S1 to S4, a reading of the plan as revised after the first lane added R16 to R20, and a
reading of the netlists, RTL and model side by side after the corners added R21 to R26. Logic bench cases
that the project had not run added R28 and R29, and the clean-clone CI run's cost added R30. The last column names the test or run that covers each
finding, or the row of ``signoff/pending`` under which it waits while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim codes from a model without the lane's own mismatch leave the worst of eight slicers with 45 to 62 mV of
       offset, so the PRBS row passes or fails by luck.
     - high
     - The lane bench extracts each of its own slicers (raw offset and trim gain, same instance paths and seed as the
       lane), runs the calibration loop on that model and applies the codes it finds.
     - Lane bench at every corner prints each slicer's residual on transistors at the raw trim bits the logic found
       on the model of that lane. ``tests/test_slicer_lines.py`` extracts the lane's own slicers (same seed and
       instance paths) at tt and holds the model to the transistors within 1 mV at a line between two extraction
       points.
   * - R2
     - A PRBS checker locks on an all-zero stream, and PRBS locks at any rotation, so a closed eye stuck at 0 reads
       as trained.
     - high
     - Lock needs a nonzero state and the expected density of ones. Alignment uses a word of unique rotation.
     - Logic bench cases ``stuck_patterns`` (all zeros, all ones and inverted data end failed) and ``rotations``
       (every rotation, 0 to 15 and 0 to 7, delivers the sent words), at WIDTH 16 and 8.
   * - R3
     - Capacitive trim gain follows the input pair's overdrive, so a trim set at VREF is wrong at VREF +- h1.
     - high
     - Each slicer is calibrated at its own reference line, and resolves from 0.55 x VDDQ to VDDQ.
     - ``strongarm_tb.sp`` at ss over trim -31, 0, +31 and both common-mode ends. The lane extracts every slicer at
       its own reference. The slicer-offset bench (``python3 -m handrail.offset``, row ``slicer_offset``) trims all
       eight slicers of ``dq_rx`` over four fixed seeds in cal mode by the offset-calibration algorithm at ladder
       codes 16, 74 (VREF) and 112, the bottom, middle and top of the lines training uses, and reads each residual
       in data mode: worst 7.38 mV at tt, 7.38 mV at ss and 6.38 mV at ff (``signoff sim signoff/dq_slice.toml
       slicer_offset``, one corner at a time, on the commit of 2026-12-21 that moved its lines).
   * - R4
     - One logic clock for two word clocks crosses an untimed boundary, and a stopped WCK freezes every time-out.
     - high
     - Sequencer and time-outs on the reference clock, checker and alignment on the RX word clock, handshake crossing.
     - Logic bench cases ``stopped_word_clock`` (the offset step fails on its time-out at the expected ``clk``
       count) and ``word_clock_phases`` (six start phases of ``rx_word_clk`` against ``clk``), at WIDTH 16 and 8.
       The layout flow's SDC puts ``clk`` (with ``word_clk``) and ``rx_word_clk`` in asynchronous groups and times
       each domain at the slow and fast corners: rows ``flow_setup_slack`` and ``flow_hold_slack``.
   * - R5
     - Shared supplies put other slices' current into the energy figure, and WCK's share was missing.
     - high
     - Each victim branch has its own source or 0 V sense source, and one eighth of the WCK pair is charged.
     - ``term_zeros_tb.sp`` at tt reads 6.10 mW in the termination branch on zeros, held by row
       ``termination_zeros`` to at most 6.2 mW, twice the termination's 3.10 mW budget for data, and by
       ``tests/test_termination.py``. The lane prints its branch table, which sums to ``energy_pj_bit``.
   * - R6
     - The divider's I-to-Q spacing is the high time of ``ck8``, so the WCK receiver's offset is quadrature error.
     - high
     - ``wck_rx`` has a 5-bit duty trim, nulled through ``duty_det`` at bring-up.
     - The duty trim and ``duty_cal`` are built. The model takes each phase's offset from two clock-path runs at
       every corner, and ``tests/test_stateye.py`` shows an injected phase offset narrowing the width by exactly
       that offset. ``duty_det`` (chopped averages of ``i xor q`` and its complement, an auto-zeroed comparator) is
       built, and the lane's bring-up takes the detector's gain and time constant from the corner's clock-path runs.
       The divider bench (``python3 -m handrail.divider``) runs ``wck_rx``, ``clk_div2``, four ``clk_buf`` with equal
       loads and ``duty_det`` from the WCK bench source through its trace over 16 seeds at ss and reads 4.21 ps
       against 2.5 ps (``signoff sim signoff/dq_slice.toml divider --corner ss``, 2026-12-20), so the row stays
       listed under ``dq_slice:spec:divider_quadrature`` with its cause.
   * - R7
     - Combinational selectors form a ring of four, so an in-band sample ripples through stale decisions.
     - medium
     - A pn latch after each selector, SR latches that hold through precharge, and two-stage retiming.
     - ``rx_dfe_tb.sp`` carries 208 decisions with 22 runs of 3 to 17 in-band samples, normal and forced, and reads
       0 word errors in 8 whole words at tt, ss and ff (rows ``dfe_word_errors`` and ``dfe_words_checked``).
   * - R8
     - A 340 UI lane left fewer than 254 compared bits after latency and partial words.
     - high
     - At least 400 UI, latency and rotation found against the sent words, only aligned bits counted.
     - Lane bench: two segments of 232 UI, each with 100 UI of settling and latency and rotation found in it, 256
       compared bits a corner (sign-off run of 2026-12-20 on the commit that closed the corners).
   * - R9
     - The model's 1e-12 eye was compared with a noiseless transistor eye.
     - high
     - Both sides measure the deterministic inner eye at the sampling instants against the selected threshold.
     - The lane bench prints both deterministic inner eyes and ``model_error_pct`` at each corner: 8.4 % at tt,
       18.4 % at ss and 6.2 % at ff in the sign-off run of 2026-12-20 on the commit that closed the corners (50.2 %
       at ss before the predriver's pull-up gate driver was sized for isolated ones).
       ``tests/test_bench_parts.py`` measures one synthetic waveform both ways and gets the same height.
   * - R10
     - Faults aimed at the lane rerun it at three corners and push CI past its time.
     - medium
     - Circuit faults aim at short benches.
     - The model fault ``term_share_value`` (the termination's ideal share entered as 3 ohm) reruns only the
       ``model`` bench, and the StrongARM fault ``strongarm_tail_fins`` (its clocked tail entered with 8 fins
       instead of 28) reruns only the ``strongarm`` deck at ss. The README records each CI run's wall time and
       what it spent on the faults.
   * - R11
     - At 0.665 V an LVT FinFET may be slower cold, which no locked corner covers.
     - medium
     - A drain-current sweep at ss settles it.
     - ``device_sweep_tb.sp`` at ss, run by hand (``signoff sim``) on 2026-12-21. At -40 C the devices give less
       drain current than at 125 C below a gate drive between 0.40 and 0.50 V (NMOS 2.78 against 4.55 uA at
       0.33 V, PMOS 1.92 against 4.15 uA), so the slow corner needs a cold member. The sweep reads the kit's
       devices and holds no block to a bar, so it has no row. The locked corners stay, and
       each block's shortest bench ran at ss, -40 C and 0.665 V among the crossed corners (Crossed corners);
       the ladder's case there is kept as the row ``ladder_step_cold``.
   * - R12
     - Each switched trim net's wire load outweighs several units, so binary weights are not monotonic.
     - high
     - Each weight is built from unit branches with their own wire.
     - ``trim_sweep_tb.sp``: one slicer over 63 codes. At 0.15 fF of wire it is monotonic with steps of at most
       4.38 mV (tt), 4.63 mV (ss) and 4.63 mV (ff), held by rows ``trim_monotonic`` and ``trim_step`` (at most
       6 mV) at every corner. ``make wireload`` runs both rows at 0.30 fF (``doc/wireload.md``).
   * - R13
     - A cal switch unlike the data path turns kickback into offset that returns in mission mode.
     - high
     - Data and cal paths use the same switch, and the reference input sees an identical one.
     - ``slicer_cal_tb.sp``: a 30 mV offset trimmed in cal mode and measured in data mode from a 20 ohm, 180 fF
       source leaves 4.49 mV (tt), 2.93 mV (ss) and 1.76 mV (ff), held within 10 mV either way, the specification's
       offset limit, by row ``slicer_cal_residual``. The slicer-offset bench does the same for all
       eight slicers of ``dq_rx`` over four seeds and three lines (row ``slicer_offset``, R3 above).
   * - R14
     - A deep switch tree settles in about 100 ns into 1 pF, so LMS overshoots.
     - medium
     - Tree sized for a time constant under 20 ns.
     - ``ladder_settle_tb.sp`` at ss: the worst 30-code step settles with a time constant of 7.12 ns (7.99 ns before
       the ladder was built from leaf cells), held under 20 ns by row ``ladder_settle``. The model
       bench measures the settling of its own ladder at each corner and paces the model's lines by it.
   * - R15
     - A two-level 4:1 tree gives unequal paths and deterministic jitter.
     - low
     - One level of four branches.
     - ``tx_mux4to1_tb.sp`` at ss: the mean rise and fall delays of the four branches lie within 0.19 ps, held
       within 2 ps by row ``tx_mux_edge_spread``, and row ``tx_mux_edges_timed`` requires every edge to be timed.
   * - S1
     - Sign-sign LMS settles on the medians of the levels, so bring-up reports a trained lane on an eye closed by
       rare residual ISI and crosstalk.
     - high
     - Any PRBS error after lock, over a stated bit count, fails bring-up. A logic case with well separated medians
       and a closed inner eye.
     - Logic bench case ``rare_isi``: main cursor 60 mV with 30 codes between the medians, residual ISI and
       crosstalk closing the inner eye on rare patterns; bring-up must end failed. At 0.9 of that ISI the errors are
       rare enough that lock passes, and the PRBS check must fail bring-up with cause 6 (it does at WIDTH 16 and 8).
   * - S2
     - With the selector inputs swapped, the open 6 dB eye still gives zero lane errors, and no row reads the DFE
       bench.
     - high
     - The lane bench runs the in-band DFE pattern on its own ``rx_dfe`` and adds those word errors to
       ``prbs_errors``.
     - The lane bench runs ``handrail/dfe_run.py`` at every corner: the lane's own ``rx_dfe`` and ``rx_des4to16``
       (same instance paths and mismatch draws) carry 208 PRBS7 bits with runs of three in-band samples, and their
       word errors are added to ``prbs_errors``. With ``tests/cases/dfe_selector_swap.patch`` applied to a copy
       (one selector's inputs swapped) the run reads 4 word errors in 11 words at tt, and 0 without it (2026-12-20,
       outside CI).
   * - S3
     - With only 0x00FF known, LMS measures h1 + h2 + h3 + h4 and one slicer pair sets two levels.
     - high
     - The PRBS7 checker locks with normal decisions before LMS and then runs free as the bit reference.
     - Logic bench case ``post_cursors``: h1 30 mV with h2 to h4 of 12, 6 and 4 mV; the trained h1 must lie within
       one ladder code of 30 mV.
   * - S4
     - A "6-bit signed" code read as two's complement by the logic and as sign-magnitude by the circuit.
     - high
     - Sign-magnitude is the defined encoding of ``trim`` and ``duty`` (datasheet port table). The lane will drive the
       code pins with the raw RTL output bits.
     - The logic bench reads ``trim`` and ``duty`` from the RTL's pins on every ``clk`` cycle of every case and
       fails a case on a negative zero or on a calibration step of more than one code (a two's complement -1 reads
       as -31). The lane model decodes the pins as sign-magnitude (``tests/test_lanemodel.py``). The lane bench
       drives every code pin with the bit of the RTL's output as it stands (``tests/test_bench_parts.py`` checks
       that a negative zero reaches the pins as 100000) and prints the bits it applied.
   * - R16
     - The model held one raw offset and trim gain per slicer, taken at the reset lines, so the calibration at the
       trained thresholds would return the first codes while h1 moved the lines by about 40 mV, leaving 9 to 15 mV.
     - high
     - Each slicer's raw offset and trim gain are tables in line voltage (five points over the lines training
       uses, ladder codes 16 to 112), interpolated by the model.
     - ``tests/test_lanemodel.py`` (interpolation between table points) and logic bench cases
       ``line_dependent_raw_offsets`` and ``line_dependent_offsets`` (the second calibration moves the codes and
       leaves every residual within one step; the second case, with R3's trim-gain slope, 50 mV offsets and h1 of
       70 mV, trains since L11 is derived, see R23). The lane and model benches extract every slicer at five line
       voltages on the transistors, by a search over trim codes in ``cal`` mode, and ``tests/test_slicer_lines.py``
       holds the model to the transistors within 1 mV between extraction points.
   * - R17
     - A fault in a block the model reads, run alone in a copy, leaves the eye unchanged when the model bench reads
       block results made elsewhere.
     - medium
     - The ``model`` bench runs each block deck it reads inside its own command at the corner and keeps nothing.
     - The ``model`` bench runs every block it reads (driver, termination, channel, supply, clock path, ladder and
       slicers) inside its own command at each corner. The fault ``term_share_value`` changes only
       ``circuits/rx_term.sp`` in a copy: the termination's ideal share entered as 3 ohm instead of 30. The model
       bench there measures the lower termination, the logic's bring-up on that model stops in word alignment,
       and the eye falls to 43.2 mV at tt and 14.1 mV at ff against 60 mV (64.5 mV at ss, which still passes;
       ``signoff sim`` of each corner with the patch applied, 2026-12-21). The sign-off run's ``faults`` check
       plants it and expects ``eye_height`` to fail.
   * - R18
     - Paced LMS updates at 20 ns with the two lines moving in turn need 27,700 UI of training, over the stretch
       limit of 20,000 UI.
     - medium
     - Updates paced by the measured 8 ns ladder time constant, the two lines interleaved, coarse then fine steps,
       LMS starting from h1 = 30 mV.
     - Logic bench case ``normal`` prints the training time in UI against the budget, and ``doc/training_trace.png``
       shows the paced updates. The ``model`` bench's ``training_ui`` (stretch row ``training``) reads 18,368,
       18,752 and 18,592 UI at tt, ss and ff in the CI run of 2026-12-21.
   * - R19
     - Lane segments each lose about 100 UI to settling, so five segments a corner cost twice an unsplit run.
     - low
     - Two segments a corner, budgeted as (254 + 100 N) UI at the measured rate.
     - The lane runs as two segments of 232 UI side by side, each with 100 UI of settling and 128 compared bits,
       and prints its CPU seconds a bit from the CPU time of each ngspice process; the README records the figures
       with their run.
   * - R20
     - Running the duty loop on transistors for each of 16 seeds makes the divider row the longest run of CI.
     - medium
     - Per seed, two extraction runs and one check run of the code the duty-calibration algorithm finds, seeds side
       by side.
     - The divider bench extracts each seed's duty error and ``up`` at two codes, runs the duty-calibration
       algorithm on the extraction and checks its code with one more run, seeds side by side; 13.5 minutes on six
       workers at ss on a loaded machine (2026-12-20). The README records its time in the sign-off run.
   * - R21
     - ``rx_des4to16`` puts pair 2 in word bit 0, while the RTL's decision counts and the lane model took pair k
       from bits 4j + k. Offset calibration then steps each trim on another pair's decisions and fails with cause 2
       on a good eye, and the model hides it because it shares the logic's map.
     - high
     - One stated constant, ``PAIR_OF_BIT``, gives the pair of word bits 4j + m as (m + 2) mod 4. The RTL's
       per-pair sums (``decision_count``) and the lane model take it.
     - ``tests/test_pair_map.py`` traces each ``w`` pin of ``rx_des4to16`` through ``rx_dfe`` and ``dq_rx`` to
       both slicers of its pair and compares the result with the RTL's constant and the model's; it reports the
       bits that differ on copies with two deserializer inputs swapped, two n slicers' outputs crossed, two
       deserializer latches swapped and a DFE selector swapped. The ``pair_map`` bench runs ``dq_rx`` at tt in
       ``cal`` mode with ``force`` 11 and 10, trims coding each pair's index, and reads 0 of 32 word bits off the
       map (row ``pair_map``). The logic fault ``pair_map_bits`` (counting pair k from bits 4j + k) fails 18 of 28
       logic bench cases.
   * - R22
     - The word ports had no defined timing. ``dq_logic`` captured ``rx_word`` on the edge at which
       ``rx_des4to16`` changes it, and the lane drove both ports ideally.
     - high
     - ``rx_word`` is captured on the falling edge of ``rx_word_clk`` and retimed on the next rise. ``tx_word``
       leaves a flop on the rising edge of ``clk`` at a stated phase to ``word_clk``. Both windows are measured
       on transistors at ss and ff.
     - ``rx_dfe_tb.sp`` (deserializer output window against the measured ``rx_word_clk`` rise) and
       ``tx_window_tb.sp`` (the serializer's capture window, by bisection of the word's change) at ss and ff,
       given in the README's interface timing table. The lane reads the received words at the falling edge. The
       layout flow's SDC takes both windows as output and input delays, and rows ``flow_setup_slack`` and
       ``flow_hold_slack`` hold the routed logic to them at the slow and fast corners. ``rx_dfe`` runs in the
       sign-off run, and rows ``rx_word_settle`` and ``rx_word_change`` hold its window at ss and ff within the
       SDC's input delays of 90 ps and 20 ps. The layout fault
       ``tx_word_setup_sign`` (the serializer's latest change entered with the wrong sign) fails
       ``flow_setup_slack``.
   * - R23
     - On a POD line L11 lies within tens of mV of VDDQ, the ladder's top, so a p slicer with a positive net
       offset there needs VREFP above code 127 and bring-up fails with a ladder clamp on a good eye.
     - medium
     - No slicer is put on L11. VREFP finds L01, VREFN finds L00 and then L10, and L11 is derived as
       L01 + L10 - L00, which is exact only on a linear line.
     - Logic bench case ``line_dependent_offsets`` (listed before, third attempt in ``doc/design_failures.rst``,
       Logic) now trains at both widths. The lane prints ``l11_derivation_codes``, the median L11 less
       L01 + L10 - L00 from ``dq_far`` at each slicer's sampling instant, in ladder codes, at every corner.
   * - R24
     - The model returns ``up`` for the chop state of the same ``clk`` cycle, while ``duty_det`` decides once a
       word and crosses a synchronizer, so ``duty_cal``'s first decision after a chop change may belong to the
       other chop state.
     - medium
     - The clock-path run measures the latency from ``chop`` to ``up``, the model adds it, and the logic waits a
       cycle longer than the worst.
     - The model bench prints ``detector_latency_cycles``, 3 at tt, ss and ff (``signoff sim
       signoff/dq_slice.toml model --corner X``, 2026-12-21): ``chop`` to ``up`` on ``duty_det`` at ``clk``'s
       worst phase takes 1585.0, 1601.6 and 1574.6 ps. The model delays ``up`` by the cycle ahead of the RTL's
       two-register synchronizer, and ``duty_cal`` waits four cycles after each change of ``chop``. Logic bench
       case ``detector_latency`` trains at both widths at that latency and at one cycle more, with the duty code
       at the optimum. With the old wait of three cycles the loop still landed at the optimum up to a latency of
       5 cycles and missed by 4 codes from 6. ``tests/test_chop_latency.py`` holds the measurement to known
       answers, ``tests/test_lanemodel.py`` the model's delay line, and ``tests/test_logic_constants.py`` the
       RTL's waits against the latency.
   * - R25
     - The model's pulse ends 24 UI after the main cursor and misses about 0.05 of the main cursor's area, some
       6 mV at the slicer in a long run of equal bits.
     - low
     - The pulse runs until less than 0.005 of the main cursor is left, or the rest is carried as a bounded term.
     - ``channel.pulse_responses`` runs each pulse until the cursors of every path past its end add up to less than
       0.002 of the main cursor (115 UI past it at tt) and checks that they reach the path's DC gain 2,000 UI
       out. The statistical eye, the bit-level model's cursors and crosstalk, the supply noise and the lane
       comparison take the whole pulse. ``tests/test_channel_fit.py`` holds the summed cursors of the SPICE
       channel's pulse to those of an FFT of the same loaded transfer within 0.005 of the main cursor (0.0019
       now), and shows a pulse cut at 24 UI missing by 0.048. The eye, width and ``model_error_pct`` figures in
       the README come from the sign-off run after the change.
   * - R26
     - The StrongARM's raw offset grows steeply toward VDDQ. On another mismatch draw at tt one slicer passed the
       trim range at 0.70 V and the lane bench stopped in its extraction, while ``slicer_offset`` ran lines only
       up to VREF + 120 mV.
     - high
     - Training keeps every line within ladder codes 16 to 112 (0.476 to 0.929 x VDDQ), a level held at either
       bound fails as a ladder clamp, and the model extracts its slicers over the same range.
     - Logic bench: every ``clk`` cycle of every case holds ``code_p`` and ``code_n`` within 16 to 112 outside
       override, and case ``line_bounds`` (a 180 mV main cursor) fails with a ladder clamp. ``slicer_offset``
       runs codes 16, 74 and 112 over its four seeds (see R3), where the largest raw offset at code 112 is
       82.1 mV at tt, 73.4 mV at ss and 87.9 mV at ff, trimmed with at most 15 of 31 codes. The lane at tt on
       two more draws is recorded in the README.
   * - R28
     - The PRBS checker takes its mode through a two-register synchronizer and, once locked, predicts every bit
       from its own state and never locks again. Writing PRBS31 into CTRL after a PRBS7 bring-up, without a
       restart, counted about half the bits as errors at both widths while the delivered words were clean.
     - high
     - A change of the synchronized mode drops the checker's lock, and the checker loads and locks again on the
       new polynomial before it counts.
     - Logic bench case ``prbs_mode_switch`` trains on PRBS7, then writes PRBS31 and later PRBS7 into CTRL
       without a restart. After each write STATUS must show the lock dropped and regained, at least 4,096 bits
       must be counted after the relock, ERRORS must stay 0 and the delivered words must equal the sent words.
       It passes at WIDTH 16 and 8. The lock drops 8 ``clk`` cycles after each write and returns 30 cycles after
       it at WIDTH 16 (48 at WIDTH 8), and ERRORS reads 0 over 14,096 counted bits (13,192 at WIDTH 8). Before
       the fix the case failed at both widths with no drop of the lock and 4,181 errors in about 8,400 bits
       counted after the switch to PRBS31 at WIDTH 16 (3,017 in about 6,200 at WIDTH 8). Runs:
       ``python3 logic/tb/run.py --widths 16`` and ``--widths 8``, no transistor corner, 2026-12-21.
   * - R29
     - The check step's time-out is 1,024 ``clk`` cycles at WIDTH 16 (16,384 bits) and 2,048 at WIDTH 8, while
       CHECK_BITS accepts up to 65,535, so a check of 16k bits or more fails bring-up on a good link.
     - medium
     - The time-out follows the bit count, and CHECK_BITS keeps its whole range. When the check step begins, the
       sequencer takes as its time-out the power of two at or above 4 x CHECK_BITS / WIDTH ``clk`` cycles, but
       never less than 1,024 (2,048 at WIDTH 8), which also covers the settling wait and the crossing of a
       short check. The default of 4,096 bits keeps its time-out.
     - Logic bench case ``longest_check`` writes 65,535 into CHECK_BITS, reads it back and trains. Its check
       runs 4,122 ``clk`` cycles at WIDTH 16 against a time-out of 16,384 (8,234 against 32,768 at WIDTH 8),
       with ERRORS 0 and BITS saturated at 65,535. It passes at WIDTH 16 and 8. Before the fix it failed in the
       check with a time-out at exactly 1,024 and 2,048 cycles. Runs as for R28.
   * - R30
     - A whole sign-off run needed about 30,000 CPU s, 103 minutes alone on 8 cores and 119 beside another run,
       against CI's limit of 120. About 50 ngspice processes shared the 8 cores, each decision of a slicer search
       was a process of its own, and the layout flow's router started from thousands of violations and ran again
       for its fault.
     - high
     - Every simulator that a bench starts waits at ``handrail.cores`` until fewer simulator processes run on the
       machine than it has cores; the sign-off tool starts twice as many benches at once as there are cores.
       Each slicer search runs in one ngspice process, and the lane's segment decks drive their bench sources
       without breakpoints. Every command bench prints its CPU time, and a cost table is read from the run's
       folder.
     - ``.ci/run`` prints the cost of every bench (``python3 -m handrail.cost``) and the run's CPU time.
       ``tests/test_cores.py`` and ``tests/test_cost.py`` hold the gate and the table to known answers. The
       lane at tt moved by 0.3 mV of inner eye and at most 0.06 ps of phase spacing with the new sources, and the
       slicer searches gave every record of the earlier bench to the digit (README, Simulation cost). The
       targets that are not met yet (the lane at 2.77 against 2.5 CPU s a bit, the slicer-offset bench at 2,930
       against 1,500 CPU s, the model bench at 719 against 400, the flow at 5,300 to 6,240 against 2,000 CPU s,
       and the CI run's wall time) stand in ``signoff/pending``.
