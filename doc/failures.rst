Design failures
===============

Each entry is a failure met while building the blocks and the loop, with its
cause and the fix that went in. Runs are ``signoff sim`` at the corner named,
on the schematic, unless the entry says otherwise.

Divider and buffers
-------------------

``cml_div2`` did not toggle
   nfet_01v8 at L = 0.15 um has a threshold of 0.75 to 0.84 V with body
   effect, so the latch's loop gain was 0.83 with 650 ohm loads. The clock,
   sense and latch pairs are now nfet_01v8_lvt with 1 k loads (latch gain about
   2), and the clock is AC-coupled and biased at 0.7 vdd.

A symmetric ``cml_div2`` stayed balanced
   The simulation sat in the latch's balanced state. Unequal wire estimates on
   the two outputs (6 and 8 fF) let it leave, as mismatch and noise do in
   silicon.

``cml_div2`` free-ran at ss once loaded by ``cml2cmos``
   It ran near 6 GHz, far above its 1.7 to 2.3 GHz output, and a weak clock
   could not pull it. A 50 fF MIM capacitor on each output brings the free
   running rate to 2.5 GHz at tt.

``cml2cmos`` did not reach the rails at ss
   At 2.3 GHz it swung only 1.2 to 1.75 V. The inverters grew to 1/2 um and
   1.5/3 um (0.21 mA).

The buffers' swing loop did not regulate
   pfet_01v8 at L = 0.5 um has a threshold near 0.96 V, which pulled the
   amplifier's mirror node to 0.56 V and starved its input pair. The mirror and
   second stage are pfet_01v8_lvt.

Buffer tails in triode
   With the inputs biased at 0.6 vdd the tail had 0.25 V and the replica no
   longer matched. The inputs are now biased at 0.7 vdd.

Divider bench took 6 CPU minutes
   Five kit flip-flops as loads doubled the run. Their clock pins are now
   5 fF each; the kit buffer stays on div64.

Divider post-processing rejected a valid run
   It waited 10 ns after the reset before counting, which left too few div64
   periods in a 330 ns run. Counting starts 2 ns after the reset.

Bias and quadrature detector
----------------------------

Bias current 4% off between hand runs and signoff's
   signoff's ngspice runs in ``hsa`` compatibility mode. Hand runs now use a
   ``.spiceinit`` with ``set ngbehavior=hsa``, and the beta multiplier was
   resized there.

gm x R1 moved by 2.4% over corners
   The beta multiplier's resistor was a wider res_high_po strip than R1, so
   its head resistance scaled differently. It is now two of R1's own units in
   parallel, which holds gm x R1 within 0.3%.

Comparator input pair in triode
   The pfet mirror at L = 1 um needed 1.39 V of gate drive. The pfets are now
   L = 0.5 um and the Gilbert cell's output common mode is 1.05 V.

Detector ports skewed by 12 deg
   The lower pair's current lags in the switching pair's shared source node. A
   1.9 k res_high_po in series with the switching gates evens the two ports.

Dummy gates balanced the lines too little
   Dummies on port B's nodes sat behind the 1 k switch. Each line now has one
   switched dummy, on only while that line feeds port B.

Detector offset under mismatch
   Switching devices of W = 3 um at 380 uA gave 7 deg rms a pass. W = 6 um at
   190 uA with 200 fF coupling gives 4.8 deg rms (six seeds at tt), still above
   the 3 deg target; the two-pass mean is 0.18 deg rms.

Closing the loop
----------------

Frequency pump fired before the first reference edge
   With the behavioural blocks, the divider ran for 25 ns before the reference
   started, so DN stayed high past 180 deg and the dead zone let it through.
   vtune fell 50 mV and the loop started 3000 ppm off. The loop bench now holds
   the divider in reset until just before the first reference edge, timed from
   a probe run so that div32's first rise meets the buffered reference.

Behavioural tap buffer limited the tap
   A stand-in tap buffer with a gain of 7 turned the tap into a square wave,
   whose steep crossing raised the detector's gain about fourfold and made the
   loop ring. The stand-in now has a gain near 1, like the transistor buffer.

Kickback on the tap moved the period judgement
   Judged on the tap, whose crossing the sampler disturbs, the period of a
   locked behavioural loop read 1100 ppm off. Period and sampled phase are
   now judged on the I output pair.

Loaded oscillator 1600 ppm off its tuning curve
   The tuning deck loads the taps with capacitors, the loop with the sampler,
   divider and detector, and the oscillator's frequency moved by 1600 ppm
   between them. The loop bench now measures the loaded frequency in probe
   runs of the whole chip before the first reference edge and moves vtune by
   the measured gain, up to three times, until it is within 50 ppm.

Reference path, sampler and filter
----------------------------------

The sampler would not simulate
   BSIM4 reported Pclm and Vsat "not positive" on narrow multi-finger devices.
   ngspice picks the model bin from the total width while the model evaluates
   the finger width, which lies outside that bin. Narrow devices are single
   fingers.

Detector charge stuck at its negative limit
   The effective sampling instant lies about 60 ps before ``sample``'s 50%
   fall, so the assumed zero crossing sat on the sine's trough. The spur bench
   finds the lock point by a phase sweep.

Ripple never became periodic at tt and ss
   The varactors' gate bias (35 k and 1.6 pF) settles for about 70 ns after
   start-up and moved vc by 11 mV. The spur bench runs a pump-on and a
   pump-off copy and takes their difference.

Spur bench took 8.3 CPU minutes
   It held 17 detector instances. One detector now steps through the cases,
   2.2 to 2.9 minutes.

Pump offset toward the ends of the window
   The pump's output conductance (about 24 uS) gives +14 uA at 0.3 V and
   -14 uA at 1.5 V with equal inputs at tt. Longer mirrors in regular pfets
   went into triode at ff, -40 C, and low-threshold ones lost the settling
   inside the pulse (gain 1.69 uA/rad, spur -67.7 dBc), so both were
   reverted. The cascoded legs of the detector's rework later brought it to
   +3.7 uA at 0.3 V and -2.3 uA at 1.5 V at tt.

