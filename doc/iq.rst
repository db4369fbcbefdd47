I/Q bench
=========

The ``iq`` bench measures the quadrature error where the serializer sees it,
at the phase buffers' outputs, before and after the sequencer's two-pass trim,
and the duty cycle of the four phases after the trim. It is a command bench
(``benches/iq.py``) that runs once for each corner and mismatch sample.

Circuit
-------

Every block is its transistor schematic: the bias cell, the quadrature
oscillator with its banks, trim and coils, both phase buffers with a
serializer input pair on each output pair, both tap buffers with the
sampler's and divider's input capacitance, and the quadrature detector on the
phase buffers' outputs, as in the top level. The logic's outputs are ideal
sources: the band, the trim code, and swap.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - vtune
     - Why
   * - tt
     - 7
     - 0.9 V
     - the band whose tuning curve passes nearest 4.0 GHz at the middle of the
       tuning window; the bench prints the frequency it ran at
   * - ss
     - 2
     - 0.9 V
     - as at tt
   * - ff
     - 12
     - 0.9 V
     - as at tt

A 1 pC current kick into the I tank starts the oscillator near full swing,
and the error before the trim has settled about 10 ns later. An ``.ic``
across the coil starts it as fast, but leaves a charge on the buffers'
coupling capacitors whose decay kept I/Q moving for some 20 ns more.

Measurement
-----------

The error is Q's delay behind I at the differential zero crossings of the two
phase buffers' outputs, in degrees of the period, less 90: positive when Q
lags by more than a quarter period. Each phase's duty is the share of its
period that the differential output spends high; the inverted phases have the
complements. Both are averaged over the whole cycles of an 8-cycle window, and
a window counts once two windows in a row agree within 0.02 deg
(``cobquad/iq_measure.py``).

A higher trim code delays Q against I, so the comparator is high with swap low
when Q lags by more than 90 deg, and a pass keeps a trial bit on a low level.

Trim search
-----------

The search is the sequencer's (``cobquad/iq_search.py``): from code 0, five
trials from the MSB, each the code so far with the next bit set, kept when
the comparator gives the pass's keep level (low with swap low, high with swap
high). The second pass runs with swap high. The trimmed code is
(first + second + 1) >> 1. A test drives ``rtl/sequencer.sv`` through to its
trim state under Icarus and the bench's search with the same comparator
levels (thresholds in both orders, at the ends, and random tables) and
compares every trial and code.

The whole run is one transient in one ngspice session in pipe mode. Between
a stop and a resume the bench alters the trim and swap sources, so the
oscillator keeps running and the run keeps its mismatch sample.

Decisions
---------

The RTL holds each trial for 512 ns. The detector's output settles a few ns
after a code change, but its RC average takes (RL + RA) CA, about 12 ns, a
time constant, and near its trip point the comparator's first stage takes
tens of ns. The bench shortens the wait and checks each step:

1. It waits 5 ns after the code change for the oscillator and the output pole.
2. It sets each average, through a bench fixture of two switches that the
   bench adds to its copy of the detector, to where no current would flow into
   it: output + RL/RA (output - average), from the means over four periods.
   After 2 ns it measures what the current into the averages still implies
   (``left``). The averaged difference then moves monotonically by ``left``,
   so the level is final for the average when that move is away from the
   comparator's trip point (``margin`` positive), or smaller than 0.25 mV;
   otherwise it sets the averages again, at most six times.
3. It takes the comparator's level once the output is within 10% of a rail
   and its first stage moves away from its switching level, has all but
   stopped (0.5 mV/ns), or cannot reach that level at its present rate within
   20 ns with 20 mV to spare. The switching level is the first stage's
   voltage at the output's toggles during the search, or before the first
   toggle the mirror's diode node with 100 mV to spare.
4. A level still unresolved 20 ns after the averages have settled belongs to
   a trial within a hair of the trip point. The bench takes it from where the
   first stage heads and counts it in ``unresolved_decisions``; such a
   decision can move its pass by one code. The same holds for an average
   still creeping toward the trip point after its six settings: sample 5 at
   ss crept by 0.34 mV against the 0.25 mV allowed for 60 checks, 5 mV from
   the trip point, and stopped the run with no decision until this rule
   took it.

