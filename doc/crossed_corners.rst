Crossed corners
===============

The locked corners tie the process to one temperature, supply and spread of the passives. Each block's shortest
bench was also run once, outside the sign-off run, at the crossings that the specification's ranges allow:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Crossing
     - Command options
   * - slow and cold
     - ``--corner ss --at temp=-40 --at vdd=0.665 --at vddq=0.665``
   * - fast and hot, low supply
     - ``--corner ff --at temp=125 --at vdd=0.665 --at vddq=0.665``
   * - slow, passives -20 %
     - ``--corner ss --at res_scale=0.8 --at cap_scale=0.8`` (125 C, 0.665 V)
   * - fast, passives +20 %
     - ``--corner ff --at res_scale=1.2 --at cap_scale=1.2`` (-40 C, 0.735 V)

Each run is ``signoff sim signoff/dq_slice.toml BENCH`` with these options, on the circuits of the commit that adds
this file (2026-12-20), except that the divider runs at the crossings were made before ``duty_det``'s delay chain
became a leaf cell, which renamed its 16 devices and so their mismatch draws; the divider's figure at ss itself read
4.21 ps both before and after. The tables give what each bench printed; a bench without a row of its own is judged
by its own checks and the limits named.

What failed, and what was done
------------------------------

* ``wck_rx`` at ss with passives -20 %: its outputs crossed at about 80 % of VDD, both divider latches were
  transparent at once and ``clk_div2`` slipped (a ``ck0`` period of 237.7 ps), while the clock-path bench still read
  0.14 ps of quadrature error because its window fell on clean cycles. Mended: ``wck_rx`` converts its outputs
  with self-biased converters that switch where the two outputs cross, and its tail follows a resistor of the same
  kind as its loads; the clock-path bench, ``run_clock`` and the divider bench now check every period of the run.
  Kept as the row ``clock_periods_low_passives``.
* ``vref_ladder`` at ss, -40 C: no operating point, because the middle nodes of the decode's series stacks floated
  on leakage, and ``ladder_tb.sp`` went on to print a 1000 mV step. Mended: pass-gate NANDs in the decode, and the
  bench stops when its transient ends early or a level fails to measure. Kept as the row ``ladder_step_cold``.
* ``tx_mux4to1_tb.sp`` at ss, -40 C and at ff with passives +20 %: no operating point, because at the bench's first
  instant every shut branch's stack nodes float between two off clock switches. A fault of the bench's start, not
  of the mux; the deck now carries the 1 Gohm shunt of the other transistor decks. No row.
* The divider bench with its duty loop misses 2.5 ps at every crossing it ran, as it does at ss itself, and at ss
  with passives -20 % one seed stops dividing at duty code +4. Listed under ``dq_slice:spec:divider_quadrature``.
* The DFE's decision misses the architecture's 75 ps budget at both slow crossings, as it does at ss, with no word
  error. Listed under ``dfe_decision_budget``.

Not run: ``device_sweep_tb.sp`` sets its own supply and temperature sweep, so the sign-off tool refuses these options
for it. ``rx_dfe_tb.sp`` ran at the two supply crossings with ``vdd`` alone, because nothing in it runs on VDDQ and
the tool refuses ``vddq`` for a deck that does not use it. The lane, model and slicer-offset benches were not run at
the crossings.

Transmitter
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Bench
     - slow and cold
     - fast and hot, low supply
     - slow, passives -20 %
     - fast, passives +20 %
   * - ``tx_mux4to1_tb.sp``: order errors, lane edge spread, swing
     - 0, 0.094 ps, 540 mV
     - 0, 0.055 ps, 508 mV
     - 0, 0.192 ps, 523 mV
     - 0, 0.036 ps, 573 mV
   * - ``driver_tb.sp``: eye, 20-80 % rise and fall, delay rise and fall
     - 128.0 mV; 12.9, 21.4 ps; 40.6, 47.7 ps
     - 139.5 mV; 8.3, 16.0 ps; 34.9, 40.6 ps
     - 113.9 mV; 11.9, 24.9 ps; 42.4, 55.5 ps
     - 162.7 mV; 9.7, 14.6 ps; 32.2, 33.0 ps
   * - ``term_zeros_tb.sp``: termination power, RX pad
     - 4.66 mW, 0.333 V
     - 6.45 mW, 0.337 V
     - 5.34 mW, 0.338 V
     - 6.38 mW, 0.365 V

