Start-up sequencer
==================

This page holds the rules of the start-up sequencer. The logic in ``rtl/``
and the loop model follow the same rules, and the logic's bench checks one
against the other. The transistor loop holds the logic's outputs at the levels
of the locked state (dead zone on, guard on, sampling pump on, band and gain
from the tuning measurement).

The logic runs on div64 (62.5 MHz). At reset the bias is on, the band is 8,
the tuning voltage is held at the mid preset and both pumps are off. The
presets are taps of a resistor ladder at 4/12, 5/12 and 7/12 of the supply,
0.6, 0.75 and 1.05 V at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 6 24 70

   * - Step
     - Name
     - What it does, and when it ends
   * - 1
     - Bias
     - Waits 4096 logic cycles for the bias and the tank amplitude.
   * - 2
     - Band search
     - Binary search over 16 bands at the mid preset, counting logic cycles
       in a window of 512 reference cycles (256 counts at 4 GHz, 0.4% a
       count). The chosen band is then counted at the mid and high presets
       over 4096 reference cycles each, around the lock point.
       The 2-bit pump gain takes the scale (0.64, 0.82 or 1.0) that brings
       the band's gain measured this way nearest 195 MHz/V, and 0.82 in place
       of 1.0 when the two counts add up to under 4096 (the lock point in the
       lower half of the span); 1.18 is left to manual mode. A count
       at another preset than the one held before it, and the start of step
       3, wait until the hold pins have stood for 512 logic cycles (8.2 us).
   * - 3
     - Frequency loop
     - Releases the preset. For the first 4 reference cycles the dead zone,
       the guard and the latch clear are on, which resets a PFD state beyond
       180 deg left by the band search. Then the PFD runs as a plain loop,
       with the dead zone bypassed and the guard and the clear off. The step
       lasts at least 116 reference cycles. It ends at the first cycle from
       the 116th on at which the 90-degree flag has been clear for the last
       32 cycles, a run that may begin before the 116th. The logic reads the
       flag through two flops, so when the run ends the step it ends 4
       reference cycles after that cycle. C1 then holds the whole frequency
       correction before the hand-over.
   * - 4
     - Sampling loop
     - Turns the dead zone and the guard on and enables the sampling pump.
       The loop qualifies after 64 reference cycles with the activity latch
       and the flag clear, on a cycle with the latch clear. A flag set at 8
       logic cycles in a row (16 reference cycles) ends the step as its
       timeout does: the divided phase is slipping, and the loop cannot
       qualify while the flag is set. After a return to step 3 with a trim
       kept, the step goes straight to step 6.
   * - 5
     - I/Q trim
     - Two binary searches of the eight-bit trim code to the detector's flip,
       the second with I and Q exchanged at the Gilbert cell and one
       inverted; the code midway between the two flips is kept. Fourteen
       trials of 64 reference cycles, 7.2 us. ``lock`` stays low. The detector
       stays on.
   * - 6
     - Lock
     - Raises ``lock``. Stays until a failure below.

The trim search takes each pass over the seven upper bits from the MSB, with
the LSB low, so the first trial is 128 and every trial code is even. A pass
that ends at code c has its flip between c and c + 2, and the trim in use is
(first + second) / 2 + 1, the sum of the passes' seven-bit codes plus one. The
code is 128 from reset until the first search ends.

Loss of lock
------------

From step 5 on the logic runs a lock monitor. Any pulse that passes the dead
zone resets the PFD and sets the activity latch. The logic drops its
qualification and requalifies over 32 cycles in the same step; in step 6
``lock`` falls with it and the sticky ``lol`` is set. A second latch event
within 1024 reference cycles of the first returns to step 3, even when the
loop has requalified in between: a real frequency error slips the divided
phase slowly, and the next opening of the dead zone can be 100 cycles away,
well after a 32-cycle requalification. A latch event on the cycle that
would qualify step 4 counts as the monitor's first: the qualification waits
for 64 clean cycles and the event window runs from it.

The sampling loop can also slip cycles with no latch event, with the divided
clock parked outside the dead zone and the flag set. In the logic bench's
``reference_step_small`` case (model, the tt parameters recorded before
2026-12-22), a 0.2% reference step in lock left the flag high for 96% of the
next 30 us, with no latch event and ``lock`` high throughout, when the flag
was not watched in lock. On the parameters recorded on 2026-12-22 the loop
holds lock through that step, and a 0.3% step (``reference_step_three_tenths``)
slips the same way. A flag set for 16 reference cycles in a row in step 5 or
6 therefore counts as a failed requalification and returns to step 3. Three
failed returns restart the band search.

A return to step 3 keeps the trim code. Step 4 then goes straight to step 6
when it qualifies, without a second search, which would add 7 us to every
relock. The trim goes back to 128 only when the band search runs again (the
third failure, a late reference, manual mode released, run cleared) and at
reset.

Every step has a timeout that counts as a failure. A reference-activity
monitor runs in every step and sets ``ref_fail`` when the reference window
does not close within twice its length, or when the band search ends at the
first band with the count still short, or at the last band still fast at
the mid preset and again at the high one.

The oscillator is the chip's only time base, so ``ref_fail`` marks a
reference beyond the bands' reach, not one outside the specification's range
of 121.875 to 128.125 MHz. The tuning curves recorded on 2026-12-22 reach
the references below: band 15 at the high preset, where the search counts it again when it
is still fast at the mid one, and band 0 at the mid preset. A reference
outside the specification's range but inside these ends is searched like any
other and raises no ``ref_fail``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 15 (slowest)
     - Band 0 (fastest)
   * - tt
     - 113.0 MHz
     - 136.9 MHz
   * - ss
     - 107.1 MHz
     - 130.0 MHz
   * - ff
     - 119.1 MHz
     - 143.3 MHz