Pump offset depends on the level before
   With equal inputs at 0.9 V the pump moved 0.97 fC a cycle when held there,
   0.81 fC two cycles after a step from 0.35 V and 1.29 fC two cycles after
   one from 1.5 V (tt; 0.70, 0.36 and 1.00 fC at ss), so each printed offset
   carries up to 0.5 fC from the level before it. Holding each level for one
   cycle, with its charge taken only up to 4.5 ns after the reference edge,
   clear of the next step, moved the offset at 0.9 V at ss from 0.37 to
   0.55 uA: charge still flows several ns after the pulse. The offset run
   keeps two cycles a level and whole-cycle windows.

Ripple run off lock at a 10 ps step
   With the ripple run at 10 ps and the gain run at 5 ps, the pump-on copy's
   vtune ramped 58 uV a cycle against the pump-off copy, about 2.8 fC a
   cycle at the lock point, and the spur read -80.7 instead of -87.7 dBc at
   tt (-80.2 instead of -88.2 at ff). The phase sweep at 10 ps moved the
   charges by at most 0.16 fC. The ripple run stays at 5 ps; only the sweep,
   which just brackets the lock point, runs at 10 ps.

Spur bench off lock once the PFD loaded the reference
   The dead-zone PFD clocks on the buffered reference. Added to the ripple
   run alone, beside the 15 fF that stood for its clock pin, the window
   counter and the wire, it moved the sampling edge: the pump-on copy's
   vtune ramped 717 uV a cycle and the spur read -62.6 dBc at tt. With its
   4.8 fF share (clock pin and own wire) taken out of that capacitor in the
   ripple run alone, vtune ramped -112 uV a cycle and the spur read -84.9
   dBc. The lock point moves by about 1 deg with the reference's load, and
   the ripple at lock by a factor of two with 0.5 fF of it. The lock-point
   run now holds the same divider, PFD and frequency pump as the ripple run:
   -24 uV a cycle and -79.6 dBc (spur runs of 2026-12-22).

Divided clock walked off the reference at ss
   Fed from the ripple run's own oscillator, which runs free at band 8 and
   0.8 V, 3.74 GHz at ss, div32 lay 41 deg behind the reference over the
   window and gained 25 deg a cycle, toward the dead zone's edge. Both runs
   now drive the divider from the Q tap's sine, through the tap buffer's
   output resistance as the sampler's I tap, so div32 holds its phase as in
   lock: -20.7, -9.8 and -0.6 deg at tt, ss and ff.

Detector gain followed the corner, not R1
   gain x R1 was 15.2, 20.1 and 23.6 V/rad at ss, tt and ff. Slow sampling
   edges lost 18 to 28% of the sampled slope, the 1/1 pair did not track the
   bias unit, short pfet mirrors copied 1.5 to 3.5 times the current for
   0.4 V more drain voltage, and the pump started before the mirrors settled.
   Faster edges, a degenerated 5/0.5 pair, cascoded always-on legs and a pulse
   1.3 ns after the sample hold it within 2.9% (spur runs at tt, ss, ff).

Loop bandwidth 8.2 MHz at ff
   The spur bench drives the sampler from an ideal 0.5 V tap; behind the
   transistor tap buffer the held slope was 0.42, 0.45 and 0.51 V/rad at ss,
   tt and ff, and the band's gain at lock in the model bench was 1.2 times its
   preset gain at ff. The model bench gave 4.45, 5.58 and 8.24 MHz at ss, tt
   and ff. Even a gain x R1 flat over corners leaves no window: 121.875 MHz at
   ss needs at least 10.1 mV/rad and 125 MHz at ff at most 9.65 mV/rad. A pump
   pulse set by inverter delay (0.66 ns at tt, 1.04 at ss, 0.45 at ff) and a
   doubled transconductor tail gave 3.19 to 5.17 MHz over corners and
   references in the model, but the loop bench at ff left 7.1 deg after the
   60-degree step (5 deg allowed): there the loaded band's gain at lock is
   263 MHz/V, not the model's 320, and the step response missed the loop
   bench's own model by 22%. The model's lock time also rose to 3.9 us at tt and 2.8 us at
   ff, where the frequency loop hands over 6 to 8 MHz off. Both cells were
   reverted; the bandwidth at ff is still open.

Oscillator
----------

``mult`` does nothing on the kit's MIM capacitor
   The kit reads ``mult`` only in its mismatch terms; ``m`` multiplies. A test
   gave 206 fF where 824 fF was meant, and the loop filter's C1 (four plates)
   was 10 pF in place of 40 pF until it was changed to ``m=4``.

pfet pair too weak
   At W = 40 um it could not carry the tail current, so the tail sat at 0.05 V,
   the oscillator drew 2.7 mA in place of 6 mA and band 15 barely started. The
   pfets are 200 um.

Tuning edge at the top of the window
   Varactor gates biased at 0.3 V put the inversion edge near 1.2 V, and 0.3 to
   0.9 V moved the frequency by only 15 MHz. The gates are held at 0 V through
   a resistor.

Both quadrature modes lasted
   With plain parallel coupling, Q leading ran at 4.013 GHz and Q lagging at
   4.096 GHz (band 8, 0.9 V), each held for 30 ns from its kick. An RC lag of
   about 65 deg (1 k and 72 fF with the gate) on each coupling gate leaves Q
   lagging I as the only stable mode: a start with Q leading pulls over within
   about 40 ns.

No start-up at ss
   The stack could not carry 3 mA from 1.71 V (tail at 66 mV, 33 mVppd swing
   in band 15 at 1.5 V). The pairs are nfet_01v8_lvt at 40 um with 200 um
   pfets and 6 um tail units; the least swing at ss is now 1.79 Vppd.

ngspice control traps in the tuning bench
   ``wrdata band_$band.txt`` reads a variable named ``band.txt``; ``if $x eq
   word`` does not compare strings; ``alter V dc=`` does not override a PWL
   source in a transient. The bench uses names without extensions, numeric
   loop variables and ``alter @Vtune[pwl]``.

Trim steps too small
   Minimum-size trim units gave 0.14 deg a step. Units of 0.65 x 0.3 um give
   0.51 deg, -8.2 to +7.7 deg over the code.

