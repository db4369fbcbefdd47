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
     - scale nearest 265 MHz/V over the band's measured gain
     - the band search measures the gain at 0.6 and 1.2 V

Figures of the model on the typed parameter sets (the first loop's measured
block figures), with the detector at its design gain, for the band and gain
code that the sequencer chooses at each corner and reference:

.. list-table::
   :header-rows: 1

   * - Tuning lag
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Crossover (MHz)
   * - 2 ns
     - 3.64 to 4.47
     - 53.9 to 60.4
     - 2.27 to 2.71
   * - 8 ns
     - 3.97 to 4.89
     - 48.8 to 55.4
     - 2.26 to 2.69

With the detector's gain x R1 anywhere within +/-5% the bandwidth stays
between 3.44 and 5.17 MHz and the margin above 48.5 deg. The loop tolerates a
loop-gain factor of 0.78 to 1.20 at an 8 ns lag before a row fails. The
measured lag is now 0.5 to 0.7 ns, so the 2 ns line is the relevant one. The
bench figures of the ``model`` bench at each corner replace these once the
design is measured; they are quoted in the README.

Frequency loop and hand-over
----------------------------

In step 3 the PFD runs as a plain loop (dead zone bypassed) with a 325 uA
pump into the same filter. Its first four reference cycles keep the dead zone,
the guard and the latch clear on, so that a PFD state beyond 180 deg left over
from the band search is reset rather than pumped. The step lasts at least 116
reference cycles and ends once the 90-degree flag has been clear for the last
32. By then C1 holds the frequency correction, and R1 carries almost none of
it. When step 4 turns the dead zone on, the divided phase is near 0 deg and the
oscillator sits inside the sampling loop's capture range.

A 200 uA pump and a 100-cycle step left up to 33 MHz of the correction on R1
at ss, which the sampling loop could not pull in once the dead zone closed.
With 325 uA and 116 cycles the model gives a worst lock time, to a settled
phase from +2% and -2% over eight start phases, of 1.50 to 1.80 us over the
corners and references (typed sets), against the specification's 2 us, and
relocks after a PFD upset in 0.19 to 0.43 us.
