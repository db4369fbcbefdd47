Range crossings
===============

Each block's shortest bench (``bias``, ``qed``, ``divider``, ``pfd``,
``spur``, ``vco``) was run once outside CI, on 2026-12-21, at the two
crossings of the specification's supply and temperature range that the
corners leave out. Every figure below is from the schematic, simulated by
``signoff sim`` with one ngspice thread; none is a sign-off. The cells are
those of commit 6b54bfa (``fll_cp`` MD5 ``192b0f465749de19220f949d4b50c0be``,
unchanged during both ``pfd`` runs), except that ``qed`` and ``divider`` ran
on the ``bias`` of 4ca9032, whose preset ladder neither bench reads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply
     - Temperature
     - ``--at``
   * - slow and cold
     - ss
     - high
     - 1.71 V
     - -40 C
     - ``--corner ss --at temp=-40``
   * - fast, hot and low
     - ff
     - low
     - 1.71 V
     - 125 C
     - ``--corner ff --at temp=125 --at vdd=1.71``

``signoff sim`` takes ``--at`` once for each condition, so both forms ran as
written.

Slow and cold
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit
     - Met
   * - ``vco``
     - lowest frequency
     - 3.409 GHz
     - at most 3.90
     - yes
   * - ``vco``
     - highest frequency
     - 4.412 GHz
     - at least 4.10
     - yes
   * - ``vco``
     - band overlap
     - 72.7 %
     - at least 10
     - yes
   * - ``vco``
     - output swing
     - 817 mVppd
     - at least 600
     - yes
   * - ``divider``
     - wrong divided periods
     - none: the chain never toggled
     - 0
     - no
   * - ``pfd``
     - dead zone, 90-degree flag
     - none: the bench's probe found no div32 edge
     - at least 180 deg; 70 to 110 deg
     - no
   * - ``spur``
     - reference spur
     - -76.6 dBc
     - at most -40
     - yes
   * - ``bias``
     - current of each output, start-up
     - 17.96 uA; start-up time void
     - no row
     - run void
   * - ``qed``
     - decisions at 85/95 deg, offset a pass
     - 0/1 and 1/0 as intended; +1.83 and -1.35 deg
     - no row
     - works

Fast, hot and low
-----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
     - Limit
     - Met
   * - ``vco``
     - lowest frequency
     - 3.696 GHz
     - at most 3.90
     - yes
   * - ``vco``
     - highest frequency
     - 4.467 GHz
     - at least 4.10
     - yes
   * - ``vco``
     - band overlap
     - 75.3 %
     - at least 10
     - yes
   * - ``vco``
     - output swing
     - 907 mVppd
     - at least 600
     - yes
   * - ``divider``
     - wrong divided periods
     - 0
     - 0
     - yes
   * - ``pfd``
     - dead zone
     - 193.4 deg
     - at least 180
     - yes
   * - ``pfd``
     - 90-degree flag, reference leading / lagging
     - 89.6 / 92.4 deg
     - 70 to 110
     - yes
   * - ``spur``
     - reference spur
     - -88.8 dBc
     - at most -40
     - yes
   * - ``bias``
     - current of each output, start-up
     - 36.26 uA; 6.90 us, settled
     - no row
     - works
   * - ``qed``
     - decisions at 85/95 deg, offset a pass
     - 1/1 in both states; -4.47 and +4.44 deg
     - no row
     - fails

No specification row reads the ``bias`` or ``qed`` bench; their columns give
what each bench checks of itself. The ``qed`` figures feed the I/Q trim,
whose rows wait for the iq bench.

Runs
----

Each command ran from the project's root with ``-j 1`` and its own
``--out`` folder. CPU time is user plus system time of the command and its
ngspice runs, alone on a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slow and cold, CPU
     - Fast, hot and low, CPU
   * - ``bias``
     - 0.12 min
     - 0.11 min
   * - ``qed``
     - 1.96 min
     - 1.95 min
   * - ``divider``
     - 4.88 min
     - 5.16 min
   * - ``pfd``
     - 4.29 min
     - 4.97 min
   * - ``spur``
     - 5.61 min
     - 5.28 min
   * - ``vco``
     - 6.47 min
     - 6.65 min

