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
sources: the band, the eight trim bits t7..t0, and swap.

The trim switches gate capacitance on both tanks: the code on the I tank,
its inverse on Q, so a higher code raises I's resonance and lowers Q's.
Bits 2 to 7 are 1, 2, 4, 8, 16 and 32 units of 0.8 by 0.3 um; bit 1 is half a
unit and bit 0 a quarter, so the code runs in quarter-unit steps from 0 to
255 and the tanks match between codes 127 and 128. At code 128 each tank
carries about one band step of trim capacitance. The vco bench gives the
bands from 3.555 to 4.412 GHz at tt, 3.380 to 4.215 at ss and 3.737 to 4.581
at ff (``signoff sim signoff/cobquad.toml vco --corner tt -j 1``, and at ss
and ff, on 2026-12-23, schematic).

.. list-table::
   :header-rows: 1

   * - Bit
     - Gate, um
     - Switched capacitance, units at tt, ss, ff
   * - t7..t2
     - 0.8 x 0.3, m = 32, 16, 8, 4, 2, 1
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
     - 6
     - 0.9 V
     - the band whose tuning curve passes nearest 4.0 GHz at the middle of the
       tuning window; the bench prints the frequency it ran at
   * - ss
     - 1
     - 0.9 V
     - as at tt
   * - ff
     - 11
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
the seven upper bits with t0 held low: from code 0, seven trials from the MSB,
each the code so far with the next bit set, kept when the comparator gives
the pass's keep level (low with swap low, high with swap high). The first
trial is code 128, and a pass ends at an even code. The second pass runs with
swap high. A pass that ends at c has its crossing between c and c + 2, so the
trim in use is (first + second) / 2 + 1, midway between the two crossings'
centres; t0 carries the half step when the sum is odd. The code before the
trim is 128. A test drives ``rtl/sequencer.sv`` through to its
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
     - error at code 128 with swap low, before the trim, at the rising and
       the falling crossings
   * - ``trim_first``, ``trim_second``, ``trim_code``, ``trim_limit``,
       ``trim_passes_at_limit``
     - the passes' end codes, the trimmed code, whether a pass ended at 0 or
       254, and how many did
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

The trim in use has eight bits on both tanks, driven by the code on I and
by its inverse on Q (attempt 5 below). CI runs six mismatch samples at each
corner (sample N has seed N). ``make iq-draws`` runs the same bench on
another draw, 20 samples a corner from seed 3005, through
``crossings/iq_draws.toml``, which CI does not run; its rows hold the
specification's limit after trim on every sample and count the passes that
end at code 0 or 254. The draw was chosen from a screen of the error before
trim at tt over 240 samples (seeds 2000 and 3001 to 3008, the bench stopped
after its first window): seed 3005 holds its largest error, sample 13 at
+19.6 deg on the seven-bit trim.

The draw on 2026-12-23 (``signoff sim crossings/iq_draws.toml iq --corner
tt,ss,ff --seed 3005 -j 8``, schematic; tt samples 1 and 2 and ss sample 12
ran again with ``--samples 2`` at tt and ``--samples 12`` at ss, as their
first runs stopped at the time limit with more jobs than cores). The errors
are signed, positive when Q lags by more than 90 deg; the worst is the
larger magnitude of the rising and falling errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before trim, deg
     - Trimmed codes
     - Passes apart, codes
     - After trim, rising / falling, deg
     - Worst after trim, deg
     - Runs over 1.5 deg
     - Passes at a limit
     - Duty, least and greatest, %
   * - tt
     - -14.17 to +18.31
     - 68 to 165
     - 6 to 40
     - -1.57 to +0.61 / -1.07 to +1.01
     - 1.57 (sample 20)
     - 1 of 20
     - 0
     - 49.57, 50.43
   * - ss
     - -13.01 to +15.62
     - 89 to 155
     - 8 to 38
     - -1.49 to +0.76 / -1.30 to +1.20
     - 1.49 (sample 15)
     - 0 of 20
     - 0
     - 49.57, 50.43
   * - ff
     - -15.14 to +20.75
     - 48 to 175
     - 4 to 40
     - -1.14 to +1.11 / -0.79 to +1.35
     - 1.35 (sample 15)
     - 0 of 20
     - 0
     - 49.55, 50.45