Frequency walked 30 MHz in the loop
   The varactor gates' DC level shifts while the swing builds, and with 35 k and
   the 1.6 pF coupling capacitor it settled over about 300 ns. The first
   transistor loop saw the oscillator drift 26 MHz while the sampling loop
   could hold about 3 MHz, and it slipped cycles throughout. A 300 ns run of the
   loaded oscillator settled within 40 ns with 4 k (0.01 MHz left at 70 ns) and
   still moved 31 MHz with 35 k. The gate resistors became 4 k, which costs the
   tank about 5% of its Q.

Tuning curves not settled
   The varactor gates sat behind 4.35 k and 1.9 pF (9 ns), so 5 ns steps
   left the frequency still moving. The coupling MIM is now 0.8 pF and the
   gate resistor 485 ohm, which settles in 0.6 ns. With 4 ns levels, doubling
   every step moved no level by more than 0.5 MHz at tt.

Tuning curves not settled cold
   At ss and -40 C the model bench stopped on band 5 at 0.45 V, which moved
   3.04 MHz over the read window of its 3 ns hold, the first step after the
   8 ns cold start. At 1.05 to 1.35 V the frequency read at zero gate level
   also moved 1.1 to 1.5 MHz a window while the frequency itself held, since
   the gates' correction reads more than the gates move it. Each hold is now
   read over its last two windows of three oscillator cycles, which end 0.3 ns
   before the next edge, at zero gate level; it has settled when the two
   windows agree within 1 MHz. A hold that has not is held twice as many cycles
   in a new run of its schedule, up to 96 cycles and four runs, and a hold
   still moving there stops the bench with its band, level and change. The
   first runs keep the 8 ns start and the 3 ns holds (32 and 12 cycles at
   4 GHz). At ss and -40 C (``signoff sim``, 2026-12-21) the main band's
   staircase held four levels for 24 cycles and three of the other bands'
   curves two holds each, and every hold settled in the second run; the bench
   took 9.4 and 11.9 CPU minutes in the two runs that the command makes. At tt,
   at ff and at ff, 125 C and 1.71 V no hold grew. The tt bandwidth moved from
   4.1599 to 4.1609 MHz and its margin, lock and relock by 0.001 or less, the
   ff figures match the fifth CI run's to its digits, and each run took 9.1 to
   9.2 CPU minutes. The ss corner was not run with the rule.

Start-up drift through the tail mirror
   25 uA into about 2 pF of tail gates settled with a 5.5 ns time constant,
   and the charge that start-up couples into that node moved the frequency by
   up to 30 MHz for 25 ns. A local 1:4 mirror feeding a four-unit diode now
   settles it in about 1.5 ns.

Band search out of reach at ff
   With 44 fF bank units, band 15 ran at 3.975 GHz at the search level at ff,
   which counts 260 against a 121.875 MHz reference and reads as out of reach.
   52 fF units and a 0.37 pF fixed capacitor put band 15 at 3.886 GHz at ff and
   band 0 at 4.127 GHz at ss.

Quadrature mode run too short
   After the tank changes a start with Q first held the wrong mode for about
   15 ns, so a 28 ns run read 137.6 deg. The run is now 45 ns.

Dead-zone PFD and frequency pump
--------------------------------

Pump stopped on a bad model bin
   ngspice stopped with "Dsub is negative" for nfets of 2 um fingers at
   L = 1 um. The fingers are 4 um.

DN side opened at 199.5 deg
   A 0.5 ns delay on the DN sample's clock put the threshold at the top of the
   185 to 200 deg window at tt. Delay cells of 0.21 ns after the inverter give
   190.9 deg.

DN side of the flag tripped at 74 deg
   div16's fall came before DN-not-UP's own flop and gate delay. A 0.36 ns
   delay cell in the DN flag's clock moved it to 89.9 deg at tt.

UP side of the flag tripped at 112.7 deg at ss
   The UP flag sampled on div16's fall with no delay, ahead of the flop and
   gate delay behind the reference edge. A dlygate4sd3 like the DN side's
   left ss at 98.5 deg and the DN side at 78.6 deg, because that cell is
   faster at ss than at tt into a flop clock. Both flag clocks now pass a
   clkdlybuf4s50 (0.38, 0.51 and 0.29 ns at tt, ss, ff), and each side trips
   at 88.6 to 91.3 deg at every corner.

Phase read 6.8 deg low
   The reference buffer's delay shifted the sweep. The stimulus takes
   0.15 ns off the source edges, and the bench measures the phase error at
   the PFD's pins.

Directions split at the wrong cycle
   The post split the sweep at half its cycles, but the two directions held 62
   and 58, so at ff the forward direction ended at 199 deg. Masks come from
   the sweep's schedule, with a test that each direction turns at +/-210 deg.

Early opening read 182 deg in the tests
   The first sweep had no fine points below 180 deg. The sweep now holds a
   point at 176 deg, which stays below 180 deg with the largest miss the
   post allows.

pfd bench took 13 to 17 CPU minutes
   It swept 126 reference cycles at 10 ps. It now sweeps 40, fine only
   around the dead-zone edge and the flag, with the two directions
   interleaved to 2 deg. A short probe places the reference against the
   corner's divider and buffer delays first, and the step is 20 ps: halving
   it moved no threshold by more than 0.7 deg at tt.

Pump switch edges and idle current
   The idle node moves between 0.83 and 1.00 V, and the source and sink
   nodes jump to 1.52 and 0.18 V while both gates are briefly off (about 15 fC
   an edge). Make-before-break drive would cure it and is not done. The pump
   draws 0.53 mA idle with en high, against 0.15 mA planned, from the steered
   200 uA and the 250 uA class-A sink. In lock no pulse reaches it. The
   retargeted pump (325 uA) replaces the class-A sink by a 100 uA standing
   sink and a sink switched on with DN.

Loop bench timed out in CI
   With every bench at every corner running at once on eight cores, the tt loop
   took more than its 30 minutes of wall time and voided the lock rows. Its
   limit is now 60 minutes; its CPU time is printed as ``cpu_minutes``.

