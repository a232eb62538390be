Design review
=============

The plan was reviewed before design by readers who had only the specification, the plan and the locked limits. Each
finding below was worked as a concrete failing case, and the plan was changed where it held. A second reading of the
plan added the cases S1 to S4. The last column names the test or run that covers each finding, or the row of
``signoff/pending`` under which it waits while its part is not built.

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
     - Lane bench at every corner prints each slicer's residual at its applied code (worst 6.56 mV at tt). The
       pytest of the model's per-slicer offset against extraction waits for the model (``model``).
   * - R2
     - A PRBS checker locks on an all-zero stream, and PRBS locks at any rotation, so a closed eye stuck at 0 reads
       as trained.
     - high
     - Lock needs a nonzero state and the expected density of ones. Alignment uses a word of unique rotation.
     - Waits for the logic (``prbs_chk``, ``word_align``).
   * - R3
     - Capacitive trim gain follows the input pair's overdrive, so a trim set at VREF is wrong at VREF +- h1.
     - high
     - Each slicer is calibrated at its own reference line, and resolves from 0.55 x VDDQ to VDDQ.
     - ``strongarm_tb.sp`` at ss over trim -31, 0, +31 and both common-mode ends. The lane extracts every slicer at
       its own reference.
   * - R4
     - One logic clock for two word clocks crosses an untimed boundary, and a stopped WCK freezes every time-out.
     - high
     - Sequencer and time-outs on the reference clock, checker and alignment on the RX word clock, handshake crossing.
     - Waits for the logic (``bringup_seq``).
   * - R5
     - Shared supplies put other slices' current into the energy figure, and WCK's share was missing.
     - high
     - Each victim branch has its own source or 0 V sense source, and one eighth of the WCK pair is charged.
     - ``term_zeros_tb.sp`` at tt reads the termination branch on zeros (``tests/test_termination.py``). The lane prints
       its branch table, which sums to ``energy_pj_bit``.
   * - R6
     - The divider's I-to-Q spacing is the high time of ``ck8``, so the WCK receiver's offset is quadrature error.
     - high
     - ``wck_rx`` has a 5-bit duty trim, nulled through ``duty_det`` at bring-up.
     - The duty trim is built. ``duty_det``, ``duty_cal`` and the 16-seed divider bench wait under
       ``dq_slice:spec:divider_quadrature``.
   * - R7
     - Combinational selectors form a ring of four, so an in-band sample ripples through stale decisions.
     - medium
     - A pn latch after each selector, SR latches that hold through precharge, and two-stage retiming.
     - ``rx_dfe_tb.sp`` with 32 runs of 3 to 10 in-band samples: 0 word errors at tt, ss and ff.
   * - R8
     - A 340 UI lane left fewer than 254 compared bits after latency and partial words.
     - high
     - At least 400 UI, latency and rotation found against the sent words, only aligned bits counted.
     - Lane bench (416 UI of data), which logs its latency and ``prbs_bits`` (384 bits at tt).
   * - R9
     - The model's 1e-12 eye was compared with a noiseless transistor eye.
     - high
     - Both sides measure the deterministic inner eye at the sampling instants against the selected threshold.
     - ``handrail.eye`` and its pytest; the lane prints the transistor half. The model half waits (``model``).
   * - R10
     - Faults aimed at the lane rerun it at three corners and push CI past its time.
     - medium
     - Circuit faults aim at short benches.
     - Waits for the faults (``faults``).
   * - R11
     - At 0.665 V an LVT FinFET may be slower cold, which no locked corner covers.
     - medium
     - A drain-current sweep at ss settles it.
     - ``device_sweep_tb.sp``. At ss, -40 C gives less drain current than 125 C below about 0.46 V of gate drive
       (NMOS 2.78 against 4.55 uA at 0.33 V), so the slow corner needs a cold member. That corner is a change of the
       locked corners and waits (``cold_slow_corner``).
   * - R12
     - Each switched trim net's wire load outweighs several units, so binary weights are not monotonic.
     - high
     - Each weight is built from unit branches with their own wire.
     - ``trim_sweep_tb.sp``: one slicer over 63 codes. At 0.15 fF of wire it is monotonic with steps of at most
       4.38 mV (tt), 4.63 mV (ss) and 4.63 mV (ff); at 0.30 fF, at most 4.63 mV (tt) and 4.88 mV (ss). The 0.30 fF
       run at ff was not made.
   * - R13
     - A cal switch unlike the data path turns kickback into offset that returns in mission mode.
     - high
     - Data and cal paths use the same switch, and the reference input sees an identical one.
     - ``slicer_cal_tb.sp``: a 30 mV offset trimmed in cal mode and measured in data mode from a 20 ohm, 180 fF
       source leaves 4.10 mV (tt), 2.93 mV (ss) and 1.37 mV (ff).
   * - R14
     - A deep switch tree settles in about 100 ns into 1 pF, so LMS overshoots.
     - medium
     - Tree sized for a time constant under 20 ns.
     - ``ladder_settle_tb.sp`` at ss: the worst 30-code step settles with a time constant of 8.0 ns.
   * - R15
     - A two-level 4:1 tree gives unequal paths and deterministic jitter.
     - low
     - One level of four branches.
     - ``tx_mux4to1_tb.sp``: the four lanes' edge delays lie within 0.10 ps at ss.
   * - S1
     - Sign-sign LMS settles on the medians of the levels, so bring-up reports a trained lane on an eye closed by
       rare residual ISI and crosstalk.
     - high
     - Any PRBS error after lock, over a stated bit count, fails bring-up. A logic case with well separated medians
       and a closed inner eye.
     - Waits for the logic (``bringup_seq``).
   * - S2
     - With the selector inputs swapped, the open 6 dB eye still gives zero lane errors, and no row reads the DFE
       bench.
     - high
     - The lane bench runs the in-band DFE pattern on its own ``rx_dfe`` and adds those word errors to
       ``prbs_errors``.
     - ``rx_dfe_tb.sp`` shows the case: with one lane's selector inputs swapped it reads 2 errors in 2 words. Its
       run inside the lane bench waits (``dfe_in_band``).
   * - S3
     - With only 0x00FF known, LMS measures h1 + h2 + h3 + h4 and one slicer pair sets two levels.
     - high
     - The PRBS7 checker locks with normal decisions before LMS and then runs free as the bit reference.
     - Waits for the logic (``vref_lms``).
   * - S4
     - A "6-bit signed" code read as two's complement by the logic and as sign-magnitude by the circuit.
     - high
     - Sign-magnitude is the defined encoding of ``trim`` and ``duty`` (datasheet port table). The lane will drive the
       code pins with the raw RTL output bits.
     - Encoding in the circuits and the lane bench now. The raw-bit connection waits for the logic (``offset_cal``).
