Design failures
===============

Each entry is a failure met while the slice was designed, with its symptom, cause and fix.

Channel and driver
------------------

Skin-effect fit went negative
   *Symptom:* the first fit of the trace's skin branches gave a negative element.
   *Cause:* with 0.4 ohm at DC against about 41 ohm at 8 GHz, a square-root target puts the skin onset near 0.4 MHz,
   with an internal inductance the branches cannot follow.
   *Fix:* the resistance alone is fitted over 0.1 to 60 GHz as fixed-corner R-L steps, which stay linear and positive,
   and converted exactly to R0 in parallel with series R-L branches.

Predriver too fast and skewed
   *Symptom:* 8 and 10 ps pad edges, with 11 ps between rising and falling delay.
   *Cause:* final stages too strong, and the falling path ran through two PMOS pull-ups.
   *Fix:* weak final devices set the pad edges, strong ones release the opposite leg first, and the delays were
   balanced to 1.6 ps at tt.

Edge figures from short runs
   *Symptom:* mean edge times from short trial runs were biased.
   *Cause:* a failed ``meas`` keeps its old value when a run holds fewer edges than asked for.
   *Fix:* the driver bench always runs its whole pattern.

Clock path
----------

Weak divider hold pair
   *Symptom:* ``ck0`` rose 109 ps after ``ck8``, and ``i`` sat at 0.41 V while holding, above the buffer threshold.
   *Cause:* a 2-fin hold pair over a 4-fin clock device against a 2-fin PMOS load.
   *Fix:* a 6-fin hold pair over a 12-fin clock device, which holds the low level under 0.2 V.

Duty trim range followed the corner
   *Symptom:* the +-15 code range was 25 ps at ss, 10.8 ps at tt and 7 ps at ff.
   *Cause:* resistor pull-downs on a full-swing node fought a driver whose strength moves with the corner.
   *Fix:* the trim is a resistor-ratio offset between the input pair's gate biases, giving 13.9 to 15.0 ps of range
   with steps of about 1 ps at every corner.

DC-coupled WCK receiver lost its gain
   *Symptom:* the 8 GHz gain of the input stage fell to 1.4 at tt and 0.9 at ss at 0.55 V of input common mode.
   *Cause:* outputs near the inverter threshold left the pair in triode.
   *Fix:* the inputs are AC-coupled onto gates biased at 0.65 x VDD.

Slow bias settling let the divider ring
   *Symptom:* with a shared, decoupled bias node the gates took more than 2.5 ns to bias up after power-up, and
   meanwhile ``ck8`` and ``ck8b`` were both high, so the divider ran as a ring oscillator.
   *Cause:* long RC time constants on the bias network.
   *Fix:* each gate has its own 9.8 kohm divider and no bias capacitor.

Divider start-up rested on rounding error
   *Symptom:* after the supply ramp ``i`` and ``ib`` stayed within 1e-7 V of each other for 200 ps, and division began
   from numerical noise.
   *Cause:* a perfectly symmetric netlist.
   *Fix:* 2 Mohm from ``ib`` to ground sets the start-up state and costs under 0.1 ps of spacing.

PMOS loads doubled the receiver's duty error
   *Symptom:* 6.5 ps rms of ``ck8`` duty error over 16 mismatch seeds at ss.
   *Cause:* mismatch of the PMOS loads added to that of the input pair.
   *Fix:* resistor loads, leaving 5.0 ps per sigma, of which 4.6 ps is the input pair.

WCK receiver crossing at 80 % of VDD
   *Symptom:* at ss with passives -20 % (``signoff sim signoff/dq_slice.toml clock_path --corner ss --at
   res_scale=0.8 --at cap_scale=0.8``) ``ck8`` and ``ck8b`` crossed at about 80 % of VDD, both divider latches were
   transparent at once and ``clk_div2`` slipped, with one ``ck0`` period of 237.7 ps, while the bench read 0.14 ps of
   quadrature error because its window fell on clean cycles.
   *Cause:* the amplifier's output common mode followed its load resistors against a current set by the process,
   459 mV at ss with passives -20 % against 255 mV at ff with passives +20 %, and the level inverters switch at
   their own threshold, so the outputs crossed at 61 to 64 % of VDD even at the locked corners.
   *Fix:* self-biased converters that switch where the two amplifier outputs cross, and a tail that mirrors a
   current set by a resistor of the loads' kind. The crossing sits at 41 to 57 % of VDD at the four crossed corners,
   and every bench that runs the clock path now checks every period of its run.

Duty trim +15 stopped the clock at ss with passives -20 %
   *Symptom:* with the converters alone, ``clock_path_tb.sp`` at ss with passives -20 % stopped on a 125.0 ps period
   at duty code +15.
   *Cause:* the converters were starved at 460 mV of input common mode, and ``wck_rx`` dropped pulses.
   *Fix:* the resistor-referenced tail mirror and 5-fin converter PMOS; the whole +-15 range divides at every
   crossed corner.

