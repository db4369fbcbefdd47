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
     - ``iq`` bench with 5 ps of skew on one port (see I/Q cases below)
   * - 10
     - Switching the detector off after trim moves I/Q by about 0.7 deg,
       because its gates load the lines unequally.
     - Reduces the I/Q error margin
     - The detector stays on, with dummy gates that balance its loads.
     - ``iq`` bench with the detector on and off (see I/Q cases below)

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

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed: a whole CI run on a
clean clone, and the loop's waveforms read cycle by cycle. Runs named below
are ``signoff sim`` runs of 2026-12-20 on the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - CI was not repeatable. The pfd bench passed its 30-minute limit at
       every corner, and the loop took 40 to 45 CPU minutes a corner inside
       the whole run against 27.7 alone.
     - Fails CI at random
     - The pfd bench sweeps 40 cycles at 20 ps, placed by a short probe
       (126 cycles at 10 ps before). The loop bench runs one probe in place
       of four, starts at 48 ns, and steps at 10 ps: a tt run at 5 ps gave
       the same phase response within 0.5 deg and the same verdict at twice
       the CPU time. Device bypass was tried and dropped (vc moved 11 mV in
       30 ns against the plain run), and looser tolerances saved nothing.
     - Two whole CI runs of 2026-12-21 on clean clones, every bench inside
       its limit: the loop at tt took 22.2 and 25.7 CPU minutes inside them
       (about 18 alone), so 25 is not held in every run and stays listed;
       50.3 and 66.4 minutes of wall time, 230.5 and 261.5 CPU minutes in
       all, in the README
   * - 2
     - The phase step was not a step: 30.4 deg at tt, 2.0 at ss, 8.5 at ff.
     - No basis for lock at ss or for the model comparison
     - The loop runs 8 cycles, then every later reference edge moves
       41.7 ps through the same 50 ohm source. The model runs the same edges
       from the start that best fits the 8 cycles before the step, so what
       follows the step is its own prediction.
     - ``loop`` at tt, ss, ff in the CI run of 2026-12-21: steps of 58.0,
       59.1 and 59.2 deg; ``model_error_pct`` 7.4, 3.9 and 13.4
   * - 3
     - ff did not lock. The oscillator ran 1100 ppm away once the sampler
       toggled, and the probe let the frequency pump fire because the divider
       was released 5 ns before the reference.
     - Fails ``lock_corners``
     - The probe runs with the reference on and the sampling pump off, the
       divider released just before the first edge, after the start-up draw
       on vtune has relaxed. The detector's gain x R1 now holds within 2.9%
       over corners (it spread 1.55 to 1), and the filter was retargeted with
       the model.
     - ``loop`` at tt, ss, ff in the CI run of 2026-12-21: locked at every
       corner, at most 1.12, 0.89 and 1.18 deg over the last 10 cycles
   * - 4
     - The tuning curves were not settled (9 ns gate bias against 5 ns steps).
     - Biased the oscillator gain
     - Gate bias of 0.8 pF and 485 ohm (0.6 ns) and a local tail mirror;
       4 ns levels.
     - ``vco`` at tt with every step doubled: no level moved more than
       0.5 MHz
   * - 5
     - The usable tuning window was narrower than planned.
     - Can leave the loop without gain
     - The band search on measured curves checks every reference end.
     - ``vco`` prints ``window_ok`` = 1 at tt, ss, ff for the three
       references; over the whole range a third of references at ss locked
       where the slope falls to 62 MHz/V until the search moved to the
       0.75 V preset: now none, and at least 204 MHz/V (``vco`` at ss,
       2026-12-21)
   * - 6
     - The spur bench left out the sampler's kickback.
     - Row figure optimistic
     - The loop bench prints ``loop_spur_dbc`` from the output's own
       crossings over its last 10 cycles.
     - ``loop`` in the CI run of 2026-12-21: -61.9, -62.7 and -61.9 dBc at
       tt, ss and ff (-63.4 at 5 ps and -64.3 at 10 ps on the earlier cells
       at tt); the row's figure is -87.7 to -90.5 dBc

Review of the retargeted loop
-----------------------------

