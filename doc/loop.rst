Loop design
===========

cobquad has two loops that share one filter. The sampling loop holds the
oscillator's phase to the reference edge with no divider in its path, and the
frequency loop, a tri-state PFD through the divider, brings the oscillator
within the sampling loop's reach first and then stays silent behind its dead
zone. This page sets out how both were sized with the loop model
(``cobquad/loop_model.py`` and ``cobquad/acquisition.py``).

Sampling loop
-------------

The detector samples the I tap at each reference edge and turns the held
voltage into a 1 ns current pulse into vc. Its gain is quoted as the mean
current per radian of oscillator phase over the 8 ns reference period. The
open-loop gain is

.. math::

   G(s) = K_d \, Z(s) \, \frac{2\pi K_o}{s} \, \frac{1}{1 + s\tau} \, e^{-sT/2}

with K_d the detector's gain times the gain code's scale, Z the filter's
transimpedance from vc to vtune, K_o the band's local slope at the lock point,
tau the lag of the frequency behind vtune (the varactors' gate bias) and T the
reference period. The specification's bandwidth is the closed-loop -3 dB
frequency from reference phase to output phase. With 50 to 60 deg of margin
that frequency is 1.7 to 1.9 times the open-loop crossover, so the crossover
sits near 2.4 MHz for a bandwidth near 4.2 MHz.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Why
   * - R1
     - 4.08 k, three series ranks of five 6.8 k units
     - the same res_high_po strips as the beta multiplier's resistor, so the
       detector's gm x R1 tracks over corners
   * - C1
     - 48 pF, four plates
     - R1 C1 of 196 ns puts the zero at 0.8 MHz, a third of the crossover
   * - C2
     - 0.25 pF
     - small beside the varactors, which set the upper pole
   * - R3, C3
     - 1 k, 0.1 pF
     - with the varactors' 1.7 to 2.1 pF a pole near 90 MHz
   * - Detector gain, middle code, tt
     - 2.1 uA/rad
     - centres the bandwidth over corners and references
   * - Gain code
     - scale nearest 195 MHz/V over the band's measured gain
     - the gain is counted at the mid and high presets, 0.75 and 1.05 V at 1.8 V, either side of every lock point

The band search holds vtune at the mid preset and the lock point then lies
within about one band step of it, 0.66 to 0.92 V over the corners and the
reference range, on the steep part of every band's S-shaped curve (a count
read one high can keep a band up to 0.4% slow, whose lock falls below the
preset). The gain code reads the band's gain between the mid and high
presets. On each corner's recorded parameters (``cobquad/parameters/``, model
bench runs of 2026-12-21 on the schematic) the linear loop, with the
reference in 125 kHz steps from 121.875 to 128.125 MHz, every band the search
may keep with each count read as the integer below or above, and every gain
code within two counts, gives (model; ``tests/test_logic_checks.py`` keeps
it):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain codes
     - Lock point (V)
     - Bandwidth (MHz)
     - Phase margin (deg)
   * - tt
     - 0, 1
     - 0.695 to 0.913
     - 3.38 to 4.67
     - 58.6 to 60.0
   * - ss
     - 1, 2
     - 0.662 to 0.919
     - 3.13 to 5.01
     - 59.9 to 60.8
   * - ff
     - 0
     - 0.733 to 0.922
     - 3.15 to 5.12
     - 53.9 to 58.3

A mean gain from 0.6 to 1.2 V, the first rule, read 1.2 times too little at
ff (8.2 MHz there), and a secant from 0.9 to 1.2 V with the search at 0.9 V
left the lock point anywhere from 0.86 to 1.13 V at ss, where the slope
halves: 2.5 to 5.9 MHz over the reference range.

Frequency loop and hand-over
----------------------------

