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
