Sequencer logic
===============

The logic in ``rtl/`` (top ``cobquad_logic``) brings the loop up from reset,
watches lock and holds the host registers. It follows the rules of the
start-up sequencer page. Three clock domains meet in it. The sequencer runs on
div64 (62.5 MHz at lock, 56 to 70 MHz while bands are searched), a small
window counter runs on ref_ck, and the registers run on reg_clk (up to
50 MHz). Each domain leaves reset on its own clock two edges after rst_n
rises. Single levels cross through two flops, and words cross through a toggle
handshake that holds the word until the far side acknowledges it.

The TSPC dividers' reset (``div_reset``) is rst_n inverted and nothing more.
div64 is made by those dividers and clocks the sequencer's own reset release,
so no logic state may hold them in reset.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Description
   * - ``rst_n``
     - in
     - asynchronous reset, released synchronously in each domain
   * - ``ref_ck``
     - in
     - buffered reference, clocks the window counter
   * - ``div64``
     - in
     - logic clock from the divider
   * - ``flag``, ``activity``, ``qed_out``
     - in
     - 90-degree flag, PFD activity latch, quadrature detector's comparator
   * - ``reg_clk``, ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - register writes, sampled on the rising edge of reg_clk
   * - ``reg_rdata[7:0]``
     - out
     - read data, combinational on reg_addr
   * - ``band[3:0]``, ``trim[7:0]``, ``gain[1:0]``
     - out
     - b3..b0, t7..t0 and gain1..gain0 of the cobquad cell
   * - ``hold_low``, ``hold_mid``, ``hold_high``
     - out
     - vc held at the low, mid or high preset (0.6, 0.75 or 1.05 V at 1.8 V)
   * - ``fll_en``, ``sample_en``, ``bypass``, ``guard``, ``clear``, ``swap``
     - out
     - pump enables, PFD bypass and guard, latch clear, detector port exchange
   * - ``div_reset``
     - out
     - asynchronous reset of the TSPC dividers
   * - ``lock``, ``lol``, ``ref_fail``
     - out
     - lock, sticky loss of lock, reference out of reach

Every cell pin comes from a flop, decoded from the sequencer's state, so the
pins of one step change together on one div64 edge.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - Address
     - Register
     - Reset
     - Bits
   * - 0
     - CTRL
     - 0x01
     - 0 run, 1 manual (use BAND, TRIM and GAIN as written), 2 lol_clear
       (acts once, reads 0)
   * - 1
     - BAND
     - 8
     - 3:0 band, read as the band in use
   * - 2
     - TRIM
     - 128
     - 7:0 trim, read as the trim in use
   * - 3
     - STATUS
     - 0x00
     - 0 lock, 1 lol, 2 ref_fail, 3 trim at a limit, 6:4 sequencer step (0 to
       6, below)
   * - 4
     - COUNT
     - 0x00
     - last 512-cycle band-search count less 256, signed, held at -128 and
       +127 (0 is on target, one count is 0.4%)
   * - 5
     - GAIN
     - 2
     - 1:0 sampling-pump gain, read as the gain in use

Written values reach the sequencer about 100 ns after the write, and the
status seen by a read is at most about 200 ns old. With run set at reset, the
sequencer starts on its own. Clearing run returns it to step 0 with the reset
levels on the pins, except the gain, which keeps its last code until the next
count, and setting it again restarts from step 1.

Steps
-----

Lengths are in reference cycles. The logic counts div64 cycles, two
reference cycles each at lock, and samples the flag and the latch once a
logic cycle.

.. list-table::
   :header-rows: 1
   :widths: 8 16 44 32

   * - Step
     - Name
     - Pins
     - Ends
   * - 0
     - Stopped
     - band 8, trim 128, gain 2 after reset (the last code after run is
       cleared), hold_mid, bypass, clear
     - run set
   * - 1
     - Bias
     - as step 0
     - after 4096 logic cycles
   * - 2
     - Band search
     - trial band, hold_mid (hold_low and hold_high for the gain counts),
       bypass, clear
     - gain code chosen and the mid preset held 512 logic cycles
   * - 3
     - Frequency loop
     - band and gain chosen, fll_en, guard and clear for the first 4 cycles,
       bypass after them
     - at least 116 cycles, on the first with the flag clear for the last 32
   * - 4
     - Sampling loop
     - band and gain chosen, trim 128 or the trim kept, fll_en, sample_en,
       guard
     - qualified, after 64 cycles with the latch and the flag clear and the
       latch clear on the qualifying cycle; to step 6 with a trim kept
   * - 5
     - I/Q trim
     - as step 4, trim searched, swap in the second pass; lock low
     - after fourteen trials, 896 cycles
   * - 6
     - Lock
     - as step 4, trim found; lock
     - stays