vc started below C1 and the loop chased it
   The varactors draw charge from vtune while the swing builds, so vc and vtune
   fall some 40 mV at start-up and climb back through R1 for about 100 ns. The
   loop saw a frequency ramp of up to 1600 ppm and failed to settle in 40
   cycles at any corner. The probe runs now fit the step from vc - C1 at 12 ns
   and at the probe edge, start vc and vtune above C1 by it, and move C1 to
   where the oscillator runs at 4 GHz with vc at rest on C1. tt and ss then
   locked; ff did not.

The probe let the frequency pump fire
   The probe released the divider at a fixed time, 5 ns before its first
   reference edge, so DN-not-UP passed the dead zone and pumped vc up 55 mV,
   which read as 4300 ppm of frequency error. The probe now releases the
   divider just before its first edge, as the loop run does.

The start-up draw could not be cancelled by a precharge
   The varactors' draw on vtune lasts about 15 ns and relaxes through R1 for
   another 30 ns, so a precharge fitted from two points left vtune 24 mV below
   C1 at the first edge and the loop started 1900 ppm off. The run now starts
   every filter node at C1 and places its first edge at 48 ns, when the draw
   has relaxed (0.1 to 0.3 mV of unrest at tt, ss and ff).

Device bypass moved the loop
   ``.options bypass=1`` cut 27% of the loop's load time, but in a 30 ns run
   it moved vc by 11 mV and the output edges by 28 ps against the plain run,
   so it was dropped. Looser vntol and abstol saved no iterations.

The model ran fast against the transistors
   Started from the same first error, the model settled its pre-step error
   several times faster than the transistor run, which began with a
   frequency error the model did not have, and the comparison read 31%. The
   model's start (its timing error and a filter offset) is now fitted to the
   8 cycles before the step, and what follows the step is its prediction:
   7.4% at tt and 3.8% at ss on the same runs.

Frequency pump's switched sink kicked the mirror gates
   The stage's switched sink (48 um, L = 1 um) hung on gn with the pump's
   sink. Each DN edge made or removed its channel and moved gn by about
   90 mV, which gn's 25 uA diode took several pulses to restore. The pump
   deck's sink pulses read 176, 237 and 264 uA in turn at tt, and the pump
   alone with ideal drive gave 184 to 274 uA over four pulses while its
   source fell from 369 to 337 uA: the deck was right, the cell did not
   settle. In the 490 uA pump the switched sink has L = 0.5 um, a quarter of
   the channel charge, and takes its gate from ib through 34 k with a 2.6 pF
   gate capacitor; gn now moves about 2 mV, and each side's pulses agree
   within 0.7% at tt, ss and ff (pump measurement on the schematic under
   signoff's models, runs of 2026-12-21). The pump measurement now fails when
   one side's pulses, warm-up included, spread by more than 3%.

Sequencer logic
---------------

A 135 MHz reference was in reach at tt
   The ``reference_135`` case expected ``ref_fail``, but the settled curves
   put band 0 at 32 times 135.8 MHz at the 0.9 V preset at tt (142.6 MHz at
   ff). The search ended in reach on band 0, as the rule says, and the case
   ran out of time while the gain was still being counted. The case now runs
   at ss, where band 0 reaches 128.9 MHz. Every out-of-reach case first checks
   from the corner's curves that the reference is beyond reach, and a 110 MHz
   case at tt covers the slowest band.

Step 3 judged without the flag's synchroniser
   With the flag held set for 100 cycles the logic's step 3 lasted 138.1
   reference cycles against the model's 132. The logic reads the flag through
   two flops, and the bench drives it once a 16 ns step; the bench compared
   the two within one logic cycle all the same. The bench now finds the rise on
   which the logic's own rule ends the step from the flag levels it drove, and
   requires that rise exactly. Where the clear run ends the step, the logic
   must end no earlier than the model and at most 10 reference cycles later.

Bench run time
--------------

Jitter bench spent two thirds of its time on the kicks
   Three oscillators ran 27 ns at 200 steps a cycle for 20 kicks 2 ns apart:
   5.4 of the bench's 7.9 CPU minutes at tt. Fitted on rising crossings alone,
   kicks closer than 1.25 ns leave fewer than three settled crossings each.
   The fit now reads rising and falling crossings, the kicks are 1.5 ns apart
   and the run takes 100 steps a cycle, the copies sharing every step: 21.5 ns
   and 1.8 minutes. The bench takes 4.1 CPU minutes at tt, 3.9 at ss and 4.6
   at ff, and the random jitter estimate moved from 0.452 to 0.446 ps at tt,
   from 0.558 to 0.556 ps at ss and from 0.315 to 0.290 ps at ff (its bias
   share by -9.5%).

The jitter estimate's bias share rests on a small cycle mean
   Most of the estimate is the tail's 1/f noise, which reaches the phase
   through the impulse sensitivity's cycle mean weighted by that noise. The
   mean is -0.003 to -0.008 against an rms of 0.36, so fit settings that kept
   the rms within 4% moved the bias share by up to 16%: kicks 1 ns apart at
   200 steps a cycle gave -14% at ss, and kicks from 3 ns on, still in the
   start-up's swing, +11% at tt. At ff, kicks 1.5 ns apart moved rj by +2.4%
   at 200 steps a cycle and by -7.8% at 100. The estimate carries that spread.

Model bench spent half its time on the PFD sweep
   It ran the pfd bench's 40-cycle sweep at 20 ps steps with the divider driven
   at 4 GHz: 213 of 455 s at tt and 336 of 565 s at ff. None of the model's
   bandwidth, margin, lock or relock figures moved when the dead zone or the
   flag moved by 6 deg. The model bench now stops the sweep after its forward
   pass (22 cycles, 4 deg steps around each edge) and drives the divider's div4
   node from a 1 GHz clock into the divider's own TSPC stages: 92 s at tt and
   107 s at ff. The dead zone moved by up to 1.5 deg at tt (the coarser steps),
   the UP charge at 200 deg by 0.2% and the DN charge by 2.8%; the four loop
   figures did not move, and the bench takes 5.3 CPU minutes at tt and 5.6 at
   ff. The pfd bench keeps the whole sweep.

The main band's curve sets the lock time
   Moving the main band's settled curve by 1 MHz (0.025%) moved the model's
   lock time by 7 to 9% at tt, and dropping two to four of its nine points by
   7 to 15%. Cold starts of 6 ns fail the settling check (3 MHz over the read
   window) and 7 ns read 0.7 MHz low, so the oscillator runs keep their 8 ns
   start, their 3 ns holds and all nine points.

Frequency pump not settled in its deck
   The pump deck's sink pulses read -164, -220 and -245 uA in turn at tt (the
   warm-up, then the two measured), so ``fll_sink_a`` depends on how many
   cycles run; 2% on it moves the model's lock time by 0.7%. The cell was at
   fault: see "Frequency pump's switched sink kicked the mirror gates" under
   Dead-zone PFD and frequency pump.