The driver's fall at ss with passives -20 % lags its rise by 13 ps; the pull-down saturates near VDDQ
(Design failures, Transmitter, "Pull-down weak near VDDQ").

Clock path
----------

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Bench
     - slow and cold
     - fast and hot, low supply
     - slow, passives -20 %
     - fast, passives +20 %
   * - ``clock_path_tb.sp``: ``ck8`` crossing, quadrature error at code 0, trim step, trim range, worst period error
     - 41.0 %, 0.048 ps, 1.24 ps, +-20.1 ps, 0.25 ps
     - 51.3 %, 0.107 ps, 0.97 to 1.12 ps, +-13.2 ps, 0.005 ps
     - 52.4 %, 0.079 ps, 1.28 to 1.36 ps, +-21.5 ps, 0.012 ps
     - 57.3 %, 0.030 ps, 1.08 ps, +-14.8 ps, 0.17 ps
   * - divider bench, 16 seeds with the duty loop: worst phase spacing error (limit 2.5 ps)
     - 5.23 ps, fails
     - stopped: seed 3's detector decisions contradict each other (the other 15 seeds: 3.36 ps)
     - stopped: seed 4 stops dividing at code +4 (the other 15 seeds: 4.60 ps)
     - not run

Slicer
------

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Bench
     - slow and cold
     - fast and hot, low supply
     - slow, passives -20 %
     - fast, passives +20 %
   * - ``strongarm_tb.sp``: resolve, decision (limit 50 ps at ss)
     - 33.8, 43.1 ps
     - 25.1, 29.2 ps
     - 32.9, 40.9 ps
     - 20.8, 25.4 ps
   * - ``slicer_cal_tb.sp``: residual after trim in data mode
     - 0.98 mV
     - 4.88 mV
     - 6.05 mV
     - 2.15 mV
   * - ``trim_sweep_tb.sp``: falling steps, largest and smallest step, range, +0 against -0
     - 0, 3.38, 1.13, 139.8, 0.09 mV
     - 0, 5.13, 1.63, 194.5, 0.09 mV
     - 0, 4.38, 1.88, 189.5, 0.03 mV
     - 0, 4.63, 1.63, 173.5, 0.03 mV

At ss and -40 C the trim reaches +-70 mV, a little under three sigma of the raw offset at the locked corners
(about 76 mV); the flat trim was not run there, so whether this is new is not known.

References
----------

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Bench
     - slow and cold
     - fast and hot, low supply
     - slow, passives -20 %
     - fast, passives +20 %
   * - ``ladder_tb.sp``: largest and smallest step, falling steps, h1 range
     - 3.146, 3.139 mV, 0, 166.3 mV
     - 3.233, 2.265 mV, 0, 165.6 mV
     - 3.208, 2.433 mV, 0, 165.6 mV
     - 3.473, 3.472 mV, 0, 183.8 mV
   * - ``ladder_settle_tb.sp``: settling time constant into 1 pF (limit 20 ns)
     - 8.08 ns
     - 3.12 ns
     - 4.53 ns
     - 4.21 ns

Receiver back end
-----------------

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 22

   * - Bench
     - slow and cold
     - fast and hot, low supply
     - slow, passives -20 %
     - fast, passives +20 %
   * - ``rx_dfe_tb.sp``: word errors, decision ready after its edge, capture setup and hold, word hold
     - 0, 79.1 ps, 59.3 and 36.9 ps, 37.7 ps
     - 0, 77.3 ps, 59.8 and 40.2 ps, 32.2 ps
     - 0, 82.6 ps, 57.7 and 32.7 ps, 42.3 ps
     - 0, 74.6 ps, 61.2 and 44.9 ps, 25.3 ps