Step 3 opens with the dead zone, the guard and the latch clear on for 2 logic
cycles (4 reference cycles), which resets a PFD state beyond 180 deg left by
the band search. It then runs the PFD as a plain loop, with bypass high and
guard and clear low. It lasts at least 58 logic cycles (116 reference cycles)
and ends on the first cycle from then on whose flag sample completes 16 clear
samples in a row (32 reference cycles). The run may begin before the 58th
cycle. The flag reaches the sequencer through two flops, so when the clear run
rather than the least length ends the step, the logic ends it two logic cycles
(4 reference cycles) after the cycle on which the rule's run completes.

In step 4 the pins are exactly those that the transistor loop bench holds:
every hold, bypass, clear, swap and div_reset low, fll_en, sample_en and guard
high, trim 128 before the first trim search.

The band search is a binary search from band 8 with the tuning voltage held at
the mid preset (0.75 V at 1.8 V). Each trial waits 64 logic cycles and then
counts div64 cycles over 512 reference cycles. A trial keeps its bit when the
count reaches 256, so the search ends on the highest band whose oscillator
still runs at or above 32 times the reference, and the loop then raises vtune
a little. When no trial keeps its bit, band 0 is counted once more at the mid
preset and must reach 256, and when every trial keeps it and band 15 still
counts over 256, band 15 is counted once more at the high preset and must
count 256 or less there; a miss at either end is ``ref_fail``. The chosen
band is then counted over 4096 reference cycles at the mid and at the high
preset (1.05 V), around the lock point (a band kept a count slow locks a
little below the mid preset). The difference of the two
counts is 64 times the frequency change over the reference frequency, so at
125 MHz a gain of 195 MHz/V over the 0.3 V between the presets gives 29.95
counts. The gain code is the one whose scale (0.64, 0.82, 1.0) brings the
measured gain nearest 195 MHz/V:

.. list-table::
   :header-rows: 1

   * - Count difference
     - 0 to 32
     - 33 to 41
     - 42 and more
   * - Gain code
     - 2, or 1 when the lock point lies low
     - 1
     - 0

The bands fall as vtune rises, so the mid count's excess over 2048 is the
lock point's distance above the mid preset, in counts. Code 2 drops to 1 when
that excess is under half the difference, that is when the two counts add up
to under 4096: the lock point then lies in the lower half of the span between
the presets or below the mid preset, where a band's curve runs steeper than
the mean slope the two counts read. The difference under 33 that takes code
2 comes from a hot tank at full swing, where the detector's gain is also at
its highest, and there the lower lock points run up to 1.5 times the mean
slope (band 4 at 0.731 V with fast transistors at 125 C and 1.89 V: 244 MHz/V
against 160 MHz/V between the presets). Codes 1 and 0 keep wherever the lock
point lies.

The sequencer never chooses code 3 (1.18), which only manual mode sets:
differences under 28 come from a hot tank, whose curve flattens above the
lock point while the detector's gain is high.

``cobquad/band_search.py`` holds this rule once in Python, with each count
read as the integer below or above its exact value: the vco bench's window
check runs it on the curves it measures, at the presets of its corner's
supply, and the logic bench's expected bands, gain codes and out-of-reach
cases run it on the recorded curves at their recorded presets.

A count at another preset than the one held before it waits longer: the
sequencer starts it, and step 3, only once the hold pins have stood for 512
logic cycles (8.2 us). The ladder's tap (35 k) charges C1 through R1 with
about 2 us, through preset gates of 2 to 8 k, so this applies to the gain's
count at the high preset, to band 15's count there, to the mid count after
it, and to the mid preset before step 3. The model bench runs the ladder,
the filter with its gates and the varactors on transistors through these
waits and counts each reference's band along the settling vtune; its
``gain_code_counted`` rows hold that code to the code of settled counts at
the corners and both crossings.

The low preset (``hold_low``) is left low by the sequencer. The presets track
the supply, so at ss (1.71 V) the counts span 0.285 V and read the gain 5% low,
and at ff (1.89 V) 5% high; both move the code the way that corner needs.

