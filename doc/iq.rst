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
sources: the band, the seven trim bits t6..t0, and swap.

The trim switches gate capacitance on both tanks: the code on the I tank,
its inverse on Q, so a higher code raises I's resonance and lowers Q's.
Bits 2 to 6 are 1, 2, 4, 8 and 16 units of 0.8 by 0.3 um; bit 1 is half a
unit and bit 0 a quarter. The range is the five-bit trim's, in quarter-unit
steps, and at code 64 bits 2 to 6 stand as that trim's code 16 did; the
fractional bits add three quarters of a unit to I. The vco bench gives the
bands from 3.587 to 4.472 GHz at tt, 3.407 to 4.266 at ss and 3.776 to 4.651
at ff, against 3.588 to 4.474, 3.408 to 4.268 and 3.777 to 4.653 on the
five-bit trim in the whole CI runs of 2026-12-21 (``signoff sim
signoff/cobquad.toml vco --corner tt -j 1``, and at ss and ff, on 2026-12-22,
schematic); overlap and swing are as before within 0.1%.

.. list-table::
   :header-rows: 1

   * - Bit
     - Gate, um
     - Switched capacitance, units at tt, ss, ff
   * - t6..t2
     - 0.8 x 0.3, m = 16, 8, 4, 2, 1
     - 1 (1.27 fF at tt)
   * - t1
     - 0.42 x 0.28
     - 0.50, 0.49, 0.51
   * - t0
     - 0.42 x 0.165
     - 0.25, 0.24, 0.26