Divider row missed through the detector's own mismatch
   *Symptom:* the divider bench (16 seeds at ss, duty code found by the duty-calibration algorithm on each seed's
   extraction and checked by one more run) reads 4.21 ps of worst phase spacing error against 2.5 ps
   (``signoff sim signoff/dq_slice.toml divider --corner ss``, 2026-12-20); seed 12 ends at +3.0 ps of duty error.
   *Cause:* the mismatch of ``duty_det``'s own XOR gates and averages moves the loop's null by 2 to 4 ps, and the
   chop, which swaps the averages at the comparator, cancels only the comparator's offset; mismatch in ``clk_div2``
   and ``clk_buf`` leaves +-1 to 2 ps that the duty trim cannot remove, and the trim step through the WCK channel
   quantizes to about +-0.75 ps.
   *Attempts:* (1) eight StrongARM slices in parallel, withdrawn, because parallel instances of one device share
   one mismatch draw and the gain was only in the model; (2) the chopped average with an auto-zeroed inverter
   comparator, giving the 4.21 ps above; (3) the chop moved ahead of the XOR gates (``i`` and ``ib`` swapped by
   transfer gates, ``q`` and ``qb`` through matching gates that stay on, the averages wired straight to the
   comparator), so that the chop would cancel the gates' and averages' asymmetry as well: 5.10 ps over the same 16
   seeds at ss (the divider bench on a copy of the tree, ``signoff sim signoff/dq_slice.toml divider --corner ss``,
   2026-12-21), with the checked duty errors biased to -1.2 to -3.7 ps and 12 of 16 check runs against the
   extraction's prediction, so it was not adopted. In every attempt the check runs also show 1 to 2 ps of
   spacing error that the duty error does not explain, from the divider's and buffers' own mismatch.
   *Fix:* open, listed under ``dq_slice:spec:divider_quadrature`` with these three attempts.

Divider stops dividing with mismatch at duty code +4
   *Symptom:* in the divider bench at ss with passives -20 %, seed 4 stopped dividing at code +4, with ``ck8`` high
   for about 80 ps: the master latch stuck while the slave toggled at 8 GHz.
   *Cause:* the divider's limit at a long high time of ``ck8`` (the failure met at code +8 at ss, Model), reached
   sooner with the seed's duty error.
   *Fix:* open, listed under ``dq_slice:spec:divider_quadrature``.

Detector averages too slow for the extraction
   *Symptom:* in the divider bench at ss, 6 of 16 check runs disagreed with the extraction's prediction of ``up``,
   and at ff, 125 C, 0.665 V seed 3's decisions contradicted each other and the bench stopped.
   *Cause:* three loaded RC sections settle in about 2.5 ns, not 0.75 ns, and the comparator's switched input
   capacitor acts as a resistor between the two averages, so the extraction decides on unsettled averages.
   *Fix:* open, with the divider row.

Transmitter
-----------

Data devices on top of the mux branches
   *Symptom:* at ss, 5.3 ps of pattern jitter at the mux output, and lanes 0 and 2 were 0.9 ps slower than lanes 1
   and 3.
   *Cause:* a shut branch's inner node stayed tied to ``y`` or ``yb`` through its data pair, so each retime latch
   flip dumped charge onto the output.
   *Fix:* the opening clock switches sit on top, one on each side. Jitter at ss fell to 1.03 ps and the lane spread
   to 0.09 ps.

Word clock sampled by a latch closing on its own edge
   *Symptom:* with ``word_clk`` 15 ps early, 40 of 80 bits were wrong at tt.
   *Cause:* the frame latch on ``ck180`` closed at the ``ck0`` rise, exactly when ``word_clk`` rises.
   *Fix:* ``word_clk`` is taken on ``ck90`` first. A skew of +-40 ps now passes at every corner.

Weak mux load
   *Symptom:* ``y`` reached only 596 mV in mid-bit at tt, with 4.6 ps of jitter.
   *Fix:* the PMOS load has two fins.

Lane spread that followed the pattern
   *Symptom:* the same circuit gave a lane spread of 1.98 ps over 8 words and 1.15 ps over 16 words at ss.
   *Cause:* each lane carried a different part of the PRBS7 sequence.
   *Fix:* the mux bench compares a 508-bit window, so every lane carries each PRBS7 position once.

Pull-up slow to turn fully on
   *Symptom:* in the launch run at ss (far pad, neighbours quiet, 143 bits) the lowest one at the eye centre was
   526.2 mV on transistors against 564.5 mV in the linear model of the same bits, 11.9 mV rms apart, and the
   rising crossings lagged the falling ones by 5.1 ps at the near pad and 6.3 ps at the far pad.
   *Cause:* the 5-fin ``N3un`` of the predriver pulls down the gate of the 620-fin pull-up. At ss ``pu_n`` was still
   0.43 V in the middle of an isolated one and took about 3 UI to reach ground, so a single one got only part of
   the pull-up's drive. The driver block runs into 40 ohm to VDDQ, where an isolated one reaches VDDQ on the load
   alone, so the model never saw it.
   *Fix:* ``N3un`` 16 fins and ``N2up`` 6 fins, which rebalance the delays: 556.4 mV against 564.4 mV, 8.0 mV rms,
   and the rising crossings 1.5 and 2.7 ps ahead of the falling ones, in the same run.