In step 3 the PFD runs as a plain loop (dead zone bypassed) with a 490 uA
pump into the same filter. Its first four reference cycles keep the dead zone,
the guard and the latch clear on, so that a PFD state beyond 180 deg left over
from the band search is reset rather than pumped. The step lasts at least 116
reference cycles and ends once the 90-degree flag has been clear for the last
32. By then C1 holds the frequency correction, and R1 carries almost none of
it. When step 4 turns the dead zone on, the divided phase is near 0 deg and the
oscillator sits inside the sampling loop's capture range.

With the 325 uA pump the loop's kick ran into the pump's compliance from a
large start, overshot by 35 to 40% and could hand over 5 to 10 MHz off, which
the sampling loop pulled in through cycle slips (2.44 us at tt). At 490 uA the
model hands over within 0.24 MHz in every case and gives a worst lock time,
to a settled phase from +2% and -2% (or just inside the band's reach) over
eight start phases, of 1.49, 1.67 and 1.51 us at tt, ss and ff, and relocks
after a PFD upset in 0.60, 0.83 and 0.33 us (model bench in the third CI run
of 2026-12-21, on b0369c7, on block figures measured on the schematic). A larger C2 switched onto vc during
step 3 only (2 to 10 pF) made the lock slower, as did a weaker pump.

Model against the transistor loop
---------------------------------

The loop bench runs the whole cell on transistors through 8 settling cycles
and a 41.7 ps step (60 deg of the oscillator) on every later reference edge,
and then runs the time-stepped model on the same edges from the start that
best matches the transistor record before the step. The model runs on what
the bench measures at its corner:

.. list-table::
   :header-rows: 1

   * - Model input
     - Measured as
   * - Tuning curve
     - the band's settled curve at three levels about the tuned point,
       moved in frequency to meet 4 GHz at the transistor loop's own lock
       voltage, so that it carries the sampler's and divider's load
       (about -1800 ppm, 25 to 30 mV) and only its slope is the block's
   * - Detector slope and gain code's scale
     - detector deck at the lock phase, with the pump held at the
       transistor loop's lock voltage
   * - Pump offset at the code in use
     - the same deck: each code's charge at the lock phase, less its scaled
       share of the middle code's sine (``code_offsets``); it places the
       model's lock phase
   * - Filter
     - impedance sweep of the filter cell

The bench refers its phase record to the mean of its last 10 cycles, since
it cannot see where the lock point lies, and it refers the model's record the
same way (``judged_record``). This matters: 32 cycles after the step the
loop still lies on the slow tail of the filter's zero, a few degrees from
its lock point. The drift of C1 over the judged cycles shows it on
transistors: the net pump current that charges C1, over the detector's
slope, is the phase error that is left (``unsettled_deg``). Read against its
exact lock point, the model ended 11.6 and 6.6 deg from the transistor
record at tt and ff while both records lay flat, which is what made up most
of ``model_error_pct`` before.

Loop bench runs of 2026-12-21 on the schematic, detector extracted (``signoff
sim signoff/cobquad.toml loop``, one corner a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``model_error_pct``, against the exact lock point (%)
     - ``model_error_pct``, both judged (%)
     - Left from the lock point over the judged cycles, transistors (C1) / model (deg)
     - Offset at the code in use (uA)
   * - tt
     - 14.3
     - 4.8
     - -12.2 / -13.8
     - 0.039 (code 0)
   * - ss
     - 4.3 (fifth CI run)
     - 2.3
     - -9.5 / -6.2
     - -0.152 (code 1)
   * - ff
     - 15.7
     - 9.0
     - -5.2 / -7.5
     - 0.101 (code 0)

The offset at the code in use and at the lock voltage moves the model's lock
phase by 1 to 5 deg but its record by 0.1 to 0.2% only, since each record is
referred to its own lock. What is left at ff points to the detector's
shape: over the run's cycles the pump's charge against the phase from the
lock point, read on transistors from the filter's charge, falls 20 to 25%
below the model's sine at 40 to 45 deg. A sine with the third harmonic read
that way gives 2.1% at ff, but 12.7% at tt with tt's own read, so the shape
is not settled. The detector deck measures the slope at the lock point and
four phases a cycle, which cannot show a third harmonic.