The retargeted phase and frequency loops (filter, detector gain, gain code
target, varactor bias, frequency pump, step 3's rules, the loop bench's time
step) were reviewed by one reviewer who had only the specification and the
plan with a list of the changes. The reviewer worked the cases in a scratch
model of their own and ran no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - The lowest local gain at lock (190 MHz/V at ss) with the largest scale
       reaches only 0.85 of the 265 MHz/V target: about 3.0 MHz of bandwidth.
     - Bandwidth row
     - Open, listed. The model bench on measured ss figures gives 4.45 MHz
       with the chosen code. The wider fault is at ff: the gain measured at
       0.6 and 1.2 V is the same as tt's (267 against 266 MHz/V) while the
       model's local slope at lock is 320, so ff takes tt's code and reaches
       8.2 MHz. The transistor loop locks ff at 0.94 to 0.97 V, where the
       slope is 263 MHz/V, so part of the excess is the model's lock voltage
       on an unloaded curve. Two detector re-tunes met 3.2 to 5.3 MHz in the
       model at every corner and reference end, but the ff transistor loop
       then did not settle its step and the lock time rose; both were put
       back.
     - ``model`` at tt, ss, ff
   * - 2
     - Tracking of the detector's gain x R1 within 5% had no mechanism.
     - Bandwidth row
     - Fixed in the detector core: gm x R1 holds within 5% over corners.
       The tap buffer's held slope is 0.42, 0.45 and 0.51 V/rad at ss, tt
       and ff, so the loop's detector gain still spreads by 13% from tt to
       ff; open, listed with the bandwidth row.
     - ``spur`` and ``model`` at every corner
   * - 3
     - Halving the gate coupling capacitor cuts the oscillator gain and the
       tank's Q.
     - Bandwidth row, jitter margin
     - Measured: the slopes quoted were taken with the change in place
       (-204 to -322 MHz/V at tt). The jitter estimate stays 0.44 to
       0.59 ps.
     - ``vco``, ``jitter``
   * - 4
     - A 2% start below the 0.9 V preset is off the curve where the gain is
       low.
     - Evidence for the lock row
     - The model bench starts from 2% or just inside the band's reach, and
       prints the start it used.
     - ``model``
   * - 5
     - A hand-over near 180 deg of the detector can stall: 2.14 us at ss.
     - Lock row
     - Open, listed; the model's lock runs take eight start phases.
     - ``model``
   * - 6
     - The loop bench would end on the overshoot.
     - Lock rows
     - Not seen on transistors: the error stays within 1.2 deg over the last
       10 cycles at tt and ff. The model's fitted start covers the phase that
       the run starts from.
     - ``loop``
   * - 7
     - Bandwidth up to 5.2 MHz and margin down to 48.5 deg miss the plan's
       own budgets.
     - Margin
     - The specification's limits hold in the model at tt and ss; the
       budgets follow the measured runs.
     - ``model``
   * - 8
     - The step-3 loop is underdamped at ff (0.50 to 0.69).
     - Margin
     - Open, listed.
     - ``model``, ``logic``
   * - 9
     - The local tail mirror's current was quoted wrongly.
     - Cosmetic
     - The loop bench measures the analog power: 25.8 mW at tt.
     - ``loop``

Review of the gain rule and the frequency pump
----------------------------------------------

Two changes were reviewed by one fresh reviewer who had only the
specification and the plan with a list of the changes and the model's
figures: the gain code counted between 0.9 and 1.2 V with its target at
180 MHz/V, and the frequency pump at 1.5 times its current. The reviewer
worked the cases in a scratch model of their own and ran no circuit. Finding 1
changed the first proposal: the presets moved and the target became
195 MHz/V. Runs named below are ``signoff sim`` runs of 2026-12-21 on the
schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - The lock point moves by a band step within each band (0.2 V at ss),
       so a fixed 0.9 to 1.2 V secant cannot see the slope at lock: 2.8 to
       5.7 MHz at ss 125 MHz by the reviewer's fit.
     - Bandwidth rows
     - Fixed. Confirmed on the recorded curves (2.5 to 5.9 MHz at ss with
       the first proposal). The ladder now taps 4/12, 5/12 and 7/12 of the
       supply, the search runs at the mid preset (0.75 V) and the gain is
       counted at the mid and high presets (0.75 and 1.05 V): 3.13 to
       5.12 MHz over every reference in 125 kHz steps at tt, ss and ff, with
       every band and code the counts may give (model, recorded parameters).
     - ``model`` at tt, ss, ff; the sweep in ``tests/test_logic_checks.py``
   * - 2
     - The stronger pump's kick (2.0 V into R1) meets its compliance; the
       model's lock time was unproven there.
     - Lock row
     - The model clips the pump at its design compliance (0.2 and 1.6 V),
       and the pump measured alone keeps 444 to 532 uA from 0.3 to 1.5 V
       except 382 uA sourced at 1.5 V at ss. Lock points now sit at 0.66 to
       0.92 V. Worst lock 1.49, 1.67, 1.51 us (third CI run); hand-over within 0.24 MHz in
       every case. The model's compliance is still the design's, listed.
     - ``model``; the pump helper's sweep at 0.3, 0.9 and 1.5 V
   * - 3
     - The model ran a 1.5-times pump while the cell was to be 1.4 times.
     - Margin
     - The model bench measures the pump: 488 and 476 uA at tt, 513 and 502
       at ss, 481 and 465 at ff, source and sink.
     - ``model`` at tt, ss, ff
   * - 4
     - The guarded pulse carries 1.5 times the charge: a slip on an upset
       comes sooner.
     - Relock margin
     - Measured: the relock rises from 0.12 to 0.20 us to 0.33 to 0.83 us
       (third CI run), inside the 1 us stretch row.
     - ``model``
   * - 5
     - Little margin at the code edges: a secant 3% high plus a count reads
       the next code.
     - Bandwidth margin
     - The logic bench accepts any code within two counts, and the sweep,
       which tries every such code, holds 3.13 to 5.12 MHz. The narrowest
       margin is ss's 3.13 MHz at one reference; a 3-bit gain code would
       widen it, not done.
     - ``logic``; the sweep
   * - 6
     - The plan's rows (budgets, pump current, idle draw, step 2) no longer
       agree.
     - Cosmetic
     - The project's pages (sequencer, logic, loop, cells) carry the new
       rules; the plan is not the project's to edit.
     - read
   * - 7
     - The spur bench leaves out the frequency pump's idle leak into vc.
     - Spur margin
     - Fixed later: the spur bench holds every pump as in lock (Review of
       the spur, the cost and the first command, item 1), and moves by 0.3
       to 0.5 dB; what sets the loop's own spur is listed.
     - ``loop``, ``spur``