Mux bench had no operating point cold
   *Symptom:* in ``tx_mux4to1_tb.sp`` at ff with passives +20 % and at ss at -40 C, gmin and source stepping failed
   ("timestep too small" on ``ck0``).
   *Cause:* at the bench's first instant all four phases are low, so every shut branch's stack nodes sit between two
   off clock switches and float on leakage, which is too small when cold.
   *Fix:* the deck sets ``rshunt`` to 1 Gohm, as the slicer and lane decks do.

Pull-down weak near VDDQ
   *Symptom:* in ``driver_tb.sp`` at ss with passives -20 % the fall delay is 55.5 ps against a rise delay of
   42.4 ps, with a 24.9 ps fall edge; into 40 ohm at ss the fall edge is 19.6 ps against a rise of 9.8 ps.
   *Cause:* the pull-down saturates while the pad is high; its resistance rises from 51 ohm at 0.3 V to 58 ohm at
   0.645 V (99 ohm incremental near VDDQ).
   *Fix:* open. A wider pull-down leg (690 fins, 31 ohm) gave 51 ohm incremental and a 16.4 ps fall in short
   driver-only runs at ss, and needs the predriver's delays rebalanced and a whole rerun.

Slicer
------

State-dependent offset from the SR latch
   *Symptom:* a symmetric comparator showed -45 mV of offset at a common mode of VDDQ and code 0.
   *Cause:* the first NAND SR latch had its input devices at the top of its stacks, so the load it put on the
   StrongARM outputs followed the stored state.
   *Fix:* the latch sits behind inverters, so the StrongARM sees gates whose load does not depend on the state.

Trim too strong and too slow
   *Symptom:* shunt trim units on a small comparator gave 5 to 10 mV a step, and resolving took 73 to 100 ps at code
   +-31 (tt, 0.55 x VDDQ). Series units gave about 3 mV a step but added 2.8 fF to each node, so resolving took
   104 ps at ss even at code 0.
   *Cause:* each unit's 0.15 fF of wire is about a tenth of a 1.5 fF integration node.
   *Fix:* shunt units on a wide 64-fin input pair over a 28-fin clock device, which runs at low overdrive on a large
   node. Steps are now at most 4.4 mV and resolving takes at most 33 ps at ss.

Oversized trim steps at the major carries with doubled wire
   *Symptom:* at 0.30 fF of wire the steps from code 7 to 8 and 15 to 16 were 6.1 and 6.9 mV, against about 3.5 mV
   for their neighbours.
   *Cause:* the upper bits' enable lines, driven by minimum NAND gates, followed the integration node through the
   switches' gate capacitance.
   *Fix:* 1 fF of decoupling a unit on each enable line, which brings the carry steps to 3.6 to 3.9 mV.

No operating point cold
   *Symptom:* gmin and source stepping failed at ff (-40 C) with a singular matrix at the trim unit nodes.
   *Cause:* switched-off trim units float on subthreshold leakage, which is too small when cold.
   *Fix:* every slicer bench and lane deck sets ``rshunt`` to 1 Gohm.

Slow SR latch
   *Symptom:* the NAND latch crossed 29 ps after its input at ss, 40.5 ps after the clock edge.
   *Cause:* ``qb`` could fall only after ``q`` had risen through its weak triode load.
   *Fix:* a pseudo-NMOS NOR latch behind skewed inverters, so a set or reset pulls one output down directly. The
   clock edge to the output crossing takes 35 to 43 ps at ss.

Series trim switches lost their gain
   *Symptom:* with a bit switch and a sign switch in series, a trim unit gave 0.78 mV at tt with 1-fin switches;
   with 2-fin switches 1.76 mV a unit at small codes but only 32.6 mV at code 31 (``trim_sweep_tb.sp`` at tt).
   *Cause:* two switches in series halve each unit's conductance, and every set bit's middle node loads both
   integration nodes.
   *Fix:* one switch a weight and side, behind a decoded enable.

Two-device enable held off by a threshold drop
   *Symptom:* the deselected side's enables sat at 0.615 V at tt, 0.651 V at ss and 0.605 V at ff at the operating
   point, so its switches were not fully off.
   *Cause:* the NMOS that passes the high select line stops at VDD less its threshold.
   *Fix:* a PMOS pull-up from the other side's select line on each enable, three devices a weight and side.