Since one comparator takes every decision, its trip point lies between the
greatest settled difference of a low decision and the least of a high one;
the bench prints both (``trip_above_mv``, ``trip_below_mv``) and fails if
they cross.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``frequency_ghz``
     - oscillator frequency after the trim
   * - ``iq_raw_deg``
     - error at code 16 with swap low, before the trim
   * - ``trim_first``, ``trim_second``, ``trim_code``, ``trim_limit``
     - codes of both passes, the trimmed code, and whether a pass ended at 0 or 31
   * - ``iq_trimmed_deg``, ``iq_err_deg``
     - error after the trim, signed and its magnitude
   * - ``duty_i_pct``, ``duty_q_pct``, ``duty_min_pct``, ``duty_max_pct``
     - duty of I and Q, and the least and greatest of the four phases
   * - ``first_trialN_*``, ``second_trialN_*``
     - each decision, N = 0 for the MSB: code, level, settled difference
       (``settled_mv``), ``left_mv``, ``margin_mv``, settings of the averages,
       comparator output and first-stage rate, length of the trial
   * - ``trip_above_mv``, ``trip_below_mv``, ``unresolved_decisions``
     - the comparator's trip point lies between the two; decisions taken from
       the first stage's heading
   * - ``port_skew_measured_ps``, ``iq_detector_off_deg``, ``detector_off_move_deg``
     - review cases only

Results
-------

The trim in use has units of 0.8 by 0.3 um on both tanks, driven by the code
on I and by its inverse on Q (attempt 2 below). Runs of ``signoff sim
signoff/cobquad.toml iq --corner tt,ss,ff -j 5`` on 2026-12-21, schematic,
six mismatch samples at each corner (sample N has seed N), five runs at once
beside three loop runs. Sample 5 at ss is a rerun of the same deck and seed
after the fix of the creeping average below; its first run stopped without
a decision. The error is signed, positive when Q lags by more than 90 deg;
``iq_error`` judges its magnitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - GHz
     - Before trim, deg
     - Codes: first, second, trimmed
     - After trim, deg
     - Duty, least and greatest, %
     - Unresolved
     - CPU, min
   * - tt
     - 1
     - 3.976
     - -6.71
     - 22, 17, 20
     - -1.02
     - 49.88, 50.12
     - 0
     - 2.72
   * - tt
     - 2
     - 3.968
     - +9.14
     - 12, 6, 9
     - -0.47
     - 49.88, 50.12
     - 0
     - 2.98
   * - tt
     - 3
     - 3.961
     - -2.74
     - 22, 13, 18
     - -0.33
     - 49.80, 50.20
     - 0
     - 3.03
   * - tt
     - 4
     - 3.981
     - +2.48
     - 17, 10, 14
     - -0.46
     - 49.72, 50.28
     - 2
     - 3.98
   * - tt
     - 5
     - 3.972
     - +17.80
     - 6, 2, 4
     - -0.23
     - 49.96, 50.04
     - 0
     - 3.11
   * - tt
     - 6
     - 3.974
     - -9.80
     - 25, 19, 22
     - -0.90
     - 49.92, 50.08
     - 0
     - 3.46
   * - ss
     - 1
     - 4.003
     - -7.55
     - 22, 17, 20
     - -0.51
     - 49.88, 50.12
     - 0
     - 2.99
   * - ss
     - 2
     - 3.995
     - +8.77
     - 13, 8, 11
     - +0.23
     - 49.89, 50.11
     - 0
     - 2.93
   * - ss
     - 3
     - 3.991
     - -2.37
     - 20, 13, 17
     - -0.80
     - 49.79, 50.21
     - 0
     - 3.03
   * - ss
     - 4
     - 4.007
     - +2.60
     - 17, 11, 14
     - -1.05
     - 49.73, 50.27
     - 0
     - 2.85
   * - ss
     - 5
     - 4.000
     - +19.06
     - 7, 4, 6
     - +0.65
     - 49.96, 50.04
     - 2
     - 4.29
   * - ss
     - 6
     - 4.001
     - -9.18
     - 23, 17, 20
     - -1.88
     - 49.92, 50.08
     - 0
     - 2.94
   * - ff
     - 1
     - 3.981
     - -6.08
     - 23, 17, 20
     - -0.99
     - 49.89, 50.11
     - 0
     - 2.01
   * - ff
     - 2
     - 3.972
     - +9.62
     - 11, 4, 8
     - -0.11
     - 49.88, 50.12
     - 0
     - 2.22
   * - ff
     - 3
     - 3.964
     - -2.60
     - 22, 13, 18
     - -0.57
     - 49.79, 50.21
     - 0
     - 2.12
   * - ff
     - 4
     - 3.986
     - +2.62
     - 16, 10, 13
     - -1.34
     - 49.71, 50.29
     - 0
     - 1.85
   * - ff
     - 5
     - 3.975
     - +17.42
     - 6, 1, 4
     - +1.10
     - 49.96, 50.04
     - 0
     - 2.03
   * - ff
     - 6
     - 3.978
     - -10.09
     - 26, 20, 23
     - -0.71
     - 49.92, 50.08
     - 0
     - 1.54

