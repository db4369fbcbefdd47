Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
requirements and the plan, and each worked concrete cases by hand (headroom,
range, start-up at the worst corner, the logic's sequences, the run time of the
longest bench). A second review of the plan added four cases later. Every case
below is either fixed in the design, or listed in ``signoff/pending`` with the
part that will carry it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Sampling both PFD outputs 150 ps after the divided clock falls opens UP
       at 173 deg. DN also holds through the reset delay, so it opens at 155 deg
       at tt and 131 deg at ss.
     - Breaks the dead-zone row and the silent frequency loop
     - Gate on UP-not-DN and DN-not-UP. UP-not-DN is sampled on the div16 edge
       that makes div32 fall, DN-not-UP 150 ps after the fall.
     - ``pfd`` bench, -210 to +210 deg both ways, each side's threshold and
       charge, at tt, ss and ff
   * - 2
     - With the dead zone always on, acquisition from 2% overshoots and stops
       25 MHz off, outside the sampling loop's reach. Lock takes 2.6 to 3.5 us
       at tt and fails in 4 us at ss.
     - Breaks the lock-time row
     - Step 3 runs the PFD as a plain loop (dead zone bypassed, 200 uA, C1
       40 pF for damping above 0.7) until the 90-degree flag stays clear.
     - ``model`` bench (not built yet, listed)
   * - 3
     - A 256-cycle lock qualifier takes 2.05 us, longer than the lock-time
       row and the relock stretch, and longer than a transistor run can last.
     - Breaks the lock-time row if read at the flag
     - Qualify over 64 cycles, requalify over 32 after a guarded pulse, judge
       the transistor run from the sampled phase and the period.
     - ``model`` and ``logic`` benches (not built yet, listed); ``loop`` bench
       judges lock from the sampled phase and period
   * - 4
     - A synchronous clear of the divider stops only its first stage, and
       holding it stops div64, the logic's own clock.
     - Breaks holding lock
     - Re-alignment removed; the TSPC stages keep an asynchronous reset for
       start-up alone.
     - ``loop`` bench prints the divided-clock phase error over the judged
       cycles
   * - 5
     - A reference that stops in lock hangs the sequencer, and ``ref_fail`` is
       checked only during the band search.
     - Breaks the reference-failure flag
     - Reference-activity monitor in every step, a timeout on every step, every
       return through step 3.
     - ``logic`` bench (not built yet, listed)
   * - 6
     - Without level conversion the first TSPC stage never switches at ss (the
       CML divide-by-2 swings 1.31 to 1.71 V), and nfet sampler switches get
       0.25 V of drive at the tap's common mode.
     - Breaks every lock row
     - ``cml2cmos`` between the CML and TSPC dividers; transmission-gate
       sampler switches.
     - ``divider`` bench from the tap buffer to div64 at 3.4 and 4.6 GHz, least
       tap amplitude, every corner
   * - 7
     - The planned filter gives 48 deg of margin at tt and 44 deg at ss, and
       the varactors' 1.2 pF on vtune takes it to 37 to 39 deg. The gain
       spread does not fit the bandwidth window.
     - Breaks the margin and bandwidth rows
     - C1 40 pF, C2 0.5 pF, R3 1 k, C3 0.2 pF with the varactors counted;
       gm from the beta multiplier so gm x R1 holds; replica-held sampler
       amplitude; 2-bit pump gain set from the band's measured gain.
     - ``lpf`` built to these values; ``loop`` bench sets the gain code from
       the measured gain; ``model`` bench (not built yet, listed)
   * - 8
     - Beta-multiplier currents make a CML swing move about 1.5 to 1 over
       corners, so a buffer sized at ss gives about 400 mVppd at ff, -40 C.
     - Breaks the swing row
     - Replica-biased CML against a swing reference from a res_high_po divider
       of the supply, sized for 600 mVppd at ff, -40 C.
     - ``vco`` bench swing at every corner
   * - 9
     - Inverting I in the second trim pass cancels the detector's offset but
       keeps its port skew (1.44 deg for each ps at 4 GHz).
     - Breaks the I/Q error row
     - In the second pass I and Q change ports and one is inverted, so the
       mean cancels both.
     - ``iq`` bench with 5 ps of skew on one port (not built yet, listed)
   * - 10
     - Switching the detector off after trim moves I/Q by about 0.7 deg,
       because its gates load the lines unequally.
     - Reduces the I/Q error margin
     - The detector stays on, with dummy gates that balance its loads.
     - ``iq`` bench with the detector on and off (not built yet, listed)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - After a real loss of lock (the reference steps to 126.25 MHz) the
       oscillator is 40 MHz low. The divided phase slips 3.6 deg a cycle, the
       guard fires near 190 deg, and the next opening is about 100 cycles away,
       so the 32-cycle requalification passes while the loop is unlocked.
     - Breaks the lock flag
     - The sequencer returns to step 3 when the latch sets again within 1024
       reference cycles of the first event, even if lock has requalified. The
       logic bench gets an in-range reference step.
     - Logic not built yet; the rule is in the sequencer's description and
       the case is listed
   * - 2
     - Two equal tanks with plain parallel coupling can run with Q at +90 or
       -90 deg from I. The loop locks in either mode and the serializer sends
       its bits in the wrong order.
     - Breaks the outputs' phase order
     - An RC lag of about 65 deg on each coupling gate (1 k with 72 fF and the
       gate) leaves Q lagging I as the only stable mode. Before it, Q leading
       ran at 4.013 GHz and Q lagging at 4.096 GHz, each for 30 ns.
     - ``vco`` bench starts from both kicks and prints Q's lag with its sign
       (``q_lag_q_first_deg``, ``q_lag_i_first_deg``), +90.2 deg both ways at
       tt, ss and ff
   * - 3
     - A 90-degree flag sampled a quarter period before the divided clock's
       fall on the UP side trips only at 270 deg, so step 3 can end, and lock
       can be declared, beside the dead-zone edge.
     - Breaks the hand-over to the sampling loop
     - UP-not-DN is sampled on div16's fall a quarter period after the
       divided clock falls, DN-not-UP a quarter period before it.
     - ``pfd`` bench prints where the flag trips on each side, and the rows
       ``flag_up`` and ``flag_dn`` of the project's configuration hold each
       side between 70 and 110 deg
   * - 4
     - Starting step 3 at 0 deg with the oscillator 2% low, the phase peaks
       near 65 deg, the flag never sets, and the step ends after 32 cycles with
       half of the frequency error still in C1.
     - Breaks the lock flag and the final divided phase
     - Step 3 lasts at least 100 reference cycles before it accepts 32 clear
       ones. The lock-time run uses the sequencer's exit rules and checks that
       the final divided phase is near 0 deg.
     - Logic and model not built yet; the rule is in the sequencer's
       description and the case is listed
