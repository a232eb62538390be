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