No pass of the sixty ends at a limit. Sample 13, the largest error before
trim (+18.3, +15.6 and +20.8 deg at tt, ss and ff), ends at 0.83, 0.70 and
0.94 deg. One run misses the specification's 1.5 deg: sample 20 at tt,
-1.57 deg at the rising crossings and +0.25 at the falling ones (listed in
``signoff/pending``). Its passes end at 170 and 158; their crossings,
interpolated between the last trials at the comparator's trip point, lie
near 170.9 and 159.4, so the trimmed code 165 sits on their midpoint and
rounding adds nothing. The miss is the detector's residual, -0.66 deg at
the mean of the rising and falling errors, plus half the I/Q duty split,
0.91 deg. One decision of the sixty was taken from the comparator's heading
(ss, sample 20).

CI's six samples a corner, in the thirteenth whole CI run (2026-12-23, on
6df76ef, schematic), give -10.34 to +18.11 deg before trim, trimmed codes 79
to 161, no pass at a limit, a worst of 1.31 deg after trim (ss, sample 2),
and duties within 49.70 and 50.30%; the eighteen runs took 77.5 CPU minutes,
3.16 to 5.34 a run.

Over the draw, the error after the trim against the error before gives
0.33 deg a code at tt, 0.42 at ss and 0.28 at ff, a least-squares fit over
trimmed codes 48 to 175. The tanks' own mismatch spreads the error before
trim by 6.5 deg rms at tt (the screen above), and the detector's offset
moves each pass's flip up to 20 codes from the null on the draw, about 6.6
deg at tt, so a sample at three sigma needs about +/-26 deg at tt; the
eight bits reach about +/-42 deg at tt, +/-54 at ss and +/-36 at ff.

What remains after the trim is the detector's. The Gilbert cell nulls the
midpoint of the rising and falling crossings, so the rising and falling
errors after the trim split about their mean by half the duty difference
between I and Q, 1.8 deg for each percent, up to 1.04 deg on the draw (ss).
The means of the two errors, the detector's residual with the trimmed
code's rounding, lie within -0.67 and +0.49 deg at tt, -1.29 and +0.92 at ss
and -0.39 and +0.56 at ff. The detector cannot see the split, so only phase
buffers whose I and Q duties match better, or a detector that times single
crossings, would take it out.

Both parts were traced on sample 20 at tt, the draw's one miss, by running it
again with the kit's mismatch taken off one block or device group at a time
(the bench run outside signoff on signoff's header and cells, each chosen
instance given ``mult=1e8``, which in the kit's models scales only the
mismatch term; runs of 2026-12-23, schematic):