::

   signoff sim signoff/cobquad.toml BENCH --corner ss --at temp=-40 -j 1 --out /tmp/runs/cross-helper/BENCH-ss-cold
   signoff sim signoff/cobquad.toml BENCH --corner ff --at temp=125 --at vdd=1.71 -j 1 --out /tmp/runs/cross-helper/BENCH-ff-hot-low

After the fixes
---------------

The four faults below were mended in the cells and benches, and the benches
that had failed ran again at their crossing on the mended tree (2026-12-21,
schematic, ``signoff sim`` with its own ``--out``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Value
     - Limit
     - Met
   * - ``divider``
     - slow and cold
     - wrong divided periods at 3.4 and 4.6 GHz
     - 0
     - 0
     - yes
   * - ``pfd``
     - slow and cold
     - dead zone; 90-degree flag, leading / lagging
     - 196.2 deg; 88.7 / 91.3 deg
     - at least 180; 70 to 110
     - yes
   * - ``qed``
     - fast, hot and low
     - decisions at 85/95 deg, offset a pass
     - as intended; -2.12 and +2.08 deg
     - no row
     - works
   * - ``bias``
     - slow and cold
     - start-up to 90% of the settled current
     - 8.23 us
     - no row
     - works

The ``pfd`` bench at tt on the same tree gives a dead zone of 192.9 deg and
flags of 89.7 / 90.2 deg, and ``bias`` at tt starts in 7.63 us.

What broke
----------

``cml2cmos`` stops, slow and cold
   ``cml_div2`` divides and swings 0.35 to 0.43 V a side, but the converter's
   self-biased first inverters idle at 0.78 V, near both thresholds, and pass
   only 0.23 to 0.46 V peak to peak at 1.7 to 2.3 GHz. The weak
   cross-coupled pair then holds the second inverters, div2 stays high, and
   no later stage toggles. The ``pfd`` bench fails for the same reason.
   Fixed with first inverters of 8/4 um (from 2/1) and second inverters of
   6/3 um (from 3/1.5), tried first in a copy of the project, where they met
   the divider row at both crossings and at tt, ss and ff, for 0.26 mA more at the hot crossing
   (2.14 mA at 3.4 GHz). With the first inverters alone, and with both
   changes at the oscillator's least cold swing (tank 0.18 V a side), the
   converter started about 6 ns late at 4.6 GHz and the first div32 and
   div64 periods came 0.6 to 0.7 tank periods short; every later period was
   right. 4.6 GHz lies above the cold reach of 4.41 GHz.

``pfd`` bench void, slow and cold, with the divider mended
   With those sizes the bench's probe finds its div32 edge, but every cycle
   then sits 1.3 deg below its plan (3 deg allowed), so the backward sweep's
   outer point, planned at 201 deg, reaches only 199.7 deg. The charge at
   200 deg, which no row reads, is interpolated within each direction, so the
   post-processing stops and the run gives no figure. Read from the same
   sweep with the bench's own functions: dead zone 196.2 deg, flag 88.7 /
   91.3 deg. The backward sweep now opens at +210 deg as the forward one
   ends, so each direction passes 200 deg on both sides.

``qed`` loses its headroom, fast, hot and low
   The bias cell's outputs rise from 25.1 uA at tt to 36.3 uA, and the
   34.2 um loads drop 0.98 V: the outputs sit at 0.73 V and the switching
   quad has 0.12 V across it (0.34 V at tt). The slope falls from 6.0 to
   2.0 mV/deg and each pass reads 4.5 deg off, beyond the planned 3 deg;
   the two-pass mean is still -0.02 deg. Fixed with loads of 28 um (from
   34.2), which in a copy gave the intended decisions and at most 2.1 deg a
   pass at both crossings and at tt, ss and ff; the slope at tt falls from
   6.0 to 5.6 mV/deg.

``bias`` bench void, slow and cold
   The bench times start-up at a fixed 22.5 uA, which the cold slow cell
   (17.96 uA) never reaches. The cell itself starts and settles within
   0.0003 %. The bench now times start-up at 90% of the settled current:
   8.23 us there, 7.76 us at the hot crossing and 7.63 us at tt.

Open, listed
   At the cold crossing the least tank swing is 706 mVppd (band 15,
   0.3 V), against the 1.2 Vppd that the divider bench takes as the least,
   and the tap peaks at 417 mV against 626 mV in that bench. The vco bench's
   usable-window check fails at both crossings (9.8% and 3.4% of the
   reference sweep unusable). The spur bench's detector gain is 4.33 uA/rad
   cold and 1.43 uA/rad hot (3.17 at ff in its run of 2026-12-20), following
   the pump pulse, 1735 and 522 ps; the model's bandwidth at the crossings
   was not run, but with the loop's bandwidth close to proportional to that
   gain it would leave 3 to 6 MHz at the hot crossing (an estimate). These
   stand in the open items.

Not run
   The loop, model, jitter and logic benches, and the iq bench, which is
   not built. Mismatch samples. The third crossing, transistors against
   passives (ss with low passives, ff with high), takes a configuration of
   its own, since ``--at`` takes vdd, temp or a deck parameter, not the kit's
   passive corner; its model runs are in section Passives against
   transistors.

Loop gain over the range
------------------------

The pump pulse is now timed by two RC ramps (n-diffusion resistors into nfet
gate capacitance) instead of copies of the bias current. The runs below are
``signoff sim`` runs of 2026-12-21 with one ngspice thread, schematic with the
detector extracted; the model figures are the loop model on block figures
measured at the same point. Every ``pulser`` run and the ``model`` runs at
tt, ss, ff and the hot crossing are on commit 40919ca; the cold ``model`` and
``spur`` runs are on 875946e, which adds the oscillator hold rule that lets
the model bench run cold.

.. list-table::
   :header-rows: 1

   * - Point
     - Pump pulse (ps)
     - Detector gain (uA/rad)
     - Gain code
     - Bandwidth (MHz)
     - Margin (deg)
     - Lock (us)
     - Relock (us, stretch)
   * - tt
     - 1021
     - 3.32
     - 0
     - 4.39
     - 60.0
     - 1.47
     - 0.58
   * - ss
     - 1174
     - 2.82
     - 1
     - 4.77
     - 61.5
     - 1.57
     - 0.76
   * - ff
     - 904
     - 4.31
     - 0
     - 4.76
     - 57.9
     - 1.46
     - 0.19
   * - slow and cold
     - 1120
     - 2.53
     - 0
     - 4.46
     - 63.4
     - **10.62**
     - 0.42
   * - fast, hot and low
     - 1082
     - 3.69
     - 2
     - 5.17
     - 57.9
     - 1.45
     - 0.42

The bias-timed pulse gave 522 ps and 2.25 MHz at the hot crossing, and
8.32 MHz at the cold one (the cold figure from the hold rule's own run on
that pulser). At the reference range's ends (121.875 and 128.125 MHz) the
bandwidth is 3.78 and 4.51 MHz at tt, 4.58 and 5.36 at ss, 4.11 and 4.52 at
ff, 3.50 and 2.90 at the cold crossing and 3.97 and 4.92 at the hot one.
The pulser bench itself (``pulser``) gives a width of 1020, 1175, 902, 1116
and 1082 ps at tt, ss, ff, cold and hot, the enable at most 2.5 mV while
the sampler tracks, and the pulse's end at least 1.06 ns before tracking
resumes (cold).

The lock time at the cold crossing missed: one case, 2% low with div32
starting 180 deg behind, ends step 3 at its 116-cycle least while the
oscillator still rings 16 MHz off, and the sampling loop then slips until
step 4 times out (model trace of that case). The floor on vc below meets
it.

The spur bench, whose detector holds the pulser, gives -74.5 dBc at the cold
crossing (detector gain 2.95 uA/rad, pulse 1120 ps, 4.6 CPU min). At the hot
crossing its offset run stops on its settling check (0.54 fC against
0.5), listed with ``spur-settling-margin``.

Model runs took 8.5 to 11.0 CPU minutes each by the bench's own count.

::

   signoff sim signoff/cobquad.toml model --corner tt --at temp=27 --at vdd=1.8 -j 1 --out /tmp/runs/me/m3-tt
   signoff sim signoff/cobquad.toml model --corner ss --at temp=-40 --at vdd=1.71 -j 1 --out /tmp/runs/me/m3-cold
   signoff sim signoff/cobquad.toml model --corner ff --at temp=125 --at vdd=1.71 -j 1 --out /tmp/runs/me/m3-hot
   signoff sim signoff/cobquad.toml pulser --corner ss --at temp=-40 -j 1 --out /tmp/runs/me/pulser2-cold
   signoff sim signoff/cobquad.toml spur --corner ss --at temp=-40 -j 1 --out /tmp/runs/me/spur-cold

Floor on vc
-----------

The frequency pump, ``fll_cp``, gained a floor on vc (Loop design, section
Floor on vc). Its shortest bench, ``pfd``, ran again on commit 6ff0b61, and
the ``model`` bench on 8607039, whose ``fll_cp`` is the same and whose model
bench moves its curves by a whole-cell probe (``signoff sim`` of
2026-12-21, one ngspice thread, schematic with the detector extracted;
``pfd`` was not run at ss and ff):

.. list-table::
   :header-rows: 1

   * - Point
     - Dead zone (deg)
     - Flags, leading / lagging (deg)
     - Floor (V)
     - Lock (us)
     - Relock (us, stretch)
   * - tt
     - 192.9
     - 89.72 / 90.24
     - 0.427
     - 1.74
     - 0.59
   * - ss
     - not run
     - not run
     - 0.338
     - 1.54
     - 0.74
   * - ff
     - not run
     - not run
     - 0.489
     - 1.43
     - 0.30
   * - slow and cold
     - 197.7
     - 88.71 / 91.31
     - 0.448
     - 1.50
     - 0.42
   * - fast, hot and low
     - 194.9
     - 87.95 / 91.99
     - 0.358
     - 1.38
     - 0.38

The ``pfd`` figures are those of the same bench on the pump before the
floor, run the same day; the floor draws no current there, with vc held at
0.9 V. Both pairings of the passives meet every row on the floor (section
Passives against transistors), with floors of 0.334 V (ss, low passives)
and 0.487 V (ff, high passives).

::

   signoff sim signoff/cobquad.toml pfd --corner ss --at temp=-40 --at vdd=1.71 -j 1 --out /tmp/runs/floor2/pfd_cold
   signoff sim signoff/cobquad.toml model --corner ss --at temp=-40 --at vdd=1.71 -j 1 --out /tmp/runs/floor3/model_cold

Eight-bit I/Q trim
------------------

The trim, ``vco_trim``, has eight bits, and the sequencer searches it in two
seven-bit passes (I/Q bench). Its bench, ``iq``, ran on the eight-bit trim
at both crossings with CI's six mismatch samples (``signoff sim`` of
2026-12-23, one ngspice thread a run, schematic). The errors after the trim
are the larger of the rising and falling crossings' errors:

.. list-table::
   :header-rows: 1

   * - Point
     - Before trim (deg)
     - After trim, worst (deg)
     - After trim, rising / falling (deg)
     - Duty, least and greatest (%)
     - Passes at a limit
   * - slow and cold
     - -11.34 to +7.73
     - 1.37 (sample 6)
     - -1.05 to +1.37 / -0.67 to +0.91
     - 49.61, 50.39
     - 0
   * - fast, hot and low
     - -6.09 to +10.82
     - 1.10 (sample 2)
     - -0.42 to +0.90 / -0.73 to +1.10
     - 49.73, 50.27
     - 0

``iq_error`` holds at both crossings, by 0.13 deg at the slow, cold one. The
duty rows hold with margin. The six runs took 39.1 and 24.6 CPU minutes, up
to 8.3 a run with other runs beside them.

The oscillator bench on the eight-bit trim at the same crossings (same day,
one thread a run) meets every row: 3.375 to 4.341 GHz, 72.7% least overlap
and 800 mVppd least output swing at the slow, cold one, and 3.654 to 4.394
GHz, 75.2% and 906 mVppd at the fast, hot one. At the slow, cold crossing
the least tank swing is 675 mVppd and the tap peaks at 410 mV (listed as
``crossing-cold-swing``).

::

   signoff sim signoff/cobquad.toml vco --corner ss --at temp=-40 -j 1 --out /work/scratch/wt-vco-cold
   signoff sim signoff/cobquad.toml vco --corner ff --at temp=125 --at vdd=1.71 -j 1 --out /work/scratch/wt-vco-hot
   signoff sim signoff/cobquad.toml iq --corner ss --at temp=-40 -j 2 --out /work/scratch/wt-iq-cold
   signoff sim signoff/cobquad.toml iq --corner ff --at temp=125 --at vdd=1.71 -j 2 --out /work/scratch/wt-iq-hot