Step 5 searches the eight-bit trim code in two passes, 32 logic cycles a
trial. Each pass searches the seven upper bits from the MSB with the LSB low,
so its first trial is 128 and its code is even. With swap low the comparator
reads high when Q lags I by more than 90 deg, and with swap high it reads
the other way, so the first pass keeps a bit on a low reading and the second
on a high one. A pass that ends at code c flips between c and c + 2, and the
trim in use, midway between the two flips, is (first + second) / 2 + 1: the
sum of the passes' seven-bit codes plus one, so an odd sum lands on the LSB.
When either pass ends at 0 or 254 the trim is kept all the same and STATUS
bit 3 is set. ``lock`` stays low through the search and rises with step 6
after the last trial. ``cobquad/iq_search.py`` holds the same rule in Python,
and its test runs the RTL's search against it on threshold tables and random
levels.

A return to step 3 keeps the trim code and the limit bit, and step 4 then
goes straight to step 6 without a second search. The trim goes back to 128
when the band search runs again (the third failure, a late reference, manual
released) or run is cleared.

In manual mode the band, trim and gain pins follow the registers. The band
search and the trim search are skipped (an outstanding count is abandoned),
and the loop closes on the written codes. Clearing manual while the loop runs
starts a band search.

Loss of lock and failures
-------------------------

From step 4 on, a latch event clears the latch with ``clear`` high for two
logic cycles, and the latch is ignored for six logic cycles while the clear
passes the synchroniser. The lock qualifier counts logic cycles with both
the latch and the flag clear and restarts on either. The lock monitor runs
in steps 5 and 6; ``lock`` is its qualification in step 6, and ``lol``
follows the ``lock`` pin.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Response
   * - Latch event in step 4
     - qualifier restarts
   * - Latch event on the cycle that would qualify step 4
     - qualifier restarts, and the event window opens as on a first event
       in lock
   * - Latch event in step 5 or 6
     - qualification drops (in step 6 lock drops and lol is set), back after
       32 clean cycles in the same step
   * - Second latch event within 1024 cycles of the first
     - return to step 3
   * - Step 3 longer than 2048 cycles, step 4 longer than 1024, or no
       requalification within 1024
     - return to step 3
   * - Flag set at 8 logic cycles in a row in step 4 (16 reference cycles)
     - return to step 3, as on the timeout
   * - Flag set at 8 logic cycles in a row in step 5 or 6
     - return to step 3, as on a failed requalification
   * - Third return to step 3
     - band search again; the count clears after 1024 cycles of lock without
       an event
   * - Reference window still open after twice its length
     - ref_fail set, pumps off, band search once the reference returns
   * - Band search ends at band 15 with the count above 256 at the mid and
       the high preset, or at band 0 below 256 at the mid preset
     - ref_fail set, band search again

A reference-activity monitor keeps a 512-cycle window running whenever the
band search does not use the counter, so a stopped reference is seen in every
step, within about 8 us. lol is set whenever lock falls while run is set, and
stays set until a write of lol_clear. ref_fail clears when a band search ends
in reach or when step 4 qualifies.

Verification
------------

``benches/logic.py`` is the ``logic`` bench. It runs the cocotb bench in
``tests/logic/`` on Icarus, then the reset test, and prints ``failures`` and
``reset_unknowns``. It exits non-zero when a simulation or a tool cannot run.