No operating point cold with multiplicity on the weights
   *Symptom:* with each weight written as ``nfin=1 m=2^i``, the eight-slicer bank of the slicer-offset bench had no
   operating point at ff (-40 C), while the flat trim converged in 19.5 s.
   *Cause:* not isolated; the same deck converges without mismatch draws (6 s) or with the weights written as
   ``nfin=2^i`` (1.2 s).
   *Fix:* each weight is one device of ``nfin=2^i``, which the results otherwise match to the digit.

Offset after trim set by the input switches
   *Symptom:* the slicer-offset bench's worst residual is 8.88 mV at tt (slicer 2p, seed offset-2, at the low
   line), 1.1 to 1.9 mV inside the specification's 10 mV at the three corners.
   *Cause:* the mismatch of the cal, data and reference input switches: with only those six devices' draws set to
   zero, that line's worst residual fell from 8.88 to 2.88 mV and slicer 2p's raw offset moved by 14.5 mV.
   *Fix:* none yet; the row is met. Larger or better-driven input switches in ``rx_slicer`` are the next step.

Offsets at the top line follow the time step
   *Symptom:* the slicer-offset bench's searches for seed offset-3 at code 112 (0.650 V), repeated with a finer
   step, moved the raw offsets by up to 6.5 mV. Slicer 3p read +71.38 mV at 1 ps, +66.12 mV at 0.5 ps and
   +64.88 mV at 0.25 ps, and slicer 1p +82.12, +78.13 and +77.38 mV. At 0.5 ps that seed and line kept every
   code, and its residuals moved by up to 2.0 mV. At code 74 (seed offset-1) one code moved (slicer 0n, +4 to
   +3, its residual from +1.63 to -2.62 mV), and the worst residual, 7.38 mV on slicer 1p, stayed. At code 16 a
   2 ps step moved no raw offset by more than 0.05 mV. The runs were ``handrail.offset.trim_line`` and the raw
   bisection alone with ``slicers.STEP`` set to each step, at tt on 2026-12-21, and the bench's earlier code,
   with its own process a decision, gave the same offsets at 0.5 ps.
   *Cause:* not isolated. A start from a full operating point, without the zeroed internal nodes, follows the step
   as strongly. At a 2 ps step ``trtol=1`` left every raw offset in place and ``reltol=1e-4`` moved one by
   0.25 mV, so ngspice's step control does not catch the error.
   *Fix:* open. The bench keeps its 1 ps step, so its figures stay comparable with earlier runs. The raw search
   at 0.5 ps took about 1.7 times the CPU time of the one at 1 ps, and at 0.25 ps about 2.7 times.

Receiver back end
-----------------

Word hold lost behind the clock buffer
   *Symptom:* once ``ck0`` entered the deserializer through one buffer cell, ``word_hold`` in ``rx_dfe_tb.sp`` fell
   to 20.4 ps at tt against 33.1 ps before.
   *Cause:* the word clock came from the b master through two inverters, while the output window opened sooner,
   because the new complement clock is driven harder than the old one.
   *Fix:* the word clock keeps its own latch, one gate from its input, and the window's NMOS stack went from 3 to 2
   fins: 32.2 ps at tt.

Capture hold lost behind the clock buffer
   *Symptom:* in the same change ``capture_hold`` fell to 31.5 ps at tt and 21.6 ps at ss, against 36.2 and 26.8 ps.
   *Cause:* the q1 window closes on b falling, and b now follows the buffered clock, 46 ps after the ``ck0`` rise
   against 42 ps before.
   *Fix:* the b slave uses the strong pass latch, and the q1 window's b PMOS and inverter NMOS have 2 fins: 40.0,
   32.7 and 44.9 ps at tt, ss and ff.