Review of the presets and the band-15 rule
------------------------------------------

The final change (the ladder's taps at 4/12, 5/12 and 7/12 of the supply,
the search at the mid preset, the gain counted at the mid and high presets
with its target at 195 MHz/V, band 15 counted again at the high preset, the
490 uA frequency pump) went to a second fresh reviewer with the same two
documents and the model's and loop bench's figures. The reviewer worked hand
cases and ran no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - Each count reads one high or low, so the difference can miss by two
       and flip the code near an edge (41/42 lies inside the slopes at
       lock); ss on code 0 would fall to about 2.5 MHz.
     - Bandwidth rows
     - Checked: the sweep now takes every band the search may keep and
       every code within two counts of the exact difference. ss reaches
       codes 1 and 2, never 0, and the bandwidth stays 3.13 to 5.12 MHz at
       every corner and reference (model, recorded parameters).
     - the sweep in ``tests/test_logic_checks.py``
   * - 2
     - A count read high keeps a band up to 0.4% slow, whose lock falls below
       the mid preset (0.65 V at ss).
     - Margin
     - Confirmed: lock points reach 0.66 V at ss in the same sweep, which
       holds the bandwidth there. The suggested 257-count rule was not
       taken; the pump offset at those points is item 3.
     - the sweep
   * - 3
     - The sampling pump's offset grows at the lower lock points (about
       1.5 uA at 0.72 V): the lock sits 48 to 59 deg up the sine at ss, the
       gain falls and the 60-degree step passes the peak.
     - Lock rows
     - Seen on transistors first: the loop bench at ss missed its 5 deg by
       1.1 deg. A longer device under the nfet cascode's replica moved the
       balance: 0.15, -0.51 and 0.64 uA at 0.8 V (from 1.16, 0.72 and 1.34),
       spur and gain kept; with the bench's C1 correction on the local slope
       the loop locks at ss within 1.8 deg. The offset is still up to
       1.4 uA at 0.7 V at ff, listed.
     - ``spur`` offsets, ``loop`` at ss
   * - 4
     - Step 2 now lasts about 5.6k logic cycles; a 12-bit step timeout would
       fire on every start.
     - Start-up
     - Not a fault here: the sequencer has no timeout on step 2 (the
       reference monitor covers a stopped reference), and every start-up
       case of the logic bench, the band-15 recount at ff included, locks
       at 154 to 162 us.
     - ``logic``
   * - 5
     - COUNT shows only the band search's count less 256; the gain's counts
       cannot be read, and the plan's tables are stale.
     - Cosmetic
     - COUNT is documented as the last band count against the target. The
       gain's counts are not readable; not done.
     - read

I/Q cases
---------

The first review's two I/Q cases (9 and 10) ran once the ``iq`` bench was
built, on the trim in use (both tanks, 0.8 um units), at tt with no mismatch:
``signoff sim signoff/cobquad.toml iq --corner tt --samples 0`` with ``--at
port_skew_ps=5`` or ``--at detector_off=1``, runs of 2026-12-21 on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Bar
     - Result
     - Run
   * - 9
     - 4.97 ps of delay on the detector's port A, after the port exchange
     - The trimmed error must not move
     - Met: the passes move apart, 18 and 12 to 21 and 9, and their mean
       stays at code 15. The error after trim moves by +0.15 deg, as the
       error before trim does (+0.16 deg): the added resistance unloads the
       I line, the skew itself cancels.
     - ``iq`` with ``port_skew_ps=5``
   * - 10
     - The detector switched off after the trim
     - The error moves by at most 0.2 deg
     - Met: +0.05 deg (-0.81 to -0.76 deg).
     - ``iq`` with ``detector_off=1``

Over mismatch the bench found the trim itself too narrow: the oscillator's
error before trim spans -10 to +19 deg over eighteen samples, beyond the
first trim's 16 deg. The trim now drives both tanks, and the residual after
trim is open, listed in ``signoff/pending`` (I/Q bench, Attempts).


Review of the range and the model
---------------------------------