The cocotb bench steps ``cobquad.acquisition.AcquisitionModel`` at the
recorded parameters of a corner through the pins of ``cobquad.pins``. Every
16 ns it reads the logic's pins, advances the model, drives ref_ck and div64
at the edge times that the model returns, and sets flag, activity and qed_out
to the model's levels at the end of the step. The recorded parameters give
the trim's I/Q step a code at their corner. The bench top records when the
logic's pins last changed, so step lengths are timed on div64's own edges.
Whenever the logic enters step 3 the bench copies the model as it stands and
runs the model's own step 3 on the copy. The bench also records each level it
drives onto the flag pin, and from those and the div64 edges finds the rise on
which the logic's own rule ends step 3. Each case reports named checks. A
check that fails, a check that never reports and a case that crashes each
count as one failure. A failing check that stands in the open items
(``signoff/pending``) under ``logic-case-CASE.CHECK`` with its reason is
printed as a listed miss and counted in ``listed_misses`` instead; a listed
check that passes, or that no case names, counts as a failure, so the list
cannot go stale.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - What it checks
   * - ``startup_tt``, ``_ss``, ``_ff``
     - steps in order, 4096-cycle bias wait, band and gain against those
       that the corner's tuning curves give, step 3's pins and its opening of
       4 reference cycles, step 3's length (below), step 4 pins exact, step
       4 qualified over at least 64 cycles, div64 at half the reference, trim
       against the detector's figures, a trim search of 448 logic cycles
       with lock low throughout, lock first high in step 6, no lol or
       ref_fail, lock held. ``startup_tt`` runs with a raw I/Q error of
       1.3 deg in place of the recorded 0, so that its trim, 125, lies off
       the centre code
   * - ``reference_121_875``, ``_128_125``
     - the same at the ends of the reference range (tt)
   * - ``latch_events``
     - continues ``startup_tt``: a PFD upset sets lol, holds lock low for at
       least 32 cycles and requalifies in step 6; lol_clear; an upset 1281
       cycles later requalifies again; one 379 cycles after that returns to
       step 3 and relocks without a band search, with the trim code unchanged
       and no second trim search; step 3's opening and length
   * - ``reference_step``
     - continues: lol cleared, then the reference stepped to 126.25 MHz
       returns to step 3 and relocks at the new frequency, with the trim kept
       and no second search; step 3's opening and length
   * - ``reference_stopped``
     - continues: the reference stopped in lock drops lock, sets lol and
       ref_fail, ends in step 2 with the pumps off; when it returns the loop
       relocks and ref_fail clears
   * - ``reference_step_small``
     - continues: the same as ``reference_step`` for the review's 0.2% step,
       to 125.25 MHz
   * - ``reference_step_three_tenths``
     - continues: back at 125 MHz, then the same for a 0.3% step, to
       125.375 MHz, after which the loop slips with the flag set and no latch
       event
   * - ``reference_135`` (ss), ``_145`` (tt)
     - from reset, a reference that the corner's curves put above band 0 at
       the mid preset (checked first): ref_fail set, no lock, the search
       repeats
   * - ``reference_135_tt``
     - the same at tt, where band 0 reaches 136.9 MHz: the loop locks and no
       ref_fail is raised. Four checks fail and are listed misses: with no
       time base but the bands' reach, a reference between 128.125 MHz and
       the top band's reach is not flagged
   * - ``reference_110``
     - the same below band 15 at tt: the search ends at band 15 with the count
       above 256 at both presets
   * - ``reference_121_875_ff``
     - start-up at ff with 121.875 MHz, where band 14 counts 255.5 at the mid
       preset, so the search may keep band 13 or 14
   * - ``reference_119_875_ff``
     - start-up at ff with 119.875 MHz, below the reference range, where band
       15 is still fast at the mid preset and in reach at the high one: the
       search counts it again, keeps it and the loop locks with no ref_fail
   * - ``reference_absent``
     - no reference from reset: ref_fail within 12 us, step 2 reached, pumps
       off, preset held
   * - ``step3_flag_binds``
     - flag held set over the first 100 reference cycles of step 3 (tt): the
       model's step 3 ends on the clear run at 132 cycles, and the logic's
       opening and length are checked against it
   * - ``step4_flag_run``
     - flag held set over 100 reference cycles from the first step 4 on (tt):
       the logic returns to step 3 after 16 to 28 reference cycles of step 4
       (16 flagged cycles, behind the bench step that sees step 4, the two
       flops and the pin register; 28 in the run), without a band search, and
       locks
   * - ``qualifying_event``
     - from reset (tt), the activity pin driven high for one bench step so
       that the latch reaches the sequencer on the very cycle that would
       qualify step 4 (the bench top counts such events; exactly one): step 5
       begins at least 64 reference cycles after it, and a PFD upset in step
       5, within 1024 cycles of it, returns to step 3 without a band search;
       the loop relocks
   * - ``calibration_fails``
     - comparator stuck high and flag held clear: step 3 lasts 58 logic
       cycles, within one of 116 reference cycles, the trim search ends with
       its passes at 0 and 254, trim 128 and the limit bit, and the loop stays
       locked in step 6
   * - ``registers``
     - reset values, writes during the search reach no pin, reads return the
       codes in use, COUNT, manual mode (search abandoned, written codes, no
       trim search), STATUS, stop and restart

Step 3's length passes when the logic ends the step exactly on the div64
rise that its rule gives from the flag levels it was driven with (58 cycles
at least, 16 clear samples behind the two flops, the pins one rise after the
state), and it agrees with the model from the same state:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - What ends the logic's step 3
     - Against the model's step 3
   * - least length
     - length within one logic cycle (2 reference cycles)
   * - flag's clear run
     - ends no earlier than the model and at most 10 reference cycles later:
       one bench step for the flag's drive, one sample, two flops and the pin
       register

