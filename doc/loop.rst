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
     - scale nearest 195 MHz/V over the band's measured gain, 0.64 to 1.0
     - the gain is counted at the mid and high presets, 0.75 and 1.05 V at 1.8 V, around the lock point; 1.0 becomes 0.82 for a lock point in the lower half of the span, where the curve runs steeper than the counts read; 1.18 is left out, as the counts fall under its edge only on a hot tank at full swing, where the detector's gain is high too

The band search holds vtune at the mid preset and the lock point then lies
within about one band step of it, 0.65 to 1.02 V over the corners, the
crossings and the reference range, on the steep part of every band's S-shaped
curve (a count read one high can keep a band up to 0.4% slow, whose lock falls
below the preset). The gain code reads the band's gain between the mid and
high presets, and where it would take code 2 it takes 1 for a lock point in
the lower half of that span (Sequencer logic, section Steps). On each point's
recorded parameters (``cobquad/parameters/``; the corners from model bench
runs of 2026-12-23, the crossings from runs of 2026-12-26, each with every
band's settled curve; schematic, detector extracted) the linear loop, with
the reference in 125 kHz steps from 121.875 to 128.125 MHz, every band the
search may keep with each count read as the integer below or above, and every
gain code of counts within two counts of their exact values and of their
exact difference, gives (model;
``tests/test_logic_checks.py`` keeps it, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Point
     - Gain codes
     - Lock point (V)
     - Bandwidth (MHz)
     - Phase margin (deg)
   * - tt
     - 0, 1
     - 0.695 to 0.909
     - 3.50 to 4.72
     - 59.0 to 60.2
   * - ss
     - 1
     - 0.664 to 0.905
     - 3.59 to 5.24
     - 59.8 to 60.7
   * - ff
     - 0
     - 0.729 to 0.921
     - 3.19 to 5.28
     - 54.2 to 58.7
   * - ff, 125 C, 1.89 V
     - 1, 2
     - 0.716 to 1.017
     - 3.54 to 5.77
     - 54.7 to 56.7
   * - ff, 125 C, 1.71 V (hot crossing)
     - 1, 2
     - 0.653 to 0.914
     - 3.91 to 5.50
     - 56.7 to 58.1
   * - ss, low passives
     - 1, 2
     - 0.645 to 0.907
     - 4.00 to 5.53
     - 55.2 to 56.7
   * - ff, high passives
     - 0
     - 0.739 to 0.948
     - 3.12 to 6.72, 11 of 65 cases over 6 (listed)
     - 61.0 to 63.1
   * - ss, -40 C (cold crossing)
     - 0
     - 0.761 to 0.914 where placed
     - 2.62 to 4.80 (listed)
     - 60.8 to 63.3

At the cold crossing bands 4 to 6 meet the target twice inside the tuning
window at 19 of the 51 references, where their curves fold, and the sweep
places no lock point there; both listed points are expected failures of the
test (``reference-range-cold``, ``reference-range-high-passives``).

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

These lock times end where the loop qualifies, at the end of step 4. The
``lock`` pin rises after the I/Q trim, fourteen trials of 64 reference cycles
(7.2 us) later on a first lock; a relock after a return to step 3 keeps the
trim and raises ``lock`` as the loop qualifies (Start-up sequencer). The
model runs steps 3 and 4 only.

Floor on vc
~~~~~~~~~~~

The frequency pump's kick through R1 is larger than the tuning range (1.5 to
2.6 V at 490 uA and above), so a long DN pulse would drive vc far below the
window and let C1 follow it down onto the fold of the band's curve. A floor
in ``fll_cp`` stops that. While DN is on, a follower from vdd into the sink's
own node takes over the sink's current as vc falls to the floor, and below
it lifts vc. Its drain is switched with DN, so on idle it holds nothing and
vc sees none of it in lock. The follower's gate sits on a pfet diode fed
from vdd: the folds come from the varactors, which are pfets, and sit higher
at cold, and the floor rises there with the pfet's threshold. The knee above
the floor is soft, set by the output switch's drop at full current. The
model bench measures the sink against vc at DC, and the model takes that
curve, stepping the knee in 50 ps steps (model bench runs of 2026-12-21 on
the floor, schematic):

.. list-table::
   :header-rows: 1

   * - Point
     - Floor, sink at zero (V)
     - Half the sink (V)
     - 90% of the sink (V)
     - Sink at the lock point
   * - tt
     - 0.427
     - 0.493
     - 0.599
     - 99.8%
   * - ss
     - 0.338
     - 0.426
     - 0.572
     - 98.7%
   * - ff
     - 0.489
     - 0.539
     - 0.624
     - 99.8%
   * - ss, -40 C, 1.71 V
     - 0.448
     - 0.502
     - 0.596
     - 99.9%
   * - ff, 125 C, 1.71 V
     - 0.358
     - 0.452
     - 0.601
     - 98.0%

The floor sits under every lock point that the band search leaves (0.65 V
and up) and keeps C1 off the cold crossing's fold (band 5 peaks at 0.60 V
there; C1 had wound down to 0.485 V). In a DN pulse train at 0.40 and 0.45 V
each pulse from the third on sinks within 80 uA of the DC curve (plain
transient decks of the cell and the bias cell at the five points).