No operating point at ff in the DFE bench
   *Symptom:* the first ff run of the generated ``rx_dfe_tb.sp`` failed gmin and source stepping ("timestep too
   small" on ``ck0``).
   *Cause:* not isolated; the deck drives the clocks from ideal sources through 40 ohm with every latch's inner
   nodes free.
   *Fix:* the deck sets ``rshunt`` to 1 Gohm, as the slicer and lane decks do.

Latency search defeated by a swapped selector
   *Symptom:* in the bit-level check of the in-band run with one selector swapped, dense random in-band runs made
   the latency search fail ("no clear lag", 15 mismatches against 58) instead of counting word errors.
   *Fix:* the in-band run carries PRBS7 with sparse runs of exactly three in-band samples, so the lag stays clear and
   the swapped selector shows as word errors (4 of 11 words at tt).

Word bits compared as voltages in the DFE bench
   *Symptom:* a run of ``rx_dfe_tb.sp`` left a file named ``half`` in its run folder.
   *Cause:* ngspice reads ``>`` in a ``let`` line as output redirection, so ``let got[n] = level_bit > half`` kept
   the voltage and wrote a file. The word checks passed only because a high bit reads above 0.5 V at every corner.
   *Fix:* the generator writes ``gt``, and a pytest fails on ``<`` or ``>`` in any ``let`` line of the deck. Every
   figure at tt other than the window figures is unchanged.

References
----------

One operating point per ladder code failed
   *Symptom:* each operating point of the code sweep needed gmin stepping, and at ff some codes failed every
   fallback, code 33 even from a fresh parse.
   *Cause:* the BSIM-CMG cards here carry junction diodes with no step limiting, so Newton iterations wander.
   *Fix:* the sweep is one transient started from a single operating point.

Transient stopped at code edges
   *Symptom:* "timestep too small" 10 to 200 ps after a code edge, once steps of about 13 ps straddled a decoder
   switching. Gear integration, shunts and slower ramps did not cure it.
   *Fix:* the code sources carry extra time points 20 ps apart for 0.3 ns after each edge, which keeps the steps at
   8 ps or less through the switching.

Leakage of the off switches at ss
   *Symptom:* at ss and 125 C the step from code 63 to 64 is only 2.26 mV, and the top codes read up to 0.69 mV low
   (``signoff sim signoff/dq_slice.toml ladder --corner ss``; 2.37 and 0.89 mV with the flat switch trees).
   *Cause:* wide PMOS switches with no gate drive leak through the selected path.
   *Fix:* none. The ladder stays monotonic with margin, and the error is 1 mV or less.

Ladder decode without an operating point cold
   *Symptom:* at ss, -40 C and 0.665 V, ``ladder_tb.sp`` on the flat ladder failed gmin and source stepping and then
   "Transient op failed, timestep too small", and the bench went on to print a largest step of 1000 mV.
   *Cause:* the middle node of each decode NAND's series stack floats on leakage when cold; 1 Gohm on those 24
   nodes alone let a hand-run operating point converge.
   *Fix:* pass-gate NANDs in the tree's decode, which have no series stack, and the bench stops with an error when
   its transient ends early or a level fails to measure. The ladder now converges at every crossed corner without
   a shunt.

Lane bench
----------

Operating point of the whole receiver failed
   *Symptom:* dynamic gmin stepping, true gmin stepping and source stepping all failed on the receiver deck, after
   220 CPU seconds.
   *Cause:* not isolated. A deck of eight slicers alone converges, but only through gmin stepping, which takes two
   thirds of its run time.
   *Fix:* the receiver and lane decks start from zero with initial conditions on the nodes that charge slowly (the
   1 pF reference lines and the package decoupling), and no figure is read before the clock path and references
   have settled.

Positive trim codes did nothing in the extraction decks
   *Symptom:* in the first slicer extraction a code of +16 moved no slicer's offset, while -16 moved each by about
   50 mV.
   *Cause:* the extraction decks started from zero volts, and the minimum-size NAND that disables the unused side's
   trim switches had not charged their gates by the first clock edge, so both sides were loaded.
   *Fix:* each extraction starts from the operating point of its own slicer bank at its own codes.

Fast corner stops in the clock-path and lane decks
   *Symptom:* at ff (-40 C) the lane bench's clock-path deck stopped 0.5 to 0.7 ns into the run with "timestep too
   small" on ``dq_far`` at a 3 ps maximum step, and the lane deck stopped at 448.099 ps with the same message on a
   channel node (``xch.a30m``). The lane deck stopped at exactly that time with Gear integration, ``itl4=100`` and
   the package inductors at 1e-15 H, and the node named moved between runs (``a30m``, ``a16m``, ``xtx.q1``,
   ``tck1``). TT models at -40 C stopped at 116 ps and FF models at 25 C at 514 ps, so temperature alone is not the
   cause.
   *Cause:* isolated as far as this: the last good point lies inside the first rise of ``ck270`` with slicers 3p and
   3n evaluating, and the StrongARM kickback reaches ``dq_far`` through the 24-fin input switches. A 3 ps step across
   that first fast clock edge lets the Newton iteration diverge, and the kit's compiled devices start each retry
   from the last iterate with no predictor, so every smaller retry starts from the diverged point. The single device
   responsible was not found.
   *Fix:* the lane and clock-path decks run at a 2 ps step with the KLU solver at every corner. On the same lane
   deck over 2.5 ns at tt KLU gave the same 1765 time points and the same waveforms as the default solver in 23 %
   less CPU time, and 2 ps cost 11.6 % more than 3 ps and moved settled clock edges by 0.25 to 0.31 ps. The ff
   lane runs through with 0 errors. Starting the slicer banks from their own operating point, which might let
   3 ps run at ff, was not tried. With the lane's sources made behavioural, so that they set no breakpoints, a
   2.5 ps step stopped the same way at ff, at 0.434 ns on ``xch.a35m`` in a lane segment deck cut to 6 ns
   (2026-12-21), so the lane keeps 2 ps.

ngspice's analysis time is wall time
   *Symptom:* ngspice's "Total analysis time" read 205.75 s for a run whose process used 160.85 s of CPU.
   *Cause:* on this build the figure follows the wall clock, which other runs on the machine stretch.
   *Fix:* each simulation's log ends with the CPU time that the operating system counted for the ngspice process,
   and the lane's CPU seconds a bit come from it.

Cost table stopped at the slicer-offset bench
   *Symptom:* the clean-clone CI run of 0aefca2 (2026-12-22) printed no cost table: ``python3 -m handrail.cost``
   read no bench CPU line in the ``slicer_offset`` logs at any corner.
   *Cause:* ``handrail/offset.py`` printed its ngspice CPU time but never registered ``handrail.cost.track``, which
   every other command bench calls to print its own CPU time at exit.
   *Fix:* the bench registers it, and a test reads every command bench of the configuration and fails when none
   of its Python files prints that line.

Model
-----

Divider stops dividing at a duty code of +8 at ss
   *Symptom:* in the model bench's clock-path run at ss with duty code +8 (``signoff sim signoff/dq_slice.toml
   model --corner ss``, 2026-12-20), every phase toggled every 125 ps
   instead of 250 ps, ``ck0`` and ``ck270`` swung only from 0.14 to 0.68 V, and the four phase spacings read 89.9,
   17.4, 188.3 and 204.4 ps. At -8 the same run gave four clean phases. The eye model took its duty error and
   phase offsets from that run and lost a third of its width.
   *Cause:* not isolated. At 1.39 ps a step, +8 lengthens the high time of ``ck8`` by about 11 ps at ss and leaves
   a low time near 51 ps, with which the divider does not divide. The duty calibration ends within a few codes of
   zero on this lane, so bring-up does not go there, but the duty trim's range reaches past what the divider
   takes at ss.
   *Fix:* the model bench takes the duty error from runs at -4 and +4, and the clock-path run now fails unless
   every phase rises once every 250 ps (within 2 ps) with at least 80 % of VDD of swing. The divider's limit at
   large duty codes stays open under the divider row of ``signoff/pending``, which runs the duty loop over 16
   seeds at ss. With the WCK receiver's converters (Clock path, "WCK receiver crossing at 80 % of VDD") the whole
   +-15 range divides at the locked and crossed corners without mismatch; with mismatch one seed still stops at +4
   at ss with passives -20 %.