The third review read the landed design, ran a whole CI on a clean clone,
and ran the model, the transistor loop and the I/Q bench at points that CI
does not. The findings below are the ones on the loop's gain, the model and
the band search; the I/Q trim, the spur bench and the sequencer's lock rule
are listed in ``signoff/pending`` until they are built. Runs named are
``signoff sim`` runs of 2026-12-21, schematic with the detector extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - At ff, 125 C and 1.71 V the model gives 2.25 MHz, 2.09 us to lock
       and 1.37 us to relock, and the transistor loop is 10.2 deg off after
       32 cycles. The pump pulse follows the bias current: 522 ps hot,
       1735 ps cold.
     - Three model rows and lock inside the range
     - The pulse is timed by two n-diffusion RC ramps into gate
       capacitance, not by the bias current (``pulser``). Pulse 1020, 1175,
       902, 1116 and 1082 ps at tt, ss, ff, the cold and the hot crossing
       (``pulser`` bench). Model: 4.39, 4.77 and 4.76 MHz at tt, ss and ff, 4.46 and
       5.17 MHz at the cold and hot crossings, 57.9 to 63.4 deg, lock 1.45
       to 1.57 us but 10.62 us at the cold crossing (listed, a step-3
       hand-over case), relock 0.19 to 0.76 us. The transistor loop at the hot crossing
       locks within 2.07 deg over its last 10 cycles, with no frequency-pump
       pulse (10.2 deg before).
     - ``bandwidth_*``, ``phase_margin_*``, ``lock_time_*`` at both
       crossings; ``loop`` at the hot crossing
   * - 2
     - At ss and -40 C the model bench stops: band 5 still moves 3.04 MHz
       over its read window.
     - No figure at a point of the range
     - Each tuning level is read over its last two windows of three
       oscillator cycles and held twice as many cycles, in a new run of its
       schedule, until the two agree within 1 MHz, up to 96 cycles; a level
       that does not settle stops the bench with its band, level and drift.
       Cold, four levels went from 12 to 24 cycles and every level settled
       in the second run; at tt, ff and the hot crossing no hold grew.
     - ``model`` at the cold crossing
   * - 5
     - The model's step response ends 5.5 to 11.6 deg from the
       transistors': it leaves out the sampling pump's offset, which moves
       the lock point.
     - ``model_agreement`` at 15.7% of 20 at ff
     - Most of the gap was the comparison's own reference: 32 cycles after
       the step the loop still drifts on the filter zero's tail, and the
       bench referred the transistors to the mean of their last 10 cycles
       but the model to its exact lock point. Both records are now judged
       over their last 10 cycles. The model also takes the sampling pump's
       offset measured at the gain code in use and the lock voltage (0.04,
       -0.15 and 0.10 uA at tt, ss and ff), which moves the figure by 0.1
       to 0.2% only. On the bias-timed pulser: 4.8, 2.3 and 9.0% at tt, ss
       and ff (from 14.3, 4.3 and 15.7). What is left at ff is likely the
       detector's shape, listed (``model-detector-shape``). The loaded
       curve was in the loop bench's model but not the model bench's
       (``model-ff-lock-voltage``); since the floor on vc the model bench
       moves every band's curve by a whole-cell probe (-1856 to -2031 ppm),
       and the item is closed.
     - ``loop`` at tt, ss and ff, ``model_error_pct``
   * - 9
     - The band search that the vco bench's window check runs holds 0.75 V
       at every corner and has no band-15 recount; at ff it flags 121.875
       to 122.375 MHz out of reach, where the logic locks.
     - Window check judges the wrong design
     - ``cobquad/band_search.py`` follows the sequencer: presets from the
       corner's supply, band 15 counted again at the high preset, band 0 at
       the mid preset, each count read as the integer below and above. The
       logic bench's expected bands and gains run the same rule. At ff the
       search finds no reference out of reach (two before) and the window
       check passes; at tt every figure is unchanged (``vco`` at ff and tt,
       4.9 and 4.3 CPU min). The model bench's own search keeps a band when
       its frequency is above the target rather than its count at 256, and
       differs by up to a count; it is not changed.
     - ``vco``; ``tests/test_band_search.py``
   * - 10
     - The circuit fault on the filter fails ``filter_zero``, a row of the
       filter's transistor bench, so no circuit fault moves a model row.
     - Fault set incomplete
     - A pulser fault (the ramps' resistors drawn twice as wide, which
       halves the pulse) fails ``bandwidth_hot``, which runs the model at
       the hot crossing alone.
     - CI's faults
   * - 11
     - The third crossing, passives against transistors, was never run.
     - A point of the range with no figure
     - ``crossings/passives.toml`` and ``make passives`` run the model at ss
       with low passives and ff with high passives. Before the pulser change ss with low passives gave
       1.94 MHz, 44.1 deg and 2.37 us, and ff with high passives no figure
       (the bench's hold, finding 2). On the RC pulser: 5.15 MHz, 56.5 deg,
       1.54 us and 5.66 MHz, 62.2 deg, 1.67 us, every row met.
     - ``make passives``, recorded in ``doc/crossings.rst``

Review of the timed pump pulse
------------------------------

The pulser change went to a fresh reviewer before it was built, with the
specification, the plan and a description of the change (MIM ramps
discharged through res_high_po). The reviewer worked the cases in a scratch
model of the plan's filter and ran no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - RC ramps move the width with R x C: 1.30 at ss and 0.77 at ff of
       typical with MIM plates. With the plan's filter that leaves ss at
       5.03 MHz and 44.2 deg and ff at 3.41 MHz even with an exact gain
       code; the gain window left for the code's error is 1.11 to 1.
     - Bandwidth and margin rows
     - Changed before it was built. Gate capacitance replaced the MIM
       plates, so only the resistor's corner moves the width, and
       n-diffusion replaced res_high_po (corner +/-9%, against +/-14%):
       1.15 and 0.88 of typical at ss and ff. The design's filter holds
       its margin better than the plan's: 4.39, 4.77 and 4.76 MHz at tt, ss and ff with
       60.0, 61.5 and 57.9 deg, and 4.46 and 5.17 MHz at the cold and hot
       crossings. A pulse timed by
       the reference (a replica ramp trimmed at start-up), which the
       reviewer proposed, was not built.
     - ``pulser``; ``model`` at tt, ss, ff and both crossings
   * - 2
     - The gain count reads the difference of two presets that follow the
       supply, against a reference that moves 2.5%, so the loop gain goes
       as the reference squared over the supply: +10.6% at ss at
       128.125 MHz.
     - Margin
     - Not changed. The model bench prints the bandwidth at both ends of
       the reference range at every corner and crossing: 3.78 to 5.36 MHz at tt, ss, ff and the hot crossing,
       but 2.90 MHz at 128.125 MHz at the cold crossing, where the lock
       point sits where its band's gain is 253 MHz/V and the code read
       between the presets is 0; no row holds the ends, and that point is
       listed.
     - ``model``
   * - 3
     - The 2-bit code's step (7 to 9 legs, 1.29 to 1) errs by +13% and
       -12% alone, beyond the plan's 12.5%, and band 0 at tt is clamped at
       the lowest code.
     - Margin
     - Confirmed: tt and ff choose the lowest code, and the cold crossing,
       whose oscillator gain is the highest (396 MHz/V), would want less.
       The n-diffusion's temperature coefficient takes that part: the
       pulse is 5% shorter cold than at ss. A code with a lower step was
       not built.
     - ``model`` at the cold crossing
   * - 4
     - When the reference falls, the late ramp starts higher and could trip
       back before the early one, giving an enable while the sampler
       tracks.
     - Hazard
     - Checked, not seen: the sample input of the enable's NOR holds it
       off while the sampler tracks. The largest enable from after the
       pulse through the recharge to the next edge is 2.5 mV (ss and the
       cold crossing).
     - ``pulser`` bench, ``enable_after_mv``
   * - 5
     - Trip-level and R, C mismatch move the width by about 3% (one sigma).
     - Margin
     - Not run: no mismatch sample of the pulser has been simulated.
     - none
   * - 6
     - ff transistors with high passives have no row of their own.
     - Coverage
     - Run by ``make passives``; 5.66 MHz, 62.2 deg and 1.67 us there, met.
     - ``make passives``

Review of the step-4 return
---------------------------

Step 4 now returns to step 3, as on its timeout, once the 90-degree flag has
been set on 16 reference cycles in a row (8 logic samples) before lock
qualifies. A fresh reviewer had the specification and the plan with a
description of the rule and the cold crossing's figures, worked hand cases
and a rough loop of their own, and ran no circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - A hand-over 16 MHz off slips about 1.4 deg a cycle, so from 0 deg
       the flag sets only after 67 to 71 cycles, after the qualifier's 64:
       the rule is off by then and the loop parks with the flag set while
       the trim runs.
     - Lock rows
     - Confirmed in the model: the cold crossing's remaining 3.33 us case
       qualifies before its slip sets the flag. Keeping the rule armed
       until ``lock`` rises, or counting a flag held set in lock as a failed
       requalification, was not built here; the cold lock row stays listed
       (``cobquad:spec:lock_time_cold``).
     - ``model`` at the cold crossing
   * - 2
     - The cold crossing still misses 2 us; step 3's end (flag clear for 32
       cycles) cannot see a 16 MHz error.
     - Lock row
     - Fixed later by the floor on vc (Review of the floor on vc): 1.50 us.
     - ``lock_time_cold``
   * - 3
     - As the plan words it, the UP side's flag sample falls a quarter
       period before the dead zone's, which would put it near 270 deg.
     - Flag thresholds
     - Not a fault of the circuit: the pfd bench's sweep gives 89.7 and
       90.2 deg at tt (89.6 to 90.4 over the corners), held by the rows
       ``flag_up`` and ``flag_dn``. The plan's wording is not the project's
       to change.
     - ``pfd``
   * - 4
     - 16 reference cycles are 8 logic samples; the plan does not say how
       the flag is sampled.
     - Low
     - The rule and the lock qualifier count the same synchronised flag,
       one sample a logic cycle (``rtl/sequencer.sv``). A flag that
       alternates every reference cycle was not run.
     - ``logic``