Lock time grew past 2 us when the detector was re-tuned
   With the sampling loop brought to 4.0 to 4.7 MHz, the model's worst lock
   time rose to 3.46 us at tt and 2.91 at ff (1.96 at ss), while the lock flag
   still came at 1.44 us. Traces of the worst cases show three parts. A start
   between 180 and 315 deg turns into a lead after the PFD's reset, so the
   plain loop first pumps the wrong way and pins vc at the curve's flat end
   for up to 34 cycles. The frequency loop's proportional kick (325 uA into
   4.08 k) then meets the pump's compliance, overshoots by 35 to 40% and
   decays in about 0.3 us, so step 3 can end on its 116-cycle least length
   with 5 to 10 MHz left on C1 and the flag clear. The sampling loop's 2 to
   3 uA then pulls that in through cycle slips over 1 to 2.5 us. A longer
   step 3 (160 to 164 cycles) meets 2 us with no margin; an ideal exit with
   C1 and the oscillator within 1 MHz still gives 1.78 to 2.10 us. The fix
   needs a frequency path that does not pass through R1, or more integral
   current in the sampling loop; it is open, and the lock flag does not see
   the residual error. Closed later by the stronger frequency pump: see
   "Lock time 2.44 us at tt".

Loop gain and acquisition
-------------------------

The gain code followed a mean slope, not the slope at lock
   The code took the band's gain from its 0.6 and 1.2 V points. The curves
   are S-shaped and the lock point lies anywhere within a band step above the
   search preset, so at ff the slope at lock was 1.2 times that mean, the code
   matched tt's and the model gave 8.24 MHz (model bench, CI run of
   2026-12-21). A secant from 0.9 to 1.2 V, reviewed first, still left the lock
   point anywhere from 0.86 to 1.13 V at ss, where the slope falls from 260 to
   116 MHz/V: 2.5 to 5.9 MHz over the reference range in 125 kHz steps (model,
   recorded parameters). The preset ladder now taps 4/12, 5/12 and 7/12 of the
   supply (0.6, 0.75 and 1.05 V at 1.8 V), the search runs at the mid preset,
   and the gain is counted at the mid and high presets over 4096 cycles each
   with the target at 195 MHz/V. The model benches of 2026-12-21 give 4.21,
   4.10 and 4.60 MHz at tt, ss and ff at 125 MHz, and 3.13 to 5.12 MHz over
   the whole reference range on the recorded parameters, with every band and
   code that the counts may give.

Band 15 out of reach at ff once the presets moved
   At ff's 0.79 V mid preset the slowest band runs at 32 x 122.4 MHz, so a
   121.875 MHz reference would end the search on band 15 still fast and raise
   ``ref_fail`` for a reference inside the specification's range. The search
   now counts band 15 once more at the high preset and flags the reference
   only when it is still fast there. The logic bench's case
   ``reference_121_875_ff`` takes that path.