The reset test (``tests/logic/reset_test.sv``) holds 54 copies of the logic,
one for each mix of ref_ck, div64 and reg_clk running, stopped low or stopped
high, with every other input at 0 or at 1. Each copy reports the output bits,
reg_rdata at all eight addresses included, that are X or Z at any sample from
50 ns into reset until 2 us after its release. The bench runs it on the RTL
and on the generic gates that Yosys synthesises from it (``simcells.v``).

The planted fault ``tests/faults/lock_qualifier_not_cleared.patch`` stops the
latch from restarting the qualifier. ``latch_events`` then sees lock return
as soon as the latch reads clear, a few logic cycles after the upset.

Results
-------

The logic bench run of 2026-12-23, ``signoff sim signoff/cobquad.toml logic
--corner tt -j 1 --out /work/scratch/wt-logic3`` (logic bench, recorded
plant), ran every case of the cocotb bench and the reset test on the RTL and
on Yosys's gates in 2.59 CPU minutes, with other runs beside it. Its
plant is the parameter set recorded on 2026-12-23 (``cobquad/parameters``):
the model bench at tt, ss and ff on the current schematics with the detector
extracted, every band's curve moved by the whole cell's load, each preset's
source resistance fitted to the model bench's preset run, and each corner's
trim step from ``make iq-draws`` (0.33, 0.42 and 0.28 deg a code). The
figures come from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Checks
     - 231
   * - Failures
     - 0
   * - Listed misses
     - 4, all of ``reference_135_tt`` (band 0 reaches 136.9 MHz at the mid
       preset at tt)
   * - Unknown outputs after reset, RTL and gates
     - 0 and 0
   * - Lock from reset, after the trim search, at tt, ss and ff
     - 182.8, 183.6 and 178.7 us
   * - Band search at ff, 121.875 and 119.875 MHz
     - band 13, and band 15 after a count at the high preset; lock at
       179.2 and 202.3 us
   * - Trim search
     - 448 logic cycles, lock low throughout; trim 125 at tt with 1.3 deg of
       raw I/Q error, 128 at ss and ff with the recorded 0
   * - Requalification after an upset (tt)
     - 0.42 us, lock low for 42 reference cycles
   * - Relock after a second upset within 1024 cycles (tt)
     - 3.01 us, trim kept
   * - Relock after a 126.25 MHz step (tt)
     - 1.84 us, trim kept; back in step 3 0.40 us after the step
   * - Relock after a 125.375 MHz step (tt)
     - 2.35 us, trim kept; back in step 3 0.90 us after the step, with the
       flag high for 20% of that time
   * - Relock after a 125.25 MHz step (tt)
     - 3.04 us, trim kept; back in step 3 1.58 us after the step, with the
       flag high for 11% of that time
   * - Latch event on the qualifying cycle (tt)
     - step 5 73 reference cycles later; an upset 143 cycles after the event
       returns to step 3, relock with a whole trim search 8.70 us after the
       upset
   * - ref_fail after a stop in lock, and with no reference
     - 8.26 us and 8.56 us
   * - Step 3 with the flag held set 100 cycles, logic against model
     - 140.5 against 132 reference cycles, ending 7.0 after the model's
       end, on the logic's rule
   * - Planted fault (``lock_qualifier_not_cleared``), run on a patched copy
       (``--out /work/scratch/wt-logic-fault2``, same day and command)
     - 2 failures, ``latch_events.lock_low_32_cycles`` (lock low for 10
       reference cycles) and ``qualifying_event.qualification_waits`` (step 5
       9 reference cycles after the event)

On this plant the 0.2% step of ``reference_step_small`` raises the flag and
returns the logic to step 3, as the 0.3% step of
``reference_step_three_tenths`` does. Band 14 counts 255.5 at ff's mid
preset at 121.875 MHz; read as 255 it is slow, so ``reference_121_875_ff``
keeps band 13 without a count at the high preset, and
``reference_119_875_ff`` takes that count.

Yosys (``read_slang``, then ``synth``, on the same RTL) gives 1631 generic
cells, 361 of them flops, and no latch. The front end gives no warning, and
the one note from ABC (a network it was handed is combinational) is usual
for ``synth``. The OpenROAD flow has not been run.