Review of the floor on vc
-------------------------

The frequency pump gained a floor on vc against the wind-up at the slow,
cold crossing. A fresh reviewer had the specification, the plan and the
change as first built (a tap at 3/17 of vdd, a replica nfet fed from the
pump's mirror, the follower always on), and ran DC sweeps of the pump in
four modes at the five points, ``en``-step transients and the model on the
test parameters, all outside CI. The floor was then rebuilt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - The floor's gate charges from the pump's mirror, off until ``en``:
       2 uA into 1.7 pF, 0.8 us after ``en`` before the sink meets its DC
       curve, while the wind-up happens in the first 0.44 us of step 3.
       With no floor for the first 0.3 or 0.5 us the cold crossing took
       4.15 or 3.06 us (model).
     - Lock rows
     - Fixed: the gate sits on a pfet diode fed with 20 uA from vdd through
       29 k, on from power-up. In DN pulse trains after ``en`` at 0.40 and
       0.45 V every pulse from the third on sinks within 80 uA of the DC
       curve; the first two follow the pump's own start (its switched
       sink's feed settles in about 90 ns).
     - plain transient decks of ``fll_cp`` with the bias cell, five points
   * - 2
     - On idle the follower held the sink's node, and through the idle
       switch the idle node, up to 151 mV above vc at 0.40 V, so each switch
       edge shared charge into vc near the floor.
     - Medium
     - Fixed: the follower's drain is switched with DN. With DN off, the
       idle node sits 5, -1 and 64 mV from vc at 0.40 V at tt, the cold and
       the hot crossing, as before the floor (5, -1 and 63).
     - DC operating points of ``fll_cp``, three points
   * - 3
     - The change was timed at 125 MHz only; the specification's lock row
       names a searched band and no reference frequency, over 121.875 to
       128.125 MHz.
     - Lock row
     - Open, listed: at the cold crossing's lock point of 0.812 V
       (125.44 MHz on the loaded curves) the model takes 4.42 us; the other
       15 lock points it reaches lock within 1.87 us
       (``model-lock-over-reference``).
     - ``model`` at five points; reference moved in the model
   * - 4
     - The knee is wider at the hot points (sink 1% off full up to 0.81 V
       at ss).
     - Low
     - The model takes the measured curve. At the lock points of the
       model bench the sink is 98.0 to 99.9% of full.
     - ``model`` at five points
   * - 5
     - The model holds the curve's end value above the sweep (1.0 V),
       where the sink reaches 103 to 104% at 1.5 V.
     - Low
     - Fixed: the sweep runs to 1.6 V (104 to 106% at 1.5 V).
     - ``model`` at five points
   * - 6
     - A cell without the floor stopped the model bench, which blocks a
       comparison and a fault that removes the floor.
     - Low
     - Fixed: the model runs on the measured curve either way and prints
       ``fll_floor_v`` only where the sink turns.
     - ``tests/test_block_measure.py``
   * - 7
     - Stale text: the cell's comment, ``doc/cells.rst``, and the plan's
       output range for ``fll_cp`` (0.3 to 1.5 V).
     - Low
     - The comment and the cell table follow the floor; the plan is not
       the project's to change.
     - read

A finding of this work, not the reviewer's: the first floor's level was the
same at every temperature, and the model bench left out the whole cell's
load on the oscillator (1836 to 1936 ppm at tt, ff and both crossings, from
whole-cell probes). With the reference moved 1400 ppm up in its place the
cold crossing took 1.98 us on the first floor. The floor now rises at cold
with the pfet threshold, and the model bench moves its curves by its own
whole-cell probe: the five points lock within 1.74 us (1.50 us at the cold
crossing; model bench runs of 2026-12-21). The same change closes item 2
of the review of the step-4 return.

Review of the I/Q trim and the sequencer
----------------------------------------

A review of main at e0b6572 read the ``iq`` bench's eighteen runs in CI,
ran one other mismatch draw, and read the sequencer against Start-up
sequencer. Its I/Q findings (1 to 3) are below with the runs of the
seven-bit trim (2026-12-22, schematic). Its three logic findings (4 to 6)
were fixed with a logic-bench case each, which
failed on the sequencer before the fix (logic bench on a copy of the tree
with that sequencer, ``/tmp/runs/logic/before_base``) and passes after it
(``signoff sim signoff/cobquad.toml logic --corner tt -j 1``, 2026-12-22,
205 checks, 0 failures, 4 listed misses).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - ``iq_error`` missed at one of CI's 18 runs (1.88 deg, ss, sample 6),
       and three of ten samples of another draw (up to 2.33 deg). Each pass
       of the five-bit search ends up to a code below its crossing, and the
       mean of the two was rounded down on a tie: the errors after trim
       averaged -0.52 deg.
     - ``iq_error``
     - Fixed: seven trim bits, the two new ones half and a quarter of the
       old unit; each pass searches the six upper bits and the trim is the
       code midway between the passes' crossings, which needs no rounding.
       All 18 runs meet the row, worst 1.46 deg (ff, sample 6); another
       draw of ten at ss, 1.10 deg at the rising crossings and 1.30 at the
       falling ones. The aim of 1.0 deg is not reached: most of what is
       left is the I/Q duty difference, which the detector cannot see
       (I/Q bench, Results and Attempts).
     - ``iq`` at tt, ss, ff and both crossings; ``--samples 10 --seed 101``
       at ss
   * - 2
     - The step near the trimmed code was about 1.95 deg at ss, not the
       1.4 quoted, and the passes ended 3 to 11 codes apart.
     - ``iq_error``
     - The step is now 0.33 to 0.45 deg a code (tt, ff, ss). The passes'
       distance is the detector's offset, about 4 deg a pass without
       mismatch on lines like the phase buffers'; three detector attempts
       did not cut the residual with the new trim and were not kept.
     - ``iq``; ``qed``
   * - 3
     - CI's 18 runs are six mismatch draws, each at three corners.
     - Coverage
     - Kept as CI runs them; the other draw above and the two crossings
       (six samples each, 1.48 and 1.24 deg) ran outside CI.
     - ``iq`` outside CI
   * - 4
     - ``lock`` rose when step 4 qualified, before the trim's trials, each
       of which moves I/Q by a step; STATUS showed step 5 throughout, and a
       return to step 3 reset the trim to its centre.
     - Lock pin
     - Fixed: ``lock`` rises in a step of its own (6) once the trim is done,
       and a return to step 3 keeps the trim and relocks without a second
       search. Before: lock high in step 5, and the trim went from 53 back
       through a new search after a return. After: lock first high in step
       6 after a 384-cycle step 5, and trim 53 kept.
     - ``logic``: ``lock_low_in_trim``, ``lock_in_step6``, ``trim_length``,
       ``trim_kept``, ``no_second_trim``
   * - 5
     - After a 0.2% reference step in lock the sampling loop slipped with no
       latch event, the flag set on most cycles, and ``lock`` stayed high.
     - Lock pin
     - Fixed: a flag set for 8 logic cycles in a row in step 5 or 6 fails
       like a requalification. Before: no return, flag high 96% of the time
       to the case's end. After: back to step 3 within 1.38 us, relock in
       2.83 us, trim kept. The 1% step now returns in 0.40 us through the
       same rule (1.34 us before, through the second latch event). On the
       plant recorded again on 2026-12-22 the loop holds lock through the
       0.2% step, whose return checks are listed; a 0.3% step returns in
       0.94 us and relocks in 2.40 us.
     - ``logic``: ``reference_step_small``, ``reference_step_three_tenths``
   * - 6
     - A latch event on the cycle that qualified step 4 was cleared unseen,
       and the next slip counted as a first event.
     - Lock pin
     - Fixed: step 4 qualifies, and lock requalifies, only with the latch
       clear on that cycle; an event there opens the event window. Before:
       step 5 seven reference cycles after the event, and the second event
       did not return. After: step 5 73 reference cycles after the event,
       and the second event returns to step 3.
     - ``logic``: ``qualifying_event``

Review of the spur, the cost and the first command
--------------------------------------------------

A review of main at e0b6572 ran a whole ``.ci/run`` on a clean clone, read
the loop's output at every corner and tried ``make loop`` as a new user. Its
findings, with the runs of 2026-12-22 (schematic, detector extracted where
the bench holds it):

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - The spur row reads -79 to -83 dBc and the locked loop's own output
       -58 to -60; the spur bench left out the frequency pump idle behind
       its dead zone.
     - Spur row
     - The spur bench now holds the divider, the dead-zone PFD and the
       frequency pump as in lock: -79.6, -79.8 and -83.8 dBc, the pump
       delivering -0.035 to +0.003 fC a cycle. Open-loop runs of the loop's
       deck show where the rest comes from: the sampler pulls the tank
       through the I tap buffer (-61.6 dBc at tt with both pumps off,
       -100.5 with the sampler moved off the tap), and the judged window is
       still settling. Listed as ``spur-sampler-pull``; both figures lie
       inside the specification's -40 dBc (Loop design, section Reference
       spur).
     - ``spur`` at tt, ss, ff in both configurations; open-loop decks of
       ``loop``
   * - 2
     - A whole run took 169 CPU minutes on 8 cores, over what keeps a
       2-core machine inside CI's 120 minutes.
     - CI
     - Met: the tenth and eleventh whole runs on clean clones, quiet
       machine, took 24.9 and 23.2 minutes and 138.1 and 134.8 CPU minutes;
       every bench stayed at least 4.3 times inside its ``minutes``.
       ``ci-cost`` left the list. The same decks' counts vary by 10 to 25%
       from run to run here, for a cause not found (README).
     - whole ``.ci/run``
   * - 3
     - The logic's plant was recorded before the trim, the drawn detector,
       the RC pulse and the floor.
     - Logic bench
     - Fixed: recorded again with every band moved by the whole cell's load
       (the generator had dropped it) and each corner's seven-bit I/Q step.
       ``recorded-parameters-stale`` left the list.
     - ``make model-parameters`` steps at tt, ss, ff; ``logic``
   * - 4
     - The logic's Results quoted 125 us from reset, older than the RTL.
     - Docs
     - Fixed: Logic, section Results, quotes the run on the current RTL and
       plant (163.4 us at tt, 231 checks, 0 failures, 11 listed misses).
     - ``logic``
   * - 5
     - ``make loop`` on a fresh clone stopped with ``Error 1`` before its
       plot, because the power row has no figure yet.
     - First command
     - Fixed: ``make loop``, ``vco`` and ``jitter`` draw their plot and end
       with a plain verdict naming the rows met and missed; an unmeasured
       row is accepted only when the open items list it, and a broken run
       still fails. On a fresh clone with an empty HOME ``make loop`` ended
       with its plot, four rows met and exit 0.
     - ``make loop``, ``make vco``, ``make jitter`` on a fresh clone