Supply noise read twice its size
   *Symptom:* in the known-answer test of the supply noise at the far pad, a 300 MHz die-ground movement came out
   at 1.8 times the DC gain times its amplitude.
   *Cause:* the channel's step response was built from the pulse response over its 24 UI span and fell to zero
   after it, so the filter returned the ground's change over 24 UI, not the ground.
   *Fix:* the step response holds its last value past the span.

Die-ground movement taken whole
   *Symptom:* the supply run of the eight drivers through the package moves the TX die's ground from -129 to
   +90 mV against the board at tt, while VDDQ less VSS on the die stays within 694 to 703 mV. Through the channel's
   DC divider that would put about +-55 mV on the victim, which the transistor lane's 177 mV inner eye at tt does
   not show.
   *Cause:* most of the movement is a spike at each edge of the eight drivers. Sampled at the middle of each bit
   the die ground stays within -4 to +9 mV.
   *Fix:* the model filters the die ground through the victim's step response and samples it at the far pad's
   eye centre, one sample a bit: 1.9 mV rms, 5.5 mV peak at tt (model bench, ``signoff sim signoff/dq_slice.toml
   model --corner tt``, 2026-12-20).

Model eye above the transistors at ss
   *Symptom:* in the sign-off run of 2026-12-20 (``.ci/run``, commit that added the model) the lane bench's
   deterministic inner eye at ss was 110.6 mV on transistors against 166.2 mV in the model on the same words,
   neighbours and codes, 50.2 % apart. At tt the two were 166.7 and 187.8 mV (12.7 %).
   *Cause:* not isolated. On the launch run at ss (far pad, neighbours quiet) the linear model of the same bits
   missed the transistors by 12.0 mV rms, and at the eye centre the lowest one sat at 525.9 mV on transistors
   against 565.3 mV in the model, while the highest zero differed by 13 mV. The TX's rising crossings lag its
   falling ones by 5.1 ps at the near pad and 6.3 ps at the far pad at ss (3.3 and 3.9 ps at tt), and its pad
   edges are 10.2 and 18.3 ps (20-80 %), which the model replaces by one average ramp.
   *Attempts:* each compared with the ss launch run's far pad on the same bits, outside the benches.
   (1) The model as built: one Thevenin source with the mean of the pull-up and pull-down resistances and one
   ramp: 12.0 mV rms, lowest one 565.3 mV, 50.2 % in the lane bench.
   (2) Separate rising and falling step responses, each with its own ramp and a rise-fall delay, fitted to the
   launch run (ramps of 17 to 36 ps, delays 0 to 9 ps): at best 9.7 mV rms and a lowest one of 552.9 mV.
   (3) The source taken from transistor runs of the same bits into 40 ohm, through the channel fit: the
   predriver and driver alone from a bench source gave 19.6 mV rms, a lowest one of 568.3 mV and rising crossings
   6.5 ps ahead of the falling ones; the whole transmitter (16:4 stage, mux, predriver, driver, package) gave
   9.0 mV rms, a lowest one of 556.5 mV and 2.9 ps of lag. So the serializer and mux set the sign of the
   asymmetry, and about 30 mV of the isolated ones' deficit is still unexplained; its dependence on the channel's
   loading of the driver (the runs into 40 ohm leave out the pad and the line) is the next thing to test.
   *Fix:* open, listed under ``dq_slice:spec:model_agreement`` with these three attempts. None was adopted,
   because none brings the model within the 20 % that the row allows at ss.