The first floor built took its level from a tap at 3/17 of vdd and a
replica nfet, the same at every temperature (0.33 to 0.36 V), and fed its
gate from the pump's enable. A review found that its gate took 0.8 us to
charge after ``en`` rose, so the floor was missing through the wind-up, and
that its follower held the idle node above vc near the floor. Its level
also mattered more than that design allowed for. The model bench then
placed the lock on the oscillator block's curve, while the whole cell runs
1856 to 2031 ppm slower at the same vtune (whole-cell probes at the model
bench's 5 ps step at the five points and the two passive pairings). With
the reference moved 1000 and 1400 ppm up in its place, the first floor gave
1.69 and 1.98 us at the cold crossing, and raising it 0.1 V brought that
back to 1.49 us; at the hot crossing, though, a floor 0.12 V above the
first slowed lock to 3.42 us and 0.17 V above it left one start unlocked, as
the knee reached the hot lock point at 0.73 V. The floor as built rises
0.09 V from the hot to the cold crossing (0.358 to 0.448 V).

The model bench now runs that probe itself: one run of the whole cell at
the searched band and lock point, with the sampler switching and its pump
off, gives the ratio of the loaded frequency to the block's, and every
band's curve takes it. On the loaded curves the lock point moves down by 18
to 33 mV, and the five points lock within 1.74 us (model bench runs of
2026-12-21 on the floor, schematic):

.. list-table::
   :header-rows: 1

   * - Point
     - Loaded against the block (ppm)
     - Lock point (V)
     - Bandwidth (MHz)
     - Margin (deg)
     - Lock (us)
     - Relock (us, stretch)
   * - tt
     - -1938
     - 0.820
     - 4.37
     - 60.0
     - 1.74
     - 0.59
   * - ss
     - -1998
     - 0.715
     - 4.97
     - 61.3
     - 1.54
     - 0.74
   * - ff
     - -1856
     - 0.837
     - 4.68
     - 57.8
     - 1.43
     - 0.30
   * - ss, -40 C, 1.71 V
     - -1896
     - 0.850
     - 4.39
     - 63.4
     - 1.50
     - 0.42
   * - ff, 125 C, 1.71 V
     - -1944
     - 0.698
     - 5.39
     - 58.0
     - 1.38
     - 0.38
   * - ss, low passives
     - -2031
     - 0.773
     - 5.18
     - 56.5
     - 1.44
     - 0.58
   * - ff, high passives
     - -1896
     - 0.864
     - 5.72
     - 62.1
     - 1.48
     - 0.16

At the slow, cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C and 1.71 V the model's worst lock time was 10.62 us, from one
start 2% low with div32 180 deg after the reference; the start 0.84% high (the
band's reach) at 180 deg takes 3.33 us, and every other start phase 0.6 to
1.5 us. The cause is the chosen band's tuning curve, not the loop's damping.
Band 5 there peaks at 0.60 V, 0.27 V under the lock point and only 58.8 MHz
above the target, and falls again below it (4.034 GHz at 0.3 V against
4.059 GHz at 0.6 V, as measured). The frequency pump's kick through R1,
1.49 V, reaches far past that peak. When the PFD opens with a long UP, vc runs
down to 0.43 V, where the proportional path has lost its gain and then turns
it round; the oscillator runs only about 42 MHz fast on the mean, the divided
phase takes about 55 cycles to walk back from 180 deg, and C1 integrates all
that time up to the curve's peak (0.485 V, 57 MHz fast). The loop then unwinds
along the slow mode of R1 C1 (235 ns) with the divided phase about 60 deg,
inside the 90-degree flag, and R1 carrying 0.24 V: at the 116th cycle C1
still holds 16 MHz of error, which the mean frequency (8 MHz slow) hides.
The sampling loop cannot pull that in; it slips, and step 4 ran to its
1024-cycle timeout. The ringing in step 3 is this wind-up against the
curve's peak and its tail.

The linear frequency loop is alike at the five points; the cold point differs
in where its band folds (model, on each point's loop parameters from its
model bench run of 2026-12-21, block figures on the schematic with the
detector extracted; slope and damping at the lock point):

.. list-table::
   :header-rows: 1

   * - Point
     - Band, gain code
     - Lock point (V)
     - Oscillator gain (MHz/V)
     - Frequency pump (uA)
     - Pump into R1 (V)
     - Natural frequency (MHz), damping
     - R1 C1 (ns)
     - Band's peak (V), above the target (MHz)
   * - ss, -40 C, 1.71 V
     - 5, 0
     - 0.869
     - 395
     - 340
     - 1.49
     - 1.41, 1.04
     - 235
     - 0.60, 58.8
   * - ff, 125 C, 1.71 V
     - 8, 2
     - 0.731
     - 229
     - 692
     - 2.63
     - 1.72, 0.87
     - 162
     - 0.30 or lower, 85.4
   * - tt
     - 7, 0
     - 0.845
     - 315
     - 482
     - 1.97
     - 1.58, 0.97
     - 196
     - 0.30 or lower, 91.2
   * - ss
     - 3, 1
     - 0.744
     - 270
     - 508
     - 2.41
     - 1.42, 1.14
     - 254
     - 0.30 or lower, 96.5
   * - ff
     - 12, 0
     - 0.861
     - 306
     - 473
     - 1.66
     - 1.64, 0.77
     - 150
     - 0.45, 64.2

The cold pump is the weakest and the cold oscillator's gain the highest, but
their product is the other points', and a 490 uA pump there changes nothing
(10.63 us). Candidates, each run through the model bench's cases (both start
errors, eight start phases, and relock after a PFD upset on either side at
eight points of a period; worst settled time, lock / relock, in us; each on
the model before the step-4 rule below, but for the rule's own row):

.. list-table::
   :header-rows: 1

   * - Change
     - ss, -40 C
     - ff, 125 C
     - tt
     - ss
     - ff
     - Verdict
   * - none
     - 10.62 / 0.42
     - 1.45 / 0.42
     - 1.47 / 0.58
     - 1.57 / 0.76
     - 1.46 / 0.19
     -
   * - step 3 waits with the dead zone on until the flag is clear, at most
       32 cycles
     - 1.70 / 0.42
     - 1.61 / 0.42
     - 1.66 / 0.58
     - 1.78 / 0.76
     - 1.55 / 0.19
     - rejected: moves the bad start phase, 11.0 us at -0.75% and 112.5 deg
   * - step 3 at least 160 cycles
     - 1.86 / 0.42
     - 1.82 / 0.42
     - 1.86 / 0.58
     - 2.04 / 0.76
     - 1.78 / 0.19
     - rejected: lock flag 1.79 us everywhere, ss over 2 us
   * - frequency pump x 0.7
     - 3.78 / 0.22
     - 1.45 / 0.42
     - 1.58 / 0.52
     - 1.54 / 0.75
     - 2.14 / 0.18
     - rejected
   * - frequency pump scaled with the gain code
     - 2.34 / 0.22
     - 1.45 / 0.42
     - 1.51 / 0.52
     - 1.55 / 0.75
     - 3.10 / 0.18
     - rejected
   * - step 4 returns to step 3 after 16 cycles in a row with the flag set
     - 3.33 / 0.42
     - 1.45 / 0.42
     - 1.47 / 0.58
     - 1.57 / 0.76
     - 1.46 / 0.19
     - made: no cost at the other points; the cold crossing still over 2 us
   * - pump's low compliance 0.35 V
     - 1.82 / 0.42
     - 1.47 / 0.39
     - 1.47 / 0.58
     - 1.55 / 0.76
     - 1.46 / 0.19
     - meets, little margin cold
   * - pump's low compliance 0.40 V
     - 1.51 / 0.42
     - 1.42 / 0.39
     - 1.46 / 0.58
     - 1.54 / 0.76
     - 1.46 / 0.19
     - meets at 125 MHz; not over the reference range
   * - pump's low compliance 0.45 V
     - 1.51 / 0.42
     - 1.50 / 0.39
     - 1.46 / 0.58
     - 1.54 / 0.76
     - 1.46 / 0.19
     - meets
   * - pump's low compliance 0.55 V
     - 1.51 / 0.42
     - two starts never lock
     - 1.51 / 0.58
     - 1.65 / 0.76
     - 1.55 / 0.19
     - rejected: the start 2% high at ff, 125 C lies at 0.34 V
   * - floor on vc in the frequency pump, as built, with the step-4 rule
     - 1.50 / 0.42
     - 1.38 / 0.38
     - 1.74 / 0.59
     - 1.54 / 0.74
     - 1.43 / 0.30
     - made (model bench runs on the floor: its measured sink curve, and
       the curves moved by the whole cell's load)

The logic sees neither the wind-up nor its tail: the flag stays clear from
the 37th cycle of step 3, the activity latch is off there, and a count of
div64 in 32 reference cycles resolves 6%, against the 0.4% left. What it can
see is the sampling loop slipping afterwards, with the flag set on every
cycle, where the design waited out step 4's 1024-cycle timeout. Step 4 now
returns to step 3 after 16 cycles in a row with the flag set (Start-up
sequencer, step 4), since lock, which needs the flag clear, cannot come
then. That change is made in the model and the logic. It brought the cold
crossing's 10.62 us to 3.33 us and changed no other point's figure; it cuts
the slips' cost and not the wind-up.

The wind-up itself is stopped by the floor on vc (section Floor on vc), a
limit in the frequency pump that keeps C1 off the fold. It was first tried
in the model as a hard limit on both pumps at 0.35 to 0.55 V (the
compliance rows above), then built in ``fll_cp``, and the model now takes
the sink's measured curve. With the floor and the step-4 rule the model
bench gives 1.50, 1.38, 1.74, 1.54 and 1.43 us at the cold crossing, the hot
crossing, tt, ss and ff, on the loaded curves. From every start error between the band's reaches
in 0.25% steps and sixteen start phases at 125 MHz, the worst lock time was
10.70 us at the cold crossing as the design stood (21 of 208 starts over
2 us), and 3.94 us with the step-4 rule; with the hard limit at 0.40 V and
the rule it was 1.62, 1.51, 1.66, 1.74 and 1.54 us at the five points, and
with the floor as built, on the loaded curves, 1.74, 1.58, 1.74, 1.70 and
1.55 us, none of 176 to 256 starts a point over 2 us (the steps within 2%
of the target and the band's reach, and both of the bench's start
errors).

Over the reference range the cold crossing still misses. With each point's
band kept and the reference moved so that the lock point lies 55 mV under
the mid preset, at it, 0.1 V over it and at 0.92 V (the bench's cases at
each, gain code as the logic chooses it; the two lowest at the cold
crossing lie past the band's reach as the bench reads it), 18 lock points in
all, the worst lock times are (us; relock within 0.78 us in every column;
the floor's column on each point's model bench run on the floor, whose
loaded curves put the same lock point about 1900 ppm lower in reference,
the others on those of the sixth CI run):

.. list-table::
   :header-rows: 1

   * - Point
     - Reference (MHz)
     - Lock point (V)
     - Room under the band's peak (MHz)
     - Design before
     - Step-4 rule
     - Limit at 0.40 V alone
     - Rule and limit
     - Floor as built, with the rule, loaded curves
   * - ss, -40 C, 1.71 V
     - 125.68
     - 0.812
     - 37
     - 4.48
     - 4.48
     - 10.60
     - 3.60
     - 4.42
   * - ss, -40 C, 1.71 V
     - 124.38
     - 0.920
     - 79
     - 1.68
     - 1.68
     - 1.52
     - 1.52
     - 1.52
   * - ff
     - 126.08
     - 0.732
     - 30
     - 4.74
     - 2.70
     - 1.66
     - 1.66
     - 1.87
   * - ss
     - 125.75
     - 0.658
     - 72
     - 1.82
     - 1.82
     - 1.55
     - 1.55
     - 1.55
   * - ss
     - 123.60
     - 0.920
     - 141
     - 2.02
     - 2.02
     - 2.02
     - 2.02
     - 1.59

With the floor the other 13 lock points lock within 1.78 us. At the cold
crossing's lock point of 0.812 V (125.68 MHz on the block's curves,
125.44 MHz on the loaded ones) the frequency loop's overshoot from a start
2% low (57 MHz at 125 MHz) is larger than the 37 MHz left under band 5's
peak: the floor keeps C1 off the fold but not the overshoot past the peak,
and the floor that rises at cold leaves that case slower than the first
floor did (2.90 us, block curves). A fix there needs a frequency loop whose overshoot stays under
the least room left under a band's peak over the reference range, or a
search that keeps that room; it is open and listed. The model bench, which
the lock rows read, times lock at 125 MHz; the specification's lock row asks
for lock from a searched band and names no reference frequency.

Not run: the model holds the sampling pump at the design's 0.2 V
compliance, and the frequency pump's source at 1.6 V; only the sink's curve
is measured, at DC, and the pulses near the floor were checked in plain
transient decks of the cell alone. No transistor simulation of an
acquisition from a large start was made: the loop bench starts next to
lock, where the floor carries no current. The floor's mismatch was not
run.
``tests/test_acquisition.py`` keeps the wind-up, the step-4 return and the
floor's lock at 125 MHz on the cold crossing's parameters
(``tests/cases/model_cold.json``, with a sink curve shaped like the
measured ones).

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
     - detector deck at the lock phase, with the pump held at C1's start
       voltage (within 1.4 to 7.5 mV of the transistor loop's lock
       voltage); the same run gives the tap's phase at lock, at which the
       bench aims its first reference edge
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

The transistor run does not start at its lock point. The bench aims its
first reference edge at the tap phase where the detector deck's charge is
zero (356.5, 1.2 and 359.3 deg from the tap's rising crossing at tt, ss and
ff), yet the settling cycles start 10.8, 15.8 and -23.9 deg from the lock
point that C1's drift gives (loop runs of 2026-12-21 on the floor,
schematic, detector extracted). Three tries have not found the rest:

.. list-table::
   :header-rows: 1

   * - Try
     - Figure
   * - the sampling pump's offset at the code in use, in the model
     - moves the lock 1 to 5 deg
   * - the first edge aimed at the detector's lock phase instead of the
       tap's zero crossing
     - the deck's lock phase lies 0.7 to 3.5 deg from the crossing; the
       start moves 3.7 deg at tt and not at ss and ff, where the aim's
       3.6 deg grid keeps the same edge
   * - the frequency pump and the dead-zone PFD as in lock, at the lock
       voltage, with div32 on the reference edge
     - 0.00 fC a cycle into vc at tt, ss and ff (plain decks of the
       model bench's pump deck with the dead zone on)

The model's fitted start takes up the difference, so ``model_error_pct``
does not carry it; it stays listed (``loop-start-offset``).


Reference spur
--------------

The specification's reference-spur row comes from the spur bench
(``benches/spur.py``): the ripple on vtune at lock, read as narrowband FM
through the oscillator's measured gain. The bench holds every pump as it
stands in lock. Its lock-point run and its ripple run carry the same
frequency path beside the detector: the divider on the Q tap's sine (through
the tap buffer's 200 ohm, as the sampler takes the I tap), the dead-zone PFD
on the buffered reference and div32 with the dead zone and the guard on, and
the frequency pump on vc with its enable high. The lock point is then where
the detector's charge cancels what the idle frequency pump delivers, and the
PFD's clock pin loads the reference in both runs alike. The ripple run fails
if div32 lies more than 45 deg from the buffered reference or if the dead
zone passes a pulse. It prints two figures for the frequency path:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``divided_phase_deg``
     - div32's lead on the buffered reference edge, mean over the ripple window
   * - ``frequency_pump_fc_per_cycle``
     - charge the frequency pump delivers into vc a cycle, over the same window

Spur runs of 2026-12-22 (``signoff sim signoff/cobquad.toml spur``, one
corner a run, schematic with the detector extracted; ``signoff/sspd.toml``
gives the same figures at each corner). Without the frequency path, tt is a
run of the same day and ss and ff are the row's figures before it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Spur without the frequency path (dBc)
     - Spur (dBc)
     - Ripple (uV)
     - Frequency pump (fC a cycle)
     - div32 (deg)
     - CPU (min)
   * - tt
     - -79.2
     - -79.6
     - 91.1
     - -0.035
     - -20.7
     - 4.6
   * - ss
     - -79.3
     - -79.8
     - 113.7
     - -0.067
     - -9.8
     - 4.6
   * - ff
     - -83.5
     - -83.8
     - 54.2
     - 0.003
     - -0.6
     - 4.9

The idle frequency pump delivers a few hundredths of a fC a cycle. With the
PFD's load on the reference, which moves the lock point by 1.1 deg at tt,
the row moves by 0.3 to 0.5 dB. The bench's CPU doubled (2.0 min at tt
without the frequency path, with fewer runs beside it on the same machine):
the PFD's logic cells and the divider run in both decks at the 5 ps step.
Of the lock-point run's 58 s at tt, the PFD takes about 31, the divider 15
and the frequency pump 5 (that deck run again with each left out, outside
CI).

Against the loop's own spur
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench reads -57.9, -59.2 and -58.2 dBc at tt, ss and ff
(``loop_spur_dbc``, loop runs of 2026-12-22 at c8ab521), some 20 dB above
the row. Two causes make that difference, and the measure is not one: on
synthetic edge trains ``edge_spur`` reads an 8 fs ripple (-80.0 dBc) at
-79.7 dBc under the loop's 60 deg tail decaying with the filter zero's
196 ns, and the tail alone far below it (``tests/test_waveform.py``).

First, the sampler reaches the tank through the I tap buffer and moves the
oscillator's phase directly. Its switch holds from 0.23 ns after the
buffered reference edge and tracks from 4.25 ns; while it holds the
oscillator runs about 80 ppm slower, and the output's time error steps by
110 to 140 fs at each switching edge (open-loop run at tt below, 250 to
270 fs peak to peak over a cycle). The spur bench reads vtune alone and
cannot see it. Diagnostic runs of the loop bench's deck at 10 ps, outside CI,
with both pumps' enables low and the sampler still switching, read over the
last 10 reference periods of 200 ns and over the 10 before the last 40 ns;
the table gives the higher:

.. list-table::
   :header-rows: 1

   * - Open-loop run
     - Spur from the output's crossings (dBc)
   * - reference on, tt, ss, ff
     - -61.6, -62.6, -61.0
   * - the same at a 5 ps step, tt
     - -61.6
   * - sampler's inputs on a quiet level, the tap loaded by 50 fF instead, tt, ss, ff
     - -100.5, -82.8, -88.8
   * - PFD's clock input grounded, tt
     - -61.6
   * - reference held low, divider running, tt
     - -105.7

Second, the loop is still settling over its judged cycles. C1 drifts with a
net charge of -3.7, -4.5 and -2.8 fC a cycle at tt, ss and ff, and the vtune
ripple that this leaves, 481, 373 and 487 uV, reads -64.9, -68.7 and
-65.6 dBc as FM. Earlier in the same runs, where the net charge crosses zero
(10-cycle windows ending 28 to 30 cycles after the first edge), vtune's
ripple falls to 80, 141 and 67 uV: -80.5, -77.1 and -82.8 dBc, within 3 dB
of the spur bench. The output's own figure does not follow: over those
windows it reads -60.8, -61.3 and -60.4 dBc, the sampler's floor.

So the row covers the vtune path only. At lock the chip's reference spur is
set by the sampler's pull on the tank, about -62 dBc at every corner, well
inside the specification's -40 dBc; the vtune path's -80 dBc adds little to
it.