The switched capacitance is a device's fundamental gate current with the
tank's swing on its gate at 4 GHz (1.10 V common, 0.54 V peak at tt), its
channel at vss less at vdd, in an ngspice run of the bare devices at each
corner on 2026-12-22 (the kit's models, outside signoff).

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
lags by more than a quarter period. It is taken at the rising crossings and
again at the falling ones; the two differ by the duty difference of I and Q,
3.6 deg for each percent, and a quarter-rate serializer times on both, so
``iq_err_deg`` is the larger of the two in magnitude. Each phase's duty is the
share of its period that the differential output spends high; the inverted
phases have the complements. Both are averaged over the whole cycles of an 8-cycle window, and
a window counts once two windows in a row agree within 0.02 deg
(``cobquad/iq_measure.py``).

A higher trim code delays Q against I, so the comparator is high with swap low
when Q lags by more than 90 deg, and a pass keeps a trial bit on a low level.

Trim search
-----------

The search is the sequencer's (``cobquad/iq_search.py``). Each pass searches
the six upper bits with t0 held low: from code 0, six trials from the MSB,
each the code so far with the next bit set, kept when the comparator gives
the pass's keep level (low with swap low, high with swap high). The first
trial is code 64, and a pass ends at an even code. The second pass runs with
swap high. A pass that ends at c has its crossing between c and c + 2, so the
trim in use is (first + second) / 2 + 1, midway between the two crossings'
centres; t0 carries the half step when the sum is odd. The code before the
trim is 64. A test drives ``rtl/sequencer.sv`` through to its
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
4. A level still unresolved 100 ns after the averages have settled belongs to
   a trial within a hair of the trip point. The bench takes it from where the
   first stage heads and counts it in ``unresolved_decisions``; such a
   decision can move its pass by one code. The wait was 20 ns on the
   five-bit trim; at a quarter-unit step, about 3.5 mV a code at the
   averages, a trial can settle within a mV of the trip point, where the
   first stage still drifts after 20 ns, and its heading there called one
   level low that read high 50 ns into the trial (tt, sample 4, code 44 of
   the second pass). The same holds for an average
   still creeping toward the trip point after its six settings: sample 5 at
   ss on the five-bit trim crept by 0.34 mV against the 0.25 mV allowed, 5
   mV from the trip point, and stopped the run with no decision until this
   rule took it.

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
   * - ``iq_raw_deg``, ``iq_raw_falling_deg``
     - error at code 64 with swap low, before the trim, at the rising and
       the falling crossings
   * - ``trim_first``, ``trim_second``, ``trim_code``, ``trim_limit``
     - the passes' end codes, the trimmed code, and whether a pass ended at
       0 or 126
   * - ``iq_trimmed_deg``, ``iq_trimmed_falling_deg``, ``iq_err_deg``
     - error after the trim at the rising and the falling crossings, signed,
       and the larger magnitude of the two
   * - ``duty_i_pct``, ``duty_q_pct``, ``duty_min_pct``, ``duty_max_pct``
     - duty of I and Q, and the least and greatest of the four phases
   * - ``first_trialN_*``, ``second_trialN_*``
     - each decision, N = 0 (t6) to 5 (t1): code, level, settled difference
       (``settled_mv``), ``left_mv``, ``margin_mv``, settings of the averages,
       comparator output and first-stage rate, length of the trial, and
       whether the level was read (``resolved`` 1) or taken from the first
       stage's heading
   * - ``trip_above_mv``, ``trip_below_mv``, ``unresolved_decisions``
     - the comparator's trip point lies between the two; decisions taken from
       the first stage's heading
   * - ``port_skew_measured_ps``, ``iq_detector_off_deg``, ``detector_off_move_deg``
     - review cases only

Results
-------

The trim in use has seven bits on both tanks, driven by the code on I and by
its inverse on Q (attempt 4 below), with the detector of attempt 2. Runs of
``signoff sim signoff/cobquad.toml iq --corner tt,ss,ff -j 4 --out
/tmp/runs/me/final-iq`` on 2026-12-22, schematic, six mismatch samples at
each corner (sample N has seed N), four runs at once beside four runs at the
crossings. The errors are signed, positive when Q lags by more than 90 deg;
``iq_error`` judges the larger magnitude of the rising and falling errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - GHz
     - Before trim, deg
     - Codes: first, second, trimmed
     - After trim, rising, deg
     - After trim, falling, deg
     - Duty, least and greatest, %
     - Unresolved
     - CPU, min
   * - tt
     - 1
     - 3.975
     - -7.59
     - 88, 76, 83
     - -0.83
     - -0.01
     - 49.62, 50.38
     - 0
     - 1.15
   * - tt
     - 2
     - 3.966
     - +9.16
     - 48, 28, 39
     - +0.45
     - +0.13
     - 49.86, 50.14
     - 0
     - 1.41
   * - tt
     - 3
     - 3.960
     - -2.10
     - 94, 48, 72
     - +0.28
     - -0.33
     - 49.88, 50.12
     - 0
     - 1.28
   * - tt
     - 4
     - 3.980
     - +3.16
     - 68, 44, 57
     - +0.70
     - -0.43
     - 49.72, 50.28
     - 0
     - 1.60
   * - tt
     - 5
     - 3.970
     - +16.79
     - 36, 2, 20
     - +0.44
     - +0.47
     - 49.79, 50.21
     - 0
     - 1.31
   * - tt
     - 6
     - 3.973
     - -9.39
     - 108, 74, 92
     - +0.99
     - -0.88
     - 49.71, 50.29
     - 0
     - 1.30
   * - ss
     - 1
     - 4.002
     - -8.65
     - 86, 76, 82
     - -0.75
     - +0.10
     - 49.63, 50.37
     - 0
     - 1.28
   * - ss
     - 2
     - 3.994
     - +8.69
     - 54, 36, 46
     - +0.78
     - +0.44
     - 49.85, 50.15
     - 0
     - 1.25
   * - ss
     - 3
     - 3.989
     - -1.96
     - 88, 46, 68
     - -0.38
     - -0.98
     - 49.87, 50.13
     - 0
     - 1.29
   * - ss
     - 4
     - 4.006
     - +3.14
     - 68, 46, 58
     - +0.55
     - -0.57
     - 49.73, 50.27
     - 0
     - 1.58
   * - ss
     - 5
     - 3.999
     - +17.92
     - 40, 10, 26
     - +0.60
     - +0.59
     - 49.80, 50.20
     - 0
     - 1.33
   * - ss
     - 6
     - 4.000
     - -8.95
     - 98, 70, 85
     - +0.51
     - -1.30
     - 49.71, 50.29
     - 0
     - 1.34
   * - ff
     - 1
     - 3.980
     - -6.86
     - 90, 76, 84
     - -0.47
     - +0.31
     - 49.61, 50.39
     - 0
     - 1.04
   * - ff
     - 2
     - 3.970
     - +9.63
     - 44, 22, 34
     - +0.41
     - +0.11
     - 49.87, 50.13
     - 0
     - 0.91
   * - ff
     - 3
     - 3.963
     - -1.91
     - 96, 48, 73
     - +0.39
     - -0.23
     - 49.88, 50.12
     - 0
     - 1.14
   * - ff
     - 4
     - 3.985
     - +3.39
     - 66, 44, 56
     - +0.81
     - -0.36
     - 49.71, 50.29
     - 0
     - 1.10
   * - ff
     - 5
     - 3.973
     - +16.46
     - 32, 0, 17
     - +0.63
     - +0.74
     - 49.78, 50.22
     - 0
     - 1.11
   * - ff
     - 6
     - 3.977
     - -9.60
     - 112, 80, 97
     - +1.46
     - -0.43
     - 49.70, 50.30
     - 0
     - 0.84

``iq_error`` holds at all 18 runs: the worst error after the trim is +1.46
deg (ff, sample 6, at the rising crossings). The rising errors lie between
-0.83 and +1.46 deg and the falling ones between -1.30 and +0.74. The duty of
every phase lies within 49.61 to 50.39%, so ``duty_low`` and ``duty_high``
are met. One pass ends at a limit: the second pass of sample 5 at ff ends at
code 0, and the trim there still gives +0.63 deg. No decision was taken from
the comparator's heading. The eighteen runs took 22.3 CPU minutes, 0.84 to
1.60 a run. The rising errors and the codes equal those of the trim's own
runs before the falling error was printed (``/tmp/runs/trim/iq2``).

Another draw of ten samples at ss (``--samples 10 --seed 101``, same day,
rising error only) gave a worst of 1.10 deg; from its waveforms the falling
errors reach -1.30 deg (sample 7), all within 1.5 deg.

The step near code 64 is 0.33 deg a code at tt: in a sweep of codes 56 to
72 with swap low (tt, no mismatch, schematic, the bench's deck run outside
signoff on 2026-12-22) each code moved the error by 0.30 to 0.35 deg, the
least at the step from 63 to 64. Over the runs above, the error after the
trim against the error before gives 0.36 deg a code at tt, 0.45 at ss and
0.33 at ff, a least-squares fit over codes 17 to 97.

What remains after the trim is the detector's: with each pass's crossing
interpolated between its trials at the comparator's trip point, and the true
null on the line through the errors before and after the trim, the mean of
the two crossings lies between -0.77 and +1.41 deg from the null, +0.32 on
average. At sample 6 at ff that residual is +1.41 of the +1.46 deg; the
trimmed code's own rounding adds +0.05 deg.

Most of that residual is the duty difference between I and Q. The Gilbert
cell nulls the midpoint of the rising and falling crossings, so the rising
and falling errors after the trim split about their mean by half the duty
difference, 1.8 deg for each percent: at sample 6 at ff, +1.46 and -0.43
deg about a mean of +0.52, and at sample 6 at ss +0.51 and -1.30 about
-0.39. The means of the two errors lie within -0.68 and +0.69 deg over the
eighteen runs. The detector cannot see the split, so only phase buffers
whose I and Q duties match better, or a detector that times single
crossings, would take it out.

The seeds are those of the five-bit runs, but the samples differ. Without
mismatch, code 64 loads I by three quarters of a unit more than code 16 did,
which moves the error before the trim by -0.52 deg (+0.07 against +0.59,
review cases below); over the six samples at tt it moved by -1.01 to +0.68
deg, so the draw itself changed, the detector's with it.

Attempts
--------

The first trim had units of 0.65 by 0.3 um on the I tank against a fixed
load at code 16 on Q, about 0.5 deg a step and 16 deg in all. Each attempt
below ran all eighteen samples (runs of 2026-12-21, schematic; attempt 4 on
2026-12-22).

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
   * - 2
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
   * - 4: seven bits, two fractional units, six-bit passes and the midpoint
       code (in use)
     - as 2 on bits 2 to 6, with half and quarter units as bits 1 and 0,
       about 0.36 deg a step at tt
     - -9.6 to +17.9
     - 1.46 (ff, sample 6)
     - 0 of 18
     - 1 (ff, sample 5)

The differential drive doubles the range for the same capacitance and keeps
the tanks' total load the same at every code. The residual after the trim is
up to one step from the passes' truncation, plus about 0.5 deg that the two
passes do not cancel (ss, sample 6: 1.88 deg at 1.4 deg a step). Five bits
cannot give both the range these samples need, about +/-22 deg with the
detector's offset of about 3 deg a pass, and a step under 1 deg. Attempt 3's
finer step helps some samples and puts two passes at a limit; attempt 2
stays in use, as it reaches every sample with codes to spare. A sixth trim
bit, or a tank pair less sensitive to mismatch, is what would meet the limit.

Attempt 4 keeps attempt 2's range and cuts its step by four. Its passes
search the six upper bits and the trim sits midway between their crossings,
so the passes' truncation no longer biases the code; what remains is the
detector's residual, up to 1.41 deg (Results). One pass ends at code 0
(ff, sample 5), with the trim there at +0.63 deg. Attempts 1 to 4 judged the
rising error only; on attempt 4's runs the falling error reaches -1.30 deg
and the worst of the two is still the rising +1.46.

The detector was tried beside the trim, aiming at a residual of 0.5 deg
(runs of 2026-12-22, schematic, CI's samples). Its attempts, each on the
detector alone first:

.. list-table::
   :header-rows: 1

   * - Detector attempt
     - Change
     - Result
   * - 1
     - a 600 uA CML limiter on each port after the exchange
     - no gain: driven by the ss runs' own line waveforms without mismatch
       it missed by -0.49, -1.02 and -1.67 deg at samples 1, 3 and 6,
       against -0.51, -1.06 and -1.47 for the detector in use; 1.52 mA, and
       the lines' load moved 0.71 ps between the swap states; dropped
   * - 2
     - exchange switches of 16 um instead of 4, the dummies as before
     - the real error moved by -0.74 to -1.17 deg between the swap states
       (port B with its dummy now loaded more than port A); stopped after
       nine runs
   * - 3
     - as 2, with gateless dummies of 3.5 to 3.8 um
     - on the five-bit trim the residual fell from -1.26 to -1.02 deg at
       worst and from 0.54 to 0.45 rms; each line's load rose from 27 to 65
       fF, and the error moved by up to 0.39 deg between the states at ff.
       With attempt 4's trim (``/tmp/runs/me/combo-iq``) the worst error
       after trim rose to 1.70 deg (ff, sample 6), over the limit; not kept

The detector in use is the one before these attempts. Its ``qed`` bench now
drives it with lines like the phase buffers' (1.48 V, 0.275 V a side, the
clipped halves' second harmonic, through 220 ohm), on which it shows 3.4 deg
of offset a pass at tt and 4.4 at ss without mismatch, as the iq runs do; the
sine lines used before showed about 0.3.

Review cases
------------

Both cases ran on the trim in use at tt with no mismatch on 2026-12-22,
schematic, beside the same run without them (``signoff sim
signoff/cobquad.toml iq --corner tt --samples 0 -j 1``, adding ``--at
port_skew_ps=5`` or ``--at detector_off=1``, each into its own folder).

.. list-table::
   :header-rows: 1

   * - Case
     - Before trim, deg
     - Codes: first, second, trimmed
     - After trim, deg
     - Move, deg
     - Bar
   * - none
     - +0.07
     - 76, 50, 64
     - +0.04
     -
     -
   * - port A delayed by 4.97 ps (``port_skew_ps=5``, 328 ohm a line)
     - +0.23
     - 88, 38, 64
     - +0.20
     - +0.16
     - must not move
   * - detector off after the trim (``detector_off=1``)
     - +0.07
     - 76, 50, 64
     - +0.09
     - +0.05
     - at most 0.2

The delay sits in series with port A's coupling capacitors, after the port
exchange, so it skews the Gilbert cell's ports and not the lines; the bench
measures it at the port. It moves the two passes apart by 24 codes and
leaves their mean at 64: the skew cancels. The error after the trim moves by
+0.16 deg, as the error before the trim does (+0.16 deg at code 64): the
added resistance isolates part of port A's load from the I line. On the
five-bit trim (attempt 2) the same case gave codes 21, 9 and 15 and a +0.15
deg move, and on the first trim 31, 0 and 16 and +0.15 deg.

With ``detector_off=1`` the bench shorts the detector's bias input to ground
after the trim, which turns off its tails and comparator, and measures again:
the error moves by +0.05 deg, as on the five-bit trim.

Cost
----

A run simulates 127 to 242 ns: 10 to 20 ns of start-up, 2 to 65 ns a trial
for twelve trials (the longest when the comparator sits near its trip
point), and the windows after the trim. The eighteen runs of the results
above took 22.3 CPU minutes, 0.84 to 1.60 a run, four at once beside four
runs at the crossings. On the five-bit trim, in the fifth whole CI run of 2026-12-21 beside
the other benches, they took 63.5 CPU minutes, 2.75 to 4.72 a run. The bench
entry allows 10 minutes a run, twice the slowest run seen.