The duty of every phase lies within 49.71 to 50.29%, so ``duty_low`` and
``duty_high`` are met. ``iq_error`` holds at 17 of the 18 runs and is missed
at sample 6 at ss, -1.88 deg; no pass ends at code 0 or 31. The errors
after the trim sit at -0.52 deg on average (-1.88 to +1.10): the search's
two passes each end up to one code below their crossing, so the mean code
lies up to one step below the one that would null the error.

The error before the trim spans -10.1 to +19.1 deg, and it comes from the
oscillator itself: in a 14 ns run of the same deck at code 16 (tt, samples 5
and 6, first trim) the error between the tanks was +18.0 and -11.0 deg and
at the phase buffers +17.05 and -10.52 deg, so the buffers add less than
1 deg. The same seed gives nearly the same error at every corner.

Attempts
--------

The first trim had units of 0.65 by 0.3 um on the I tank against a fixed
load at code 16 on Q, about 0.5 deg a step and 16 deg in all. Each attempt
below ran all eighteen samples (runs of 2026-12-21, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Trim
     - Error before trim, deg
     - Worst error after trim, deg
     - Runs over 1.5 deg
     - Passes at a limit
   * - first design
     - I tank only, 0.65 um units, about 0.5 deg a step
     - -10.8 to +18.2
     - 7.26 (ff, sample 5)
     - 11 of 18
     - 11
   * - 1
     - both tanks, code on I and its inverse on Q, 1.0 um units, about
       1.7 deg a step
     - -9.8 to +19.0
     - 2.28 (ss, sample 6)
     - 5 of 18
     - 0
   * - 2 (in use)
     - as 1, 0.8 um units, about 1.4 deg a step
     - -10.1 to +19.1
     - 1.88 (ss, sample 6)
     - 1 of 18
     - 0
   * - 3
     - as 1, 0.7 um units, about 1.2 deg a step
     - -10.2 to +19.1
     - 1.79 (tt, sample 1)
     - 2 of 18
     - 2 (tt and ff, sample 5)

The differential drive doubles the range for the same capacitance and keeps
the tanks' total load the same at every code. The residual after the trim is
up to one step from the passes' truncation, plus about 0.5 deg that the two
passes do not cancel (ss, sample 6: 1.88 deg at 1.4 deg a step). Five bits
cannot give both the range these samples need, about +/-22 deg with the
detector's offset of about 3 deg a pass, and a step under 1 deg. Attempt 3's
finer step helps some samples and puts two passes at a limit; attempt 2
stays in use, as it reaches every sample with codes to spare. A sixth trim
bit, or a tank pair less sensitive to mismatch, is what would meet the limit.

Review cases
------------

Both cases ran on the trim in use at tt with no mismatch on 2026-12-21,
schematic, beside the same run without them (``signoff sim
signoff/cobquad.toml iq --corner tt --samples 0``, adding ``--at
port_skew_ps=5`` or ``--at detector_off=1``).

.. list-table::
   :header-rows: 1

   * - Case
     - Before trim, deg
     - Codes: first, second, trimmed
     - After trim, deg
     - Move, deg
     - Bar
   * - none
     - +0.59
     - 18, 12, 15
     - -0.81
     -
     -
   * - port A delayed by 4.97 ps (``port_skew_ps=5``, 328 ohm a line)
     - +0.75
     - 21, 9, 15
     - -0.66
     - +0.15
     - must not move
   * - detector off after the trim (``detector_off=1``)
     - +0.59
     - 18, 12, 15
     - -0.76
     - +0.05
     - at most 0.2

The delay sits in series with port A's coupling capacitors, after the port
exchange, so it skews the Gilbert cell's ports and not the lines; the bench
measures it at the port. It moves the two passes apart by six codes and
leaves their mean at 15: the skew cancels. The error after the trim moves by
+0.15 deg, as the error before the trim does (+0.16 deg at code 16): the
added resistance isolates part of port A's load from the I line. On the first
trim the same case gave codes 31, 0 and 16 and the same +0.15 deg move.

With ``detector_off=1`` the bench shorts the detector's bias input to ground
after the trim, which turns off its tails and comparator, and measures again:
the error moves by +0.05 deg.

Cost
----

A run simulates 100 to 180 ns: about 10 ns of start-up, 7 to 40 ns a
trial (the longest when the comparator sits near its trip point), and 8 to
10 ns after the trim. In the fifth whole CI run of 2026-12-21 the eighteen
runs took 63.5 CPU minutes, 2.75 to 4.72 a run (every run is one ngspice
thread, beside the other benches). The bench entry allows 10 minutes a run,
twice the slowest run seen. That run's figures equal the results above.