Lock time 2.44 us at tt
   The causes are in "Lock time grew past 2 us when the detector was
   re-tuned". A switched capacitor of 2 to 10 pF on vc during step 3 only,
   meant to soften the kick, made it worse in the model (3.0 us to no lock at
   tt), and so did a weaker pump (0.5 and 0.7 times). A pump 1.5 times
   stronger, 490 uA a side, hands over within 0.24 MHz in every model case,
   and the lock points on the steeper part of the curves help: 1.50, 1.70 and
   1.48 us at tt, ss and ff (model benches of 2026-12-21; 1.49, 1.67 and
   1.51 us in the third CI run, after the sampling pump's balance moved). The
   relock after a PFD upset rose from 0.12 to 0.20 us to 0.33 to 0.83 us,
   since the guarded pulse now carries 1.5 times the charge.

Loop run started 30 deg from its lock point
   With the lock point near 0.8 V and gain code 0 or 1, the loop bench's
   start, aimed at the sine's zero, began 25 to 30 deg from where the loop
   settled, and at ss the 60-degree step then landed near the detector's
   peak: 6.1 deg over the judged cycles against 5 (loop run of 2026-12-21).
   Two causes. The probe's correction of C1 used the secant between the
   presets, 241 MHz/V at ss where the slope at lock is 273, so the run began
   250 ppm off; it now uses the band's slope from a three-level run about the
   tuned point, which the model's curve reuses. And the sampling pump's
   offset put the lock up the sine (see the next note). With both mended the
   loop locks at tt, ss and ff within 2.5, 1.8 and 3.7 deg; the settling
   cycles still start 12 to 17 deg off, listed.

Sampling pump's offset at the new lock points
   With equal inputs the pump sources 1.16 uA at 0.8 V and balances near
   1.07 V at tt (spur bench of 2026-12-21, schematic, code 2), about 30 deg of
   code 0's sine. Held on in a DC run its legs balance at 0.72 V, where out
   equals the down diode's drain, with 2.5 uA/V of slope: 1.1 from the pfet
   legs and 1.3 from the 0.15 um nfet output cascodes' threshold shift with
   drain voltage. The other +1.4 uA at 0.8 V is charge at the pulse's edges.
   Between pulses the sources of the output cascodes drift to cut-off and are
   refilled from out, and at turn-on that charge meets mirrors held 0.13 V
   (nfet) and 0.26 V (pfet) from their rails. The edge charge hardly scales
   with the gain code, and ss, hot, reads 0.4 uA lower than tt and ff (0.72
   against 1.16 and 1.33 uA at 0.8 V), so no single size centres all three.

   Tried on the schematic (own runs of 2026-12-21: the pump alone over codes
   0 to 2, and the spur bench): nfet output cascodes of 0.35, 0.5 and 1 um
   with their replica cut the down side's slope to 0.2 to 0.4 uA/V, and at
   1 um held the offset within -0.3 to +0.7 uA over 0.7 to 0.95 V at every
   corner and code. Their sources then refill from vtune through the whole
   off time: ripple 214, 351 and 777 uV and spur -72, -68 and -61 dBc at tt,
   against 43 uV and -86 dBc. A four times longer device under vcn's replica
   raises the nfet mirrors' drains to 0.26 to 0.43 V and keeps the spur
   (-84.9, -90.5 and -84.0 dBc at tt, ss and ff), but leaves 0.94 uA at 0.7 V
   at tt and 1.36 uA at ff. That longer device went in: at 0.8 V the offset
   is 0.15, -0.51 and 0.64 uA at tt, ss and ff (from 1.16, 0.72 and 1.34),
   at 0.7 V 0.94, 0.44 and 1.36 uA, with the detector's gain within 2%. The
   rest is open; a keeper on the off legs' cascode sources is the next
   candidate.

Loop gain fell at the hot crossing
   The pump pulse ran between two ramps discharged by copies of the bias
   current, and the beta multiplier gives 18 uA cold and 36 uA hot, so the
   pulse was 1735 ps at ss and -40 C and 522 ps at ff, 125 C and 1.71 V
   (spur bench of 2026-12-20). The gain code reads the oscillator alone, and
   the model gave 2.25 MHz of bandwidth at the hot crossing. At the three
   corners, where slow transistors are hot and fast ones cold, the bias
   current's drift and the oscillator's had cancelled within 2.9%. The
   ramps now discharge through a resistor into gate capacitance from the
   reference edge, so the width is an RC time. At the hot crossing the model
   now gives 5.17 MHz, 57.9 deg and 1.45 us to lock, and the transistor loop
   locks within 2.07 deg (model and loop runs of 2026-12-21 on the RC pulser).

An RC pulse on MIM plates doubled the passives' share
   The first RC ramps were MIM plates, whose corner follows the resistor's:
   1.27 and 0.76 of typical width at high and low passives (own pulser runs
   at tt). A fresh review showed that this would use up the loop-gain window
   at ss and ff. nfet gate capacitance does not follow the passive corner,
   which leaves the resistor's +/-14%.

The cold crossing wanted less gain than the code can give
   With res_high_po ramps the pulse was 1289 ps at the cold crossing against
   1009 at tt (pulser bench), because the ramps' trip and switch add about
   +19% cold beyond the resistor's -3%. The oscillator's gain there is
   396 MHz/V (band 5), and the gain code sits at its lowest already at tt
   and ff, so the model's 8.32 MHz at the cold crossing on the old pulser
   scales to about 6.2 MHz (an estimate from the pulse widths). The ramps'
   resistors are now n-diffusion, which rises 23% from -40 to 125 C and
   moves +/-10% with the passive corner: 1020, 1175, 902, 1116 and 1082 ps
   at tt, ss, ff, the cold and the hot crossing (pulser bench).

Detector benches stepped their sources inside the later pulse
   The RC pulse ends up to 2.9 ns after the sampling edge at ss, where the
   bias pulse had ended by 2.3 ns. The detector benches stepped the tank's
   phase and the gain code 5 ns before each edge, which is 3 ns after the
   edge before, inside the pump's tail, and the model bench's repeated case
   at ss read 0.60 fC apart, against the 0.5 fC that its settling check
   allows. The benches now step their sources 3.5 ns before the edge, where
   the sampler tracks again: 0.08 fC apart in a rerun of the same deck.

Frequency loop wound up against the cold band's peak
   At the cold crossing the model's lock took 10.62 us from 2% low at
   180 deg. Band 5 there peaks 0.27 V under its lock point and folds below
   it, and the frequency pump's 1.49 V kick through R1 drives vc past the
   peak, so C1 winds up to the top of the curve and step 3 ends with 16 MHz
   left in it, under the flag. No rule on the flag, the latch or the counts
   saw it in step 3, but the sampling loop's slips afterwards set the flag on
   every cycle; step 4 now returns to step 3 after 16 such cycles instead of
   its 1024-cycle timeout, which brings the case to 3.03 us and the point's
   worst to 3.33 us. The wind-up is now stopped by a floor on vc in the
   frequency pump: while DN is on, a follower into the sink's own node takes
   over the sink as vc falls to 0.34 to 0.49 V, a level that rises at cold
   with the varactors' folds, so C1 stays off the fold; the model takes the
   sink's measured curve. The cold crossing locks in 1.50 us and the other
   points within 1.74 us (model bench runs of 2026-12-21 on the floor). At
   the cold crossing with the reference 0.35% higher, where band 5 locks
   37 MHz under its peak, it still takes 4.42 us: the frequency loop's
   overshoot is larger than that room (Loop design, section At the slow,
   cold crossing; listed).

First floor on vc missing when step 3 began
   The first floor took its gate bias from the pump's own mirror, which is
   off until ``en``, through 2 uA into 2 pF: after ``en`` rose the floor took
   0.8 us to form, longer than the wind-up it was there to stop. Its
   follower also fed the sink's node on idle, which held the idle node up to
   150 mV above vc near the floor. And its level, a tap at 3/17 of vdd, was
   the same at every temperature: with the reference moved 1400 ppm up, for
   the whole cell's load that the model bench then left out (1836 to
   1936 ppm), the cold crossing took 1.98 us. The gate now
   sits on a pfet diode fed with 20 uA from vdd, so it is set before the
   search ends and rises at cold with the varactors' threshold, and the
   follower's drain is switched with DN.

