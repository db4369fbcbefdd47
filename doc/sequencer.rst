Start-up sequencer
==================

The sequencer is not built yet. This page holds the rules it must follow, so
the logic, its bench and the model start from the same description. Until it
exists, the transistor loop holds the logic's outputs at the levels of the
locked state (dead zone on, guard on, sampling pump on, band and gain from the
tuning measurement).

The logic runs on div64 (62.5 MHz). At reset the bias is on, the band is 8,
the tuning voltage is held at the 0.9 V preset and both pumps are off.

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
     - Binary search over 16 bands at the 0.9 V preset, counting logic cycles
       in a window of 512 reference cycles (256 counts at 4 GHz, 0.4% a
       count). The chosen band is then counted at 0.6 and 1.2 V over 2048
       reference cycles each, and the difference sets the 2-bit pump gain.
   * - 3
     - Frequency loop
     - Releases the preset and runs the PFD as a plain loop (dead zone
       bypassed). It lasts at least 100 reference cycles, and ends once the
       90-degree flag has then stayed clear for 32 cycles, so that C1 holds
       the whole frequency correction before the hand-over.
   * - 4
     - Sampling loop
     - Turns the dead zone and the guard on and enables the sampling pump.
       Lock is declared after 64 reference cycles with the activity latch
       and the flag clear.
   * - 5
     - I/Q trim
     - Binary search of the trim code to the detector's flip, then a second
       search with I and Q exchanged at the Gilbert cell and one inverted; the
       mean of the two codes is kept. The detector stays on.

Loss of lock
------------

In lock any pulse that passes the dead zone resets the PFD and sets the
activity latch. The logic drops ``lock``, sets the sticky ``lol`` and
requalifies over 32 cycles inside step 5. A second latch event within 1024
reference cycles of the first returns to step 3, even when ``lock`` has
requalified in between: a real frequency error slips the divided phase
slowly, and the next opening of the dead zone can be 100 cycles away, well
after a 32-cycle requalification. Three failed returns restart the band
search.

Every step has a timeout that counts as a failure. A reference-activity
monitor runs in every step and sets ``ref_fail`` when the reference window
does not close within twice its length, or when the band search ends at the
first or last band with the count still on the wrong side.