Straight lines between extraction points missed a millivolt
   *Symptom:* with each slicer's offset and trim gain linear in line voltage between extraction points, the model
   missed the transistors by up to 1.20 mV at code 0 (slicer 1p) at a line between the second and third points
   at tt (``tests/test_slicer_lines.py``, 2026-12-20), against the 1 mV that the model's slicers must hold.
   *Cause:* the offsets bend between points. A seven-line sweep of slicer 1p gave 13.28, 13.47 and 15.78 mV at
   ladder codes 56, 67 and 79, so a straight line misses by about 1.0 mV with exact points, and the 0.25 mV
   bisection adds to it.
   *Fix:* natural cubic splines through the five points (``tests/test_slicer_lines.py`` passes at tt).

Logic
-----

Offset calibration stopped a step past zero
   *Symptom:* residual offsets of up to 1.8 trim steps in the bit-level lane model.
   *Cause:* near zero net offset the majority of 16 decisions is a coin toss, so the first code whose decision
   turned could lie a step beyond the best one.
   *Fix:* the calibration keeps whichever of the last two codes had the more even split of its 16 decisions, and
   the code before the turn when both split equally.

LMS levels biased at 8 bits
   *Symptom:* at WIDTH 8 trained levels lay up to 2 codes from the medians.
   *Cause:* 16 samples of a pattern covered only half a PRBS7 period, and the loop's own timing could start every
   update at the same place in the sequence.
   *Fix:* near a level an update takes 32 samples, every occurrence of its pattern in a PRBS7 period.

Training over the stretch limit
   *Symptom:* 30,096 UI from reset at WIDTH 16 and 25,280 UI at WIDTH 8 on the typical model.
   *Cause:* each measurement spent 11 to 12 cycles of which 4 counted decisions, and the first LMS pass walked to
   each level in 4-code steps.
   *Fix:* the code pins and the request leave on the same edge, each first level is searched from 32 codes out in
   8-code steps that halve at each turn, and the duty loop takes 4 decisions per chop state. Training now takes
   19,200 UI at WIDTH 16 and 15,808 UI at WIDTH 8 (logic bench, ``make logic``, 2026-12-20).

Decision counts from another pair's word bits
   *Symptom:* none in any bench. Reading ``rx_des4to16`` beside ``decision_count`` showed that word bit 0 carries
   slicer pair 2's decision while the RTL counted pair k from bits 4j + k, and the lane model did the same.
   *Cause:* the deserializer retimes lane 2 on the falling edge first and places it in bit 0, and the RTL and the
   model were written from the plan's first map. Because the model shared the logic's map, every bring-up on it
   looked right; on the transistors each trim would have stepped on another pair's decisions.
   *Fix:* one constant, ``PAIR_OF_BIT``, in ``decision_count`` and in the lane model, a pytest that traces the
   netlists against both, and the ``pair_map`` bench on ``dq_rx``. With the old counting applied to a copy
   (``tests/faults/pair_map_bits.patch``) offset calibration runs four trims to -31 and three to +31 and fails in
   18 of 28 logic bench cases.

Receive word captured on its changing edge
   *Symptom:* none at zero delay. ``rx_des4to16`` changes ``rx_word`` 25.5 to 86.9 ps after ``rx_word_clk`` rises
   (``rx_dfe_tb.sp`` at ff and ss), and ``dq_logic`` captured it on that rise, so any clock insertion over about
   25 ps in the laid-out logic would take the next word.
   *Fix:* the first rank captures on the falling edge and the word is retimed on the next rise. A plain retime of
   every use cost one word in each offset-calibration step and took training from 19,088 to 20,064 UI, over the
   stretch limit, so the per-pair counts read the falling-edge register over a half cycle.