Passives against transistors
----------------------------

The specification's ranges let the kit's resistor and capacitor corner move
apart from the transistors', but the locked corners pair them: ss with high
passives, ff with low. ``crossings/passives.toml``, a configuration that CI
does not run, holds the two other pairings, each at the supply and
temperature of its transistors' corner, with the project's cells (the detector extracted),
the ``model`` bench, and the model's loop rows with the specification's
limits: bandwidth 3 to 6 MHz, phase margin at least 45 deg, lock time at most
2 us, and relock at most 1 us as a stretch row that gates nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives (res and cap)
     - Supply
     - Temperature
   * - ``ss_low_passives``
     - ss
     - low
     - 1.71 V
     - 125 C
   * - ``ff_high_passives``
     - ff
     - high
     - 1.89 V
     - -40 C

``make passives`` runs the model bench at both corners at once, one ngspice
thread each, each with its own ``--out`` folder under ``PASSIVES_OUT``
(default ``build/passives``), then prints each corner's figures and
signoff's own line for every row, met or missed. It fails when a row is
missed or a run gives no figure. The figures are the loop model on block
simulations of the schematic at the corner, with the detector extracted;
none is a sign-off.

Each run adds its rows to the table below under its own name, and its
command, date and commit to the one after it. The first run is on the pump
pulse of the locked design, before the pulser change that is to hold the
loop's gain over the range.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Transistors
     - Passives
     - Supply
     - Temperature
     - Bandwidth (MHz)
     - Margin (deg)
     - Lock time (us)
     - Relock (us, stretch)
     - Met
   * - before the pulser change
     - ``ss_low_passives``
     - ss
     - low
     - 1.71 V
     - 125 C
     - 1.94
     - 44.1
     - 2.37
     - 5.52
     - no: bandwidth, margin and lock time missed
   * - before the pulser change
     - ``ff_high_passives``
     - ff
     - high
     - 1.89 V
     - -40 C
     - none
     - none
     - none
     - none
     - no: the run is broken, the bench stops before any figure
   * - RC pulser
     - ``ss_low_passives``
     - ss
     - low
     - 1.71 V
     - 125 C
     - 5.15
     - 56.5
     - 1.54
     - 0.59
     - yes
   * - RC pulser
     - ``ff_high_passives``
     - ff
     - high
     - 1.89 V
     - -40 C
     - 5.66
     - 62.2
     - 1.67
     - 0.17
     - yes
   * - floor on vc, loaded curves
     - ``ss_low_passives``
     - ss
     - low
     - 1.71 V
     - 125 C
     - 5.18
     - 56.5
     - 1.44
     - 0.58
     - yes
   * - floor on vc, loaded curves
     - ``ff_high_passives``
     - ff
     - high
     - 1.89 V
     - -40 C
     - 5.72
     - 62.1
     - 1.48
     - 0.16
     - yes