The gain code was counted before the high preset had settled
   The gain's count at the high preset began 64 logic cycles (1.02 us)
   after hold_high rose, while vc reached the preset only through the
   ladder's tap (35 k) and a transmission gate that was nearly off there: at
   7/12 of 1.71 V its nfet had 0.71 V of gate drive and its pfet 0.71 V of
   back bias, so at ss, -40 C the gate was 1.3 M near the preset (100 nA
   into vc). The model bench, counting each band along the preset's settling
   vtune on transistors, read vtune 72 mV short on average over the window
   at the cold crossing: 33.3 counts against 52.5 settled, code 1 against 0
   (5.79 MHz), and code 2 against 0 at both reference ends. At tt the count
   read 2.9 counts low, and 121.875 MHz took code 1 against 0 at tt and 2
   against 1 at ss (runs of 2026-12-22 on commit 00456b1, schematic, detector
   extracted). The logic bench missed it because its plant held vc at the
   preset at once. The preset gates' pfets are now low-threshold, 2 to 8 k
   near their presets at the corners and crossings, and a count, and step 3,
   wait until the hold pins have stood for 512 logic cycles (8.2 us), since
   the ladder charges C1 through R1 with about 2 us even through a perfect
   gate. The high window now reads 0.01 to 0.37 mV from the preset on
   average and every code equals the settled one at tt, ss, ff and both
   crossings. The plant charges the filter through a source resistance
   fitted to the same run (34 to 51 k).

Gain code 3 with fast transistors at 125 C and 1.89 V
   No row held fast transistors hot at the high supply. There the tank
   peaks at 1.29 V against 1.06 to 1.08 V at the corners, the band's curve
   flattens above the lock point (160 MHz/V between the presets, 216 at the
   lock point of band 6, 0.79 V) and the detector's gain at code 2 is
   4.42 uA/rad against 3.33 at tt. The counts read 25.4, code 3, which the
   detector measures at 1.23 times code 2: 7.44 MHz at 125 MHz and 6.32 at
   128.125 MHz (model bench, 2026-12-23). The same rule took code 3 at
   121.875 MHz at the hot crossing (5.58 MHz) and with slow transistors and
   low passives (5.85 MHz), and at the hot crossing's 125 MHz the count sat
   0.03 above code 3's edge. Every count under 28 came from such a hot tank.
   The sequencer now stops at code 2 and leaves code 3 to manual mode; the
   loop at that point reads 4.15, 5.94 and 5.07 MHz at 121.875, 125 and
   128.125 MHz, and the hot crossing holds 3.76 to 5.85 MHz over the whole
   reference range. At 1.89 V the range between those references still
   reaches 6.67 MHz where a lock point falls below the mid preset, and no
   single code holds it; the next note mends it.