Review of the loop over the reference range, and of I/Q on new draws
--------------------------------------------------------------------

The review read the design at 15f3340, ran the whole CI, the transistor loop
at both crossings and reference ends, and the I/Q bench at ss on a new draw
of 10 samples. Its findings and where each stands:

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - Band 5 at ss, -40 C, 1.71 V folds: the varactors pass towards flat
       band, and the gain changes sign inside the window.
     - Lock over the range
     - Open: the well is not moved; listed with ``reference-end-cold``.
     - vco bench, not yet printing the fold
   * - 2
     - The floor on vc lies under band 5's peak at the cold crossing; lock
       at 125.44 MHz takes 4.42 us.
     - Lock row over the range
     - Open: ``model-lock-over-reference`` and the three ``lock_time_range``
       rows.
     - locked ``lock_time_range*`` rows
   * - 3
     - At 128.125 MHz at the cold crossing the code reads the gain between
       the presets, not at the lock point: 1.77 MHz.
     - Bandwidth row at a reference end
     - Met since the eighth trim bit moved the bands (3.42 MHz), not by the
       asked fix; listed as ``reference-end-cold``.
     - locked ``bandwidth_ref_*`` rows
   * - 4
     - A part locked cold in band 5 needs a frequency that band 5 no longer
       reaches at 125 C.
     - Drops its clock while warming
     - Open: no drift table yet; listed as ``review-drift-after-lock``.
     - none yet
   * - 5
     - On a new draw 2 of 10 samples end over 1.5 deg: the midpoint's offset
       and the I/Q duty split.
     - I/Q row on draws that CI does not make
     - Open: the split is the phase buffers' pairs and loads, and the
       detector reads the lines' swing difference; three buffer attempts
       left out; ``iq-draws-residual``.
     - ``make iq-draws``
   * - 6
     - At ff, CI's sample 5, a trim pass ends at code 0.
     - Trim out of reach
     - Fixed: the eighth trim bit; no pass at a limit on CI's 18 runs or the
       draw's 60.
     - ``iq`` rows, ``make iq-draws``
   * - 7
     - No run draws mismatch on the pulser's minimum-length trip inverters,
       which set the loop gain.
     - May pass 6 MHz on a draw
     - Open: listed as ``review-pulser-mismatch``.
     - none yet
   * - 8
     - ``make setup`` installs into the first ``python3`` on PATH, which a
       stock Debian Python refuses.
     - README's commands fail there
     - Open: listed as ``review-setup-venv``.
     - none yet

Findings after landing
----------------------

Faults reported against the landed design after its reviews, each with the
run that covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Status
     - Run that covers it
   * - 1
     - At the slow, cold crossing the gain's high count began 1 us after
       hold_high, vtune 72 mV short: code 1, 0 settled.
     - Bandwidth rows
     - Fixed: low-threshold preset pfets; counts wait 512 cycles after a
       preset change.
     - ``model`` rows ``gain_code_counted*``
   * - 2
     - At +19.6 deg before trim a pass flipped below code 0: 2.71 deg after
       trim (tt, seed 3005).
     - I/Q row
     - Fixed: an eighth trim bit doubles the range; no pass at a limit. One
       run still ends at 1.57 deg from the phase buffers' duty and swing
       mismatch, listed.
     - ``make iq-draws``
   * - 3
     - Fast, 125 C, 1.89 V: 25.4 counts took code 3 while the detector's
       gain ran high; 7.44 MHz.
     - Bandwidth row
     - Code 2 is the highest and drops to 1 for a lock point in the lower
       half of the span between the presets: 3.54 to 5.99 MHz over the
       reference range.
     - ``make hot-high-supply``; ``tests/test_logic_checks.py``