.. list-table::
   :header-rows: 1

   * - Run
     - Date
     - Commit
     - CPU
     - Wall time
   * - before the pulser change
     - 2026-12-21
     - aad2ee0, whose cells, benches and model are those of 146fa2d
     - 13.4 min for the whole command: 8.66 min at ``ss_low_passives`` (the
       bench's own count), so at most 4.7 min at ``ff_high_passives`` until it
       stopped
     - 9.4 min
   * - RC pulser
     - 2026-12-21
     - 875946e
     - 14.1 min for the whole command: 7.9 and 6.1 min by the bench's own
       count at ``ss_low_passives`` and ``ff_high_passives``
     - 8.1 min
   * - floor on vc, loaded curves
     - 2026-12-21
     - 8607039
     - 8.95 and 10.31 min by the bench's own count at ``ss_low_passives``
       and ``ff_high_passives``, with seven other runs beside them
     - about 11 min

::

   make -o setup passives PASSIVES_OUT=/tmp/runs/crossing/passives-1
   make -o setup -o layout passives PASSIVES_OUT=/tmp/runs/me/passives
   make passives PASSIVES_OUT=/tmp/runs/floor3/passives

(``-o setup`` because the machine had the packages already.)

With the RC pulser both pairings meet every row. At ss with low passives the
pulse is 983 ps and the detector's gain 4.10 uA/rad, at gain code 2 on band 8
(vtune 0.81 V); at ff with high passives the pulse is 1087 ps and the gain
3.11 uA/rad at code 0 on band 5, where the oscillator's gain is 394 MHz/V.
The notes below are the first run's, on the bias-timed pulse.

Slow transistors, low passives
   The pump pulse is 418.5 ps and the detector's gain 1.31 uA/rad, at gain
   code 2 on band 8 with vtune at 0.81 V; R1 is 3.56 kohm and C1 42.6 pF. The
   pulse is the difference of two MIM ramps
   discharged by copies of the bias current, whose beta multiplier is
   degenerated by the same poly resistor as R1, so low passives shorten it on
   both counts. The bandwidth is 1.82 and 2.11 MHz at the reference's ends
   (121.875 and 128.125 MHz), and the margin 42.6 and 46.0 deg. Every lock and
   relock case settles within the run; the lock flag comes at 1.44 us, before
   the 2.37 us at which the phase settles.

Fast transistors, high passives
   The model bench stops in its oscillator measurement: band 7 at 1.1025 V
   still moves +3.57 MHz over its read window, against the 3 MHz that the
   bench allows, so no loop figure is computed. It is the same stop as at
   the slow and cold crossing (band 5 at 0.45 V, 3.04 MHz), and both are
   cold. The varactor gates return to 0 V through poly resistors onto their
   MIM coupling capacitors, and both sit at their high corner here; the
   cause is not isolated beyond that.

Preset settling
---------------

The model bench counts each reference's band at the mid and high presets
along vtune as it settles on transistors: the bias cell's ladder, the filter
with its preset gates, the disabled frequency pump and the varactors,
switched as the sequencer switches the hold pins. The rows
``gain_code_counted`` (corners), ``_cold`` and ``_hot`` hold the code so
counted to the code of settled counts. The table gives the 125 MHz count
difference, counted and settled, the mean of the high preset less vtune over
the high window, and the counted and settled codes at 125, 121.875 and
128.125 MHz, first on commit 00456b1 (standard-threshold gates, 64 logic
cycles before every count) and then on the cells of 8b4374a (low-threshold
pfets, 512 cycles after a change of preset). Every run is ``signoff sim``
of the model bench, schematic with the detector extracted, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Point
     - Design
     - Counts at 125 MHz, counted / settled
     - Mean short (mV)
     - Codes, counted / settled
   * - tt
     - 00456b1
     - 42.02 / 44.92
     - 11.0
     - 0/0, 1/0, 0/0
   * - tt
     - 8b4374a
     - 44.86 / 44.92
     - 0.05
     - 0/0, 0/0, 0/0
   * - ss
     - 00456b1
     - 32.74 / 35.25
     - 8.8
     - 1/1, 2/1, 1/1
   * - ss
     - 8b4374a
     - 35.10 / 35.25
     - 0.14
     - 1/1, 1/1, 1/1
   * - ff
     - 00456b1
     - 46.11 / 48.57
     - 10.0
     - 0/0, 0/0, 0/0
   * - ff
     - 8b4374a
     - 48.55 / 48.57
     - 0.01
     - 0/0, 0/0, 0/0
   * - ss, -40 C, 1.71 V
     - 00456b1
     - 33.29 / 52.52
     - 72.2
     - 1/0, 2/0, 2/0
   * - ss, -40 C, 1.71 V
     - 8b4374a
     - 52.20 / 52.52
     - 0.26
     - 0/0, 0/0, 0/0
   * - ff, 125 C, 1.71 V
     - 00456b1
     - 26.75 / 27.99
     - 2.0
     - 3/2, 3/3, 2/2
   * - ff, 125 C, 1.71 V
     - 8b4374a
     - 27.60 / 27.99
     - -0.37
     - 2/2, 3/3, 2/2

On 00456b1 the model's bandwidth at 125 MHz with the counted code was 5.79
MHz at the cold crossing and 6.97 MHz at the hot one; on 8b4374a it is 4.35
and 5.41 MHz, as with settled counts. The settled column reads the band at
the presets' nominal shares of the supply; at the hot crossing the ladder's
own taps stand 3 to 5 mV above them and 1.9 mV closer together, so even settled
the count reads 27.60, 0.10 count above what was then the edge of code 3,
where one count less gave 6.97 MHz; the sequencer now stops at code 2
(section Fast, hot and high supply). The fitted source
resistance of the high preset, ladder and gate together, is 40.3, 47.7,
33.8, 51.3 and 37.5 k at tt, ss, ff and the cold and hot crossings.

``make passives`` on 8b4374a (``PASSIVES_OUT=/work/runs/passives``, same
day) gives 28.66 / 28.68 counts and codes 2/2 at every reference with slow
transistors and low passives, and 62.18 / 62.38 and 0/0 with fast
transistors and high passives, with every loop row met (5.16 and 5.71 MHz).
At 128.125 MHz with fast transistors and high passives the bandwidth is
6.77 MHz, which no row of that configuration reads. On the eight-bit trim
(``make passives PASSIVES_OUT=/work/scratch/wt-passives``, 2026-12-23) every
loop row is met (5.16 and 5.69 MHz at 125 MHz). With the sequencer stopping
at code 2 (``make passives PASSIVES_OUT=/work/runs/passives_fix``,
2026-12-23) the rows read the same, and the reference ends read 4.74 and
5.15 MHz with slow transistors and low passives, on code 2 (121.875 MHz had
taken code 3 and read 5.85 MHz), and 5.29 and 4.25 MHz with fast transistors
and high passives (listed as ``reference-end-passives``).

The filter's own bench (``lpf``) on 8b4374a gives a zero of 0.684 and 0.990
MHz at the cold and hot crossings, and 0.820, 0.632 and 1.072 MHz at tt, ss
and ff, as before. The spur bench gives -79.58 and -79.77 dBc at tt and ss;
at the hot crossing it still gives no figure (-2.05 fC opening, -1.51 fC
closing), as listed in ``spur-settling-margin``.

Fast, hot and high supply
-------------------------

Fast transistors at 125 C and 1.89 V, with the passives low, is the point of
the range where the loop's gain runs highest: the tank peaks at 1.29 V
against 1.06 to 1.08 V at the corners, its curves flatten above the mid
preset (160 MHz/V between the presets against 216 MHz/V at 125 MHz's lock
point) and run steepest below it, and the detector's gain at code 2 is
4.54 uA/rad against 3.33 at tt. The counts there read 25.4, which takes
code 2 where the lock point lies in the upper half of the span between the
presets and code 1 where it lies lower (Sequencer logic, section Steps).
``crossings/hot_high_supply.toml`` holds the model bench's bandwidth and
margin rows at that point at 125 MHz and both reference ends, and at
127.875 MHz searched with one div64 edge more in every window, which keeps
band 4 a count slow and puts its lock point at 0.731 V, below the mid
preset; ``make hot-high-supply`` runs it, and CI does not.

The table gives that run and the other points run at 1.89 V or with a hot
tank (``signoff sim`` of the model bench, 2026-12-26 unless marked, one
ngspice thread a run, model on block figures measured on the schematic with
the detector extracted).

.. list-table::
   :header-rows: 1

   * - Point
     - Tank peak (V)
     - Detector gain (uA/rad)
     - Counts at 125 MHz
     - Codes at 121.875, 125, 128.125 MHz
     - Bandwidth at 121.875, 125, 128.125 MHz (MHz)
     - Least margin (deg)
   * - ff, 125 C, 1.89 V
     - 1.291
     - 4.54
     - 25.40
     - 2, 1, 2
     - 4.26, 5.15, 5.21
     - 56.0
   * - ff, 125 C, 1.71 V
     - 1.193
     - 3.86
     - 27.53
     - 1, 1, 1
     - 3.94, 4.83, 5.13
     - 56.7
   * - ss, low passives (125 C, 1.71 V)
     - 1.334
     - 4.16
     - 28.58
     - 1, 1, 2
     - 4.12, 4.47, 5.23
     - 55.4
   * - tt, 125 C, 1.89 V
     - 1.233
     - 3.64
     - 30.10
     - 1, 2, 1
     - 4.37, 5.02, 4.63
     - 57.5
   * - ss, 125 C, 1.89 V
     - 1.185
     - 3.14
     - 33.90
     - 2, 1, 1
     - 4.64, 4.07, 5.38
     - 58.2
   * - tt, 27 C, 1.89 V (2026-12-23)
     - 1.107
     - 3.61
     - 44.27
     - 0, 0, 0
     - 4.26, 4.49, 4.50
     - 59.5

At the first point 127.875 MHz with band 4 a count slow reads 5.99 MHz and
56.6 deg on code 1, 0.1% inside the limit, and the highest of that
configuration's rows. Lock and relock at 125 MHz settle in 1.44 and 0.33 us.
The last point's counts take code 0, which the lock point's place does not
move; so do the cold crossing's, which the eighteenth whole CI run (8c380fc)
reads at 4.46, 3.53 and 3.42 MHz at 125, 121.875 and 128.125 MHz as before,
beside 4.83, 3.94 and 5.13 MHz at the hot crossing. The detector's gain at code 2 reads 2.5 to 4.3% higher in a run that
measures code 1 beside it (4.54 against 4.42 uA/rad at the first point on
the same lock point), which is listed as ``detector-gain-case-order``.

Over the reference range, on every band's settled curve at each point
(``make crossing-parameters``, which records them in ``cobquad/parameters/``),
``tests/test_logic_checks.py`` holds the first three points inside 3 to
6 MHz with every band the search may keep and every code the counts may
give; the figures are in Loop design, section Sampling loop. The bench's
127.875 MHz row reads band 4's curve through a point at 0.7125 V and gives
5.99 MHz where the sweep, on the curve measured every 0.15 V, gives 5.77.

The transistor loop (``loop`` bench, 2026-12-26, two ngspice threads) at the
first point searches band 5 and keeps code 2 there, its lock point 0.909 V
lying in the upper half of the span: it locks, the model follows its step
within 6.9%, and the frequency pump stays silent. At the hot crossing it
searches band 6, takes code 1 for its lock point at 0.780 V, locks, and the
model follows within 6.1%; the bench's analog power reads 38.7 and 32.1 mW.

::

   signoff sim crossings/hot_high_supply.toml model --corner ff_hot_high -j 1 --out /work/runs/new_hothigh
   signoff sim signoff/cobquad.toml model --corner ff --at temp=125 --at vdd=1.71 -j 1 --out /work/runs/new_hot
   signoff sim crossings/passives.toml model --corner ss_low_passives -j 1 --out /work/runs/new_sslow
   signoff sim signoff/cobquad.toml model --corner tt --at temp=125 --at vdd=1.89 -j 1 --out /work/runs/tt_hot_hi
   signoff sim signoff/cobquad.toml model --corner ss --at temp=125 --at vdd=1.89 -j 1 --out /work/runs/ss_hot_hi
   signoff sim signoff/cobquad.toml loop --corner ff --at temp=125 -j 2 --out /work/runs/loop_hothigh
   signoff sim signoff/cobquad.toml loop --corner ff --at temp=125 --at vdd=1.71 -j 2 --out /work/runs/loop_hot
   make crossing-parameters