.. list-table::
   :header-rows: 1

   * - Mismatch taken off
     - Trimmed code
     - After trim, rising / falling, deg
     - Duty I / Q, %
   * - none (the draw's run)
     - 165
     - -1.57 / +0.25
     - 49.85 / 50.35
   * - both phase buffers
     - 165
     - -0.72 / -0.71
     - 50.00 / 50.00
   * - their input pairs only
     - 165
     - -0.95 / -0.38
     - 49.96 / 50.11
   * - their loads only
     - 165
     - -1.30 / -0.04
     - 49.90 / 50.25
   * - the detector, or its exchange switches, Gilbert cell or comparator
       alone
     - 166
     - -1.24 / +0.58
     - 49.85 / 50.35
   * - the tanks, banks and trim
     - 128
     - -1.24 / +0.79
     - 49.81 / 50.38

The duty split is the phase buffers' alone, about two thirds from their input
pairs and a third from their loads. The mean moves by one code when any part
of the detector loses its mismatch, so the detector's own mismatch gives
about half of the -0.66 deg. At ss sample 15 of the same draw on a changed
buffer (a failed attempt, Failures), taking the mismatch off the buffers'
tail mirrors or off their loads moves both passes by two codes and leaves the
code of zero error where it was: the detector reads an imbalance of the I and
Q lines' swings as phase, about 0.8 deg there.

The swings differ because the replica's 0.5 um input device runs at 100
uA/um with its gate at the input's common mode: its source sits at 0.11 to
0.18 V and the replica's tail device works in triode, so over 12 draws of a
lone buffer at ss (a deck of its own outside signoff, 25 uA into ib, vswing
ideal, a 4 GHz sine of 0.54 V a side) the tail current spreads from 2.29 to
3.08 mA.

Attempts
--------

The first trim had units of 0.65 by 0.3 um on the I tank against a fixed
load at code 16 on Q, about 0.5 deg a step and 16 deg in all. Each attempt
below ran all eighteen samples (runs of 2026-12-21, schematic; attempt 4 on
2026-12-22; attempt 5 in the thirteenth whole CI run, 2026-12-23).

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
       code
     - as 2 on bits 2 to 6, with half and quarter units as bits 1 and 0,
       about 0.36 deg a step at tt
     - -9.6 to +17.9
     - 1.46 (ff, sample 6)
     - 0 of 18
     - 1 (ff, sample 5)
   * - 5: eight bits, seven-bit passes (in use)
     - as 4, with a bit 7 of 32 units
     - -10.3 to +18.1
     - 1.31 (ss, sample 2)
     - 0 of 18
     - 0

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

Attempt 4 met the limit on CI's samples, but not on the draw from seed 3005
(``make iq-draws``, runs of 2026-12-23, schematic), where the passes of its
largest errors before trim flipped beyond the codes. Attempt 5 doubles the
range at the same step with an eighth bit:

.. list-table::
   :header-rows: 1

   * - Attempt, draw of seed 3005
     - Error before trim, deg
     - Worst error after trim, deg
     - Runs over 1.5 deg
     - Passes at a limit
   * - 4
     - -13.6 to +21.8 (58 runs)
     - 5.39 (ff, sample 13)
     - 4 of 58
     - 3 (tt and ff, sample 13; ff, sample 20)
   * - 5 (in use)
     - -15.1 to +20.8 (60 runs)
     - 1.57 (tt, sample 20)
     - 1 of 60
     - 0

On attempt 4, ss samples 9 and 10 stopped at the time limit with more jobs
than cores and gave no figure; its four runs over 1.5 deg are sample 13 at
tt (2.71 deg) and ff (5.39), both with passes at a limit, and samples 7 and
20 at ss (1.71 and 1.56), with none. On attempt 5 the draw itself moves a
little, as the trim's own devices draw their mismatch: sample 13 reads +18.3
deg before trim at tt against +19.6. Its one miss, sample 20 at tt, is the
detector's residual and the duty split (Results).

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

Both cases ran on the trim in use at tt with no mismatch on 2026-12-23,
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
     - -0.05
     - 140, 114, 128
     - -0.08
     -
     -
   * - port A delayed by 4.97 ps (``port_skew_ps=5``, 328 ohm a line)
     - +0.09
     - 152, 102, 128
     - +0.09
     - +0.16
     - must not move
   * - detector off after the trim (``detector_off=1``)
     - -0.05
     - 140, 114, 128
     - -0.03
     - +0.05
     - at most 0.2

The delay sits in series with port A's coupling capacitors, after the port
exchange, so it skews the Gilbert cell's ports and not the lines; the bench
measures it at the port. It moves the two passes apart by 24 codes and
leaves their mean at 128: the skew cancels. The error after the trim moves
by +0.16 deg, as the error before the trim does (+0.15 deg at code 128): the
added resistance isolates part of port A's load from the I line.

With ``detector_off=1`` the bench shorts the detector's bias input to ground
after the trim, which turns off its tails and comparator, and measures again:
the error moves by +0.05 deg.

Cost
----

A run simulates about 130 to 250 ns: 10 to 20 ns of start-up, 2 to 65 ns a
trial for fourteen trials (the longest when the comparator sits near its
trip point), and the windows after the trim. The sixty runs of the draw
from seed 3005 took 2.88 to 6.38 CPU minutes a run, eight at once on this
machine (a 2.0 GHz virtual EPYC). The bench entry allows 13 minutes a run,
twice the slowest run seen; the limit counts wall time, so more jobs than
cores can stop a run.
