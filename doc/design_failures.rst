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
   *Symptom:* at ss and 125 C the step from code 63 to 64 is only 2.37 mV, and the top codes read up to 0.89 mV low.
   *Cause:* wide PMOS switches with no gate drive leak through the selected path.
   *Fix:* none. The ladder stays monotonic with margin, and the error is 1 mV or less.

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

Fast corner stops in the clock-path deck
   *Symptom:* at ff (-40 C) the lane bench's clock-path deck stops 0.5 to 0.7 ns into the run with "timestep too
   small" on ``dq_far``, at the 3 ps maximum step that the lane decks use. A 180 fF pad on ``dq_far`` did not help,
   nor did Gear integration, a larger gmin or initial conditions on ``dq_far`` at its bias. With a 1 ps maximum
   step the same deck runs through (200 s at ff).
   *Cause:* not isolated. The node carries the termination switch and the eight slicers' input switches, and the
   run starts from zero volts.
   *Fix:* the clock-path deck, 3.2 ns long, runs at a 1 ps step at every corner, which also takes out the 0.5 ps
   that a 3 ps step moved its edges by. The lane deck itself keeps 3 ps, because 1 ps would double its CPU time.
   At ff it stops 0.45 ns in with the same message on a channel node (``xch.a30m``), so the lane at ff waits under
   the PRBS7 row of ``signoff/pending``.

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
   seeds at ss.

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

Slicer offset at L11 puts VREFP above the ladder
   *Symptom:* in the logic bench case ``line_dependent_offsets`` (h0 85 mV, h1 70 mV, raw offsets near 50 mV,
   trim gain following the line by 5 % per 10 mV as the review's R3 gives for ss) VREFP runs 83, 115, 123, 127 in
   the first LMS pass and bring-up fails with a ladder clamp, at WIDTH 16 and 8.
   *Cause:* the p slicers are trimmed at the start line (0.555 V). At L11 (0.680 V) the trim gain is 1.6 times its
   value there, so the net offset is -19 to -34 mV and the line would settle near 0.705 V, above VDDQ.
   *Fix:* open. Measuring each line's two levels through its own slicers (L11 and L10 on VREFP, L01 and L00 on
   VREFN), which cancels the offset to first order about the threshold, was tried and did not help, because L11 is
   still the first level VREFP must reach. Two fixes not yet tried: a first trim at lines near the expected
   thresholds before LMS, and taking a clamped first level as a bound. The case stays a listed miss.