Slicer offset at L11 puts VREFP above the ladder
   *Symptom:* in the logic bench case ``line_dependent_offsets`` (h0 85 mV, h1 70 mV, raw offsets near 50 mV,
   trim gain following the line by 5 % per 10 mV as the review's R3 gives for ss) VREFP runs 83, 115, 123, 127 in
   the first LMS pass and bring-up fails with a ladder clamp, at WIDTH 16 and 8.
   *Cause:* the p slicers are trimmed at the start line (0.555 V). At L11 (0.680 V) the trim gain is 1.6 times its
   value there, so the net offset is -19 to -34 mV and the line would settle near 0.705 V, above VDDQ.
   *Attempts:* (1) the sequence as built, VREFP finding L11 and then L01: the clamp above. (2) Each line's two
   levels measured through its own slicers (L11 and L10 on VREFP, L01 and L00 on VREFN), which cancels the offset
   to first order about the threshold: no better, because L11 is still the first level VREFP must reach.
   (3) No slicer is put on L11. VREFP finds L01, VREFN finds L00 and then L10, L11 is derived as
   L01 + L10 - L00, and every line stays within ladder codes 16 to 112.
   *Fix:* the third attempt. The case trains at both widths with an error-free check: levels L01, L10 and L00 at
   77, 66 and 36 codes at WIDTH 16 (76, 66, 35 at WIDTH 8), derived L11 107 (106), code_p 87 and code_n 56
   (86 and 56), every residual within 0.80 of a trim step after the second calibration against 4.80 after the
   first, in 23,632 UI (19,336 UI at WIDTH 8) (logic bench, ``python3 logic/tb/run.py``, 2026-12-21). The
   derivation is not exact here. The case's true levels are 121.0, 78.6, 69.5 and 27.2 codes, and its n slicers
   read L00 about 9 codes high, some 20 codes below the line where they were trimmed with a trim gain that
   follows the line by 5 % per 10 mV. So the derived L11 lies 14 codes low and code_p about 8 codes (27 mV)
   below the middle of L11 and L10. The lane prints the derivation's error on transistors at every corner.

Logic too deep for one cycle at the slow corner
   *Symptom:* the first run of the stock OpenROAD flow on ``dq_logic`` missed setup by 1.25 ns at the slow
   Liberty corner (the 1 GHz clocks, 5 % derate), and by 1.43 ns before placement: the level count's
   acknowledge, the checker's error total, the LMS loop's codes and the combinational register read.
   *Cause:* the RTL was written for function at zero delay. The level count took its samples through a serial
   chain, two ones counts and a subtraction in one cycle, the checker added a per-word error count after its
   prediction in the same cycle, the LMS loop formed L11, VREF and h1 in one cycle, and the flow maps every add
   and ordered compare onto rippling full adders of about 70 ps a bit at the slow corner.
   *Fix:* counts as thermometer codes from sorting networks, the samples chosen a word ahead, the checker's
   prediction and each word's error count registered, the LMS loop's outcomes prepared while a measurement runs
   and its sums split into bytes, the offset loop's step formed for all slicers in parallel, the sequencer's
   wait compared against its step timer, and ``reg_rdata`` registered (one cycle of read latency). Every
   result is unchanged; the check ends one word later, so training takes 19,104 UI at WIDTH 16 (was 19,088)
   and 16,312 UI at WIDTH 8 (was 16,304). The logic grew from 987 to 1,601 um2 of cells after synthesis.

Receive word window rounded inward in the SDC
   *Symptom:* the row that holds ``rx_dfe``'s latest settling of ``rx_word`` to the flow's input delay read
   86.93 ps at ss against the SDC's 86.9 ps.
   *Cause:* the SDC took the measured window rounded to the nearest 0.1 ps, which moved the latest settling
   0.03 ps earlier than measured and left the earliest change (25.52 ps at ff) with 0.02 ps to spare.
   *Fix:* the input delays are 90 ps (max) and 20 ps (min), about 3 ps and 5.5 ps outside the measured window,
   and rows ``rx_word_settle`` and ``rx_word_change`` hold the window within them.

PRBS checker kept its lock through a change of mode
   *Symptom:* PRBS31 written into CTRL after a PRBS7 bring-up, without a restart, counted 4,181 errors in about
   8,400 bits at WIDTH 16 and 3,017 in about 6,200 at WIDTH 8, while the delivered words equalled the sent words.
   *Cause:* once locked, the checker predicted every bit from its own state. The transmitter changes polynomial
   on a word the checker cannot see through the mode's synchronizer, so the prediction and the stream parted.
   *Fix:* a change of the synchronized mode drops the lock, and the checker loads and locks again before it
   counts. Logic bench case ``prbs_mode_switch`` covers it (design review, R28).

Check longer than its time-out
   *Symptom:* with CHECK_BITS at 65,535 bring-up failed in the check with a time-out at exactly 1,024 ``clk``
   cycles at WIDTH 16 and 2,048 at WIDTH 8, on a good link.
   *Cause:* the check's time-out was fixed for the default of 4,096 bits, while the register accepts any 16-bit
   count.
   *Fix:* the time-out is the power of two at or above 4 x CHECK_BITS / WIDTH cycles, and never less than before.
   Logic bench case ``longest_check`` covers it (design review, R29).