Gain code 2 for a lock point below the mid preset
   After code 2 became the highest, the rows' three references held with
   fast transistors at 125 C and 1.89 V, but between them a band kept a
   count slow locks below the mid preset, where its curve runs steepest:
   band 4 at 127.875 MHz locks at 0.731 V with 244 MHz/V against 160 MHz/V
   between the presets. The model bench, with that reference searched with
   one div64 edge more, read 6.93 MHz on code 2 (run of 2026-12-26 on the
   earlier rule, in a copy of the tree), and over the range every band's
   curve gave up to 6.86 MHz, 22 of 71 cases over 6 (model). The two counts
   read the mean slope between the presets, not the slope at the lock
   point, but the mid count's excess over 2048 tells where the lock point
   lies. Code 2 now drops to 1 when the two counts add up to under 4096, a
   lock point in the lower half of the span: 5.99 MHz at that case and 3.54
   to 5.77 MHz over the range there, and every recorded corner and crossing
   but the two listed ones holds 3.19 to 5.77 MHz. Shares from 0.375 to
   0.75 of the span hold every recorded set; half is the logic's plainest
   test and sits near the middle. Lowering codes 1 and 0 too took ss to
   code 0 at 125 MHz and its least bandwidth to 3.28 MHz for nothing;
   dropping code 2 to 0 below the mid preset gave 5.56 MHz at most but
   3.23 MHz at least with low passives (model, on the same curves and
   ``tests/test_logic_checks.py``'s expectations).

Drawn detector and I/Q trim
---------------------------

Spread mirror units failed the spur bench's settling test
   The first layout spread each output leg's mirror units along the whole
   pfet strip, beside XMp1's. Their drains' wiring held charge between pulses,
   and the spur bench's offset run read 0.55 and 0.64 fC between its opening
   and closing cycles at lock at tt and ss, over its 0.5 fC (the schematic
   gives 0.40 fC). Each leg's units now sit grouped under their own switches:
   0.35, 0.39 and 0.17 fC at tt, ss and ff (sspd sign-off run of 2026-12-21).
   The legs match XMp1 over about 15 um instead of across the strip.

Extracted detector doubled the benches' detector runs
   Magic writes every finger as a device, 264 against the schematic's 93
   lines, and the spur bench's lock-point run took 50 s of CPU against 27 s
   on the schematic under the same load. ``make layout`` now merges each
   device's parallel fingers into one device with ``m`` fingers and their
   mean junctions, keeping every extracted capacitor: 23 s, with the first
   cycle's charge within 0.07%.

Trim too narrow for the oscillator's mismatch
   On the first iq runs (eighteen mismatch samples, 2026-12-21) the error
   before trim spanned -10.8 to +18.2 deg, against the trim's 16 deg in all
   (about 0.5 deg a step on the I tank only); eleven runs ended a pass at
   code 0 or 31, up to 7.26 deg after the trim. The error is the tanks':
   at code 16 the tanks differ from quadrature by +18.0 and -11.0 deg in
   samples 5 and 6 at tt, the phase buffers by 1 deg less. The trim now
   drives the same units on both tanks, the code on I and its inverse on Q,
   with units of 0.8 um: about 1.4 deg a step and +/-21 deg, which reaches
   every sample with codes to spare.

Error after trim still over 1.5 deg at one sample
   With the wider trim, 17 of the 18 runs end within 1.5 deg and sample 6 at
   ss ends at -1.88 deg. Each pass ends up to one code below its crossing,
   and the two passes leave about 0.5 deg uncancelled, so the residual
   reaches one and a half steps. Units of 1.0 and 0.7 um gave 2.28 and
   1.79 deg (the finer step put two passes at a limit). Five bits cannot
   give the +/-22 deg these samples need with a step under 1 deg; the row
   stays open, with a sixth bit or a less sensitive tank pair as the fix.
   The trim now has seven bits, half and quarter units below the same five,
   and each pass searches the six upper bits with the trim midway between
   the passes' crossings: all 18 runs end within 1.5 deg, the worst +1.46
   deg at sample 6 at ff, of which the detector's uncancelled offset is
   +1.41 (iq runs of 2026-12-22, schematic).

Trim pass beyond the trim's reach
   On a draw of 20 mismatch samples from seed 3005 (``make iq-draws``), the
   seven-bit trim put sample 13 at +19.6 deg before trim at tt and +21.8 at
   ff. The detector's offset puts the two passes' flips up to 58 codes
   apart at tt (about 19 deg), so the second pass's flip at tt and both
   flips at ff lay below code 0; those passes ended at their limit and the
   midpoint landed high: 2.71 deg after trim at tt, 5.39 at ff, and three
   passes of the draw at a limit. CI's six samples reach +17.9 deg, where
   every pass still flipped inside the codes, and no row counted the passes
   at a limit. The error before trim has 6.5 deg rms over 240 samples at tt
   (seeds 2000 and 3001 to 3008, the bench stopped after its first window),
   and 3 of them lie beyond 17 deg. The trim now has an eighth bit of 32
   units: twice the range at the same step, about +/-42 deg at tt and +/-36
   at ff. On the same draw no pass ends at a limit, and sample 13 ends at
   0.83, 0.70 and 0.94 deg at tt, ss and ff. The added units put about one
   band step of capacitance on each tank, so band N now runs within -0.26
   to +0.33% of where band N + 1 ran, with its gain within 1% (vco bench at
   tt, ss and ff).

Two-pass trim missed the null by up to 1.4 deg
   With the trim's step taken out, the mean of the two passes' crossings
   missed the code of zero error by -0.35 deg on average and by up to -1.26
   deg on the five-bit trim, and by +0.32 on average and up to +1.41 on the
   seven-bit one (iq runs at tt, ss and ff, samples 1 to 6). The detector
   alone, driven without mismatch by each ss run's own four line waveforms,
   misses by the same amounts within 0.2 deg: the lines cause most of it,
   not the detector's mismatch. Two parts were found. A multiplier nulls the
   midpoint of the rising and falling crossings, so the error at the rising
   crossings keeps half of the duty difference between I and Q, and the
   error at the falling ones the other half with the opposite sign: at
   sample 6 at ss, +0.51 and -1.30 deg. And the exchange's 4 um pfet
   switches, about 1 k each, give each line a delay into its port that
   follows its common mode, which the exchange does not flip: about 0.02 deg
   per mV between I and Q. Exchange switches of 16 um with gateless dummies
   cut the second part on the five-bit trim (worst -1.02 deg), but with the
   seven-bit trim the worst error after trim rose from 1.46 to 1.70 deg
   (sample 6 at ff), and each line's load rose from 27 to 65 fF; the change
   was not kept (I/Q bench, Attempts). The first part needs phase buffers
   whose duties match better, or a detector that times single crossings.

Bench stopped with no decision on a creeping average
   At sample 5 at ss the detector's average still moved 0.34 mV toward the
   comparator's trip point after six settings, against 0.25 mV allowed,
   though it lay 5 mV from it; the bench ran out of its 60 checks and gave no
   value. An average that still creeps after its settings now starts the
   same 20 ns limit as a settled one, after which the level is taken from
   where the comparator's first stage heads and counted as unresolved.

Near-trip level taken wrong from the comparator's heading
   On the seven-bit trim, about 3.5 mV a code at the detector's averages, a
   trial can settle within a mV of the comparator's trip point. At sample 4
   at tt the second pass's code 44 settled at +0.43 mV with the comparator
   high; after the 20 ns limit the first stage still
   drifted down at 0.8 mV/ns, the bench took the level as low, and its own
   check stopped the run: a low decision's average lay 1.25 mV above a high
   one's. With the limit at 100 ns the same trial read high after 50 ns.

Stop time sent with fewer digits than compared
   At sample 1 at ss the bench asked ngspice to stop 2 ns on, sent the time
   rounded to seven digits, and ngspice stopped 5 fs short of the unrounded
   time, which the bench reported as a transient stopped short. The bench
   now sends ten digits and compares against the time as sent.

I/Q residual from the phase buffers' swings
   After the eighth trim bit, one run of the draw from seed 3005 still ended
   over 1.5 deg (tt, sample 20, -1.57 deg) with no pass at a limit. Taking
   the kit's mismatch off one group at a time traced it to the phase
   buffers' duty split and to the detector reading the I and Q lines' swing
   difference as phase, fed by the buffers' replica in triode (I/Q bench,
   Results). Three buffers were tried on the draw (60 runs) and on CI's
   samples, schematic, 2026-12-23. A regular-threshold pair and replica
   device with gates at 0.78 vdd and loads of two 6.5 um strips (five times
   the area) gave 2.73 deg at ss sample 4, where the I lines swung 1.21 Vppd
   against Q's 0.87, with 3 of 58 runs over and two stopped by the bench's
   trip check (opposite decisions 0.19 and 0.04 mV inverted). The same with a
   4 um replica device (tail current 1.77 to 1.94 mA on the lone buffer's 12
   draws) gave 1.73 deg on the draw (ss, sample 15) and 1.55 on CI's ss
   sample 5 (tt and ss run). The lvt pair at 0.7 vdd with those loads and
   replica gave 1.501 on the draw (ss, sample 19) and 1.78 on CI's tt sample
   6, 2 of 18 over, against 1.31 for the design in use. The kit draws each
   device's mismatch in netlist order, so a changed device redraws every
   later one on the same seed and only the spreads compare: the half split
   spread by 0.35 to 0.43 deg rms a corner and the means by 0.30 to 0.78,
   the design in use not run for these. None was kept. The fix is a detector
   that does not read the swing difference, or buffers whose swings and
   duties both match better. The tap buffers use the same replica; their
   currents were not run.
