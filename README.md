# cobquad

cobquad is a 4 GHz quadrature clock generator for the transmit side of a
16 Gb/s quarter-rate serializer lane, on SKY130 at 1.8 V. It multiplies a
125 MHz reference by 32. A sub-sampling phase detector samples the oscillator
directly on the reference edge, so the phase loop has no divider in it. A
frequency loop through the divider acquires as a plain PFD loop and then gains
a dead zone, from where it stays silent for any divided-clock phase error under
180 deg. The detector's pump pulse is timed by RC ramps, not by the bias
current, so the loop's gain holds over the supply and temperature range.
Every analog block is a hand-written SPICE subcircuit of kit devices.
The sampling detector and its pump are also drawn, by `layout/sspd.py`, and
every bench that holds them simulates their extraction.

```
            ref (50 ohm, 0.3 ns edges)
                 |
             [ref_buf]----------------------------+----------------> ref_ck (logic)
                 |                                |
             [pulser] sample, pump pulse      [pfd_dz]<------- div32, div16 ---------+
                 |                                | up, dn beyond 180 deg            |
   tap_i --> [sspd] sampler and pump          [fll_cp] active single-ended pump      |
                 |                                |                                  |
                 +------------> vc <--------------+   [lpf] third order, preset      |
                                 \--> vtune                                          |
      [bias] --> [qvco] two tanks, coupling pairs, banks, trim, coils               |
                   | I             | Q                                               |
        [phase_buf] [tap_buf]   [phase_buf] [tap_buf]                                |
            |          |            |          |                                     |
        clk_i_p/n    tap_i      clk_q_p/n   [divider] cml_div2, cml2cmos, tspc_div2 x5
                 [qed] Gilbert cell on the outputs, RC average, comparator --> logic
```

## Results

Figures from the whole `signoff run` of `.ci/run` on a clean clone of
commit e09399d on 2026-12-23, every corner in one run. "Schematic" figures
are transistor simulations of the hand-written cells; in every bench that
holds the sampling detector (spur, loop, model, jitter) the detector is its
extraction ("detector extracted"). "Model" figures are the loop model on
block figures measured at the same corner, in the same run; the logic's
figures are RTL simulations. The run leaves them in
`build/signoff/cobquad/spec/table.md`, and the detector's own run in
`build/signoff/sspd/spec/table.md`.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.555 | 3.380 | 3.737 | schematic, `vco` |
| Highest frequency (GHz) | at least 4.10 | 4.412 | 4.215 | 4.581 | schematic, `vco` |
| Band overlap (%) | at least 10 | 75.8 | 71.7 | 77.8 | schematic, `vco` |
| Output swing (mVppd) | at least 600 | 962 | 978 | 982 | schematic, `vco` |
| Wrong divided periods | 0 | 0 | 0 | 0 | schematic, `divider` |
| Dead zone (deg) | at least 180 | 192.9 | 198.6 | 191.0 | schematic, `pfd` |
| 90-degree flag, reference leading / lagging (deg) | 70 to 110 | 89.7 / 90.2 | 89.6 / 90.4 | 90.0 / 89.9 | schematic, `pfd` |
| Filter zero (MHz, the project's row) | 0.55 to 1.2 | 0.820 | 0.632 | 1.072 | schematic, `lpf` |
| Reference spur, every pump held as in lock (dBc) | at most -40 | -79.8 | -80.0 | -84.0 | schematic, detector extracted, `spur` |
| Reference spur, drawn detector (dBc) | at most -40 | -79.8 | -80.0 | -84.0 | detector extracted, `spur` of `signoff/sspd.toml` |
| Loop's own spur from its output crossings (dBc) | | -58.0 | -59.5 | -57.9 | schematic, detector extracted, `loop` |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | at most 1.5 | 0.518 | 0.488 | 0.464 | schematic noise, detector extracted, into the model, `jitter` |
| Phase-loop bandwidth (MHz) | 3 to 6 | 4.34 | 4.79 | 4.46 | model, `model` |
| Bandwidth at 121.875 / 128.125 MHz (MHz) | 3 to 6 | 3.94 / 4.64 | 4.53 / 5.35 | 4.44 / 5.29 | model, `model` |
| Phase margin (deg) | at least 45 | 60.0 | 60.2 | 57.8 | model, `model` |
| Lock time (us) | at most 2 | 1.58 | 1.54 | 1.42 | model, `model` |
| Relock after a PFD upset (us, stretch) | at most 1 | 0.59 | 0.78 | 0.33 | model, `model` |
| Gain code chosen at 125 MHz | | 0 | 1 | 0 | schematic counts on the settling preset, `model` |
| References whose counted gain code is not the settled counts' | 0 | 0 | 0 | 0 | schematic counts on the settling preset, `model` |
| Loop locked on transistors | 1 | 1 | 1 | 1 | schematic, detector extracted, `loop` |
| Worst phase error over the last 10 cycles (deg) | at most 5 | 0.52 | 0.47 | 0.80 | schematic, detector extracted, `loop` |
| Frequency-pump pulses while locked | 0 | 0 | 0 | 0 | schematic, detector extracted, `loop` |
| Model against transistors, 60 deg step (%) | at most 20 | 4.3 | 2.9 | 11.6 | schematic and model, `loop` |
| Analog power (mW) | | 26.5 | 25.0 | 30.1 | schematic, detector extracted, `loop` |
| I/Q error before trim, six samples (deg, printed) | | -10.1 to +17.0 | -9.6 to +18.1 | -10.3 to +17.2 | schematic, `iq` |
| I/Q error after trim, worst of six samples, rising or falling crossings (deg) | at most 1.5 | 0.85 | 1.31 | 0.74 | schematic, `iq` |
| Least / greatest duty of the four phases (%) | 48 / 52 | 49.70 / 50.30 | 49.71 / 50.29 | 49.70 / 50.30 | schematic, `iq` |
| Logic bench failures | 0 | 0 | | | RTL, `logic` |
| Unknown outputs after reset | 0 | 0 | | | RTL and Yosys gates, `logic` |
| Detector area (um²) | | 3583.8 | | | layout, `signoff/sspd.toml` |

The locked file also holds the loop's model rows at the two crossings of the
supply and temperature range that the corners leave out, from the same run:

| Row | Limit | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | Source, bench |
|---|---|---|---|---|
| Phase-loop bandwidth (MHz) | 3 to 6 | 4.46 | 4.83 | model, `model` |
| Phase margin (deg) | at least 45 | 63.3 | 58.0 | model, `model` |
| Lock time (us) | at most 2 | 1.51 | 1.39 | model, `model` |
| Bandwidth at 121.875 / 128.125 MHz (MHz) | 3 to 6 | 3.53 / 3.42 | 3.94 / 5.13 | model, `model` |
| References whose counted gain code is not the settled counts' | 0 | 0 | 0 | schematic counts on the settling preset, `model` |

Every row built so far is met at tt, ss and ff and at both crossings. The
lock time over the reference range, which the locked file holds at tt and
both crossings, is not printed by the model bench yet; those three rows are
listed. At the cold crossing the bandwidth at 128.125 MHz reads 3.42 MHz,
14% inside the limit, where the seven-bit trim's curves gave 1.77 (listed as
`reference-end-cold`). The I/Q error after trim is met at all 18 runs, by
0.19 deg at sample 2 at ss, at both crossings outside CI (1.37 and 1.10 deg;
Range crossings), and on 59 of the 60 runs of `make iq-draws` (1.57 deg at
sample 20 at tt, listed as `iq-draws-residual`). At the slow, cold crossing the oscillator's
band folds 0.27 V under its lock point, and the frequency pump's kick
through R1 once wound C1 onto the fold (10.62 us); the frequency pump now
has a floor on vc that rises at cold with the varactors' pfet threshold
(0.34 to 0.49 V over the range), and the cold crossing locks in 1.51 us
(Loop design, sections Floor on vc and At the slow, cold crossing). The
model bench moves its tuning curves by a probe of the whole cell, which runs
1863 to 1990 ppm slower than the oscillator block at the same vtune. The
pump pulse is an RC time (1020, 1175 and 902 ps at tt, ss and ff, 1116 and
1082 ps at the cold and hot crossings, `pulser` bench), so the bandwidth
holds at 4.34 to 4.83 MHz at all five points; the bias-timed pulse gave
2.25 MHz at the hot crossing. With the kit's passives against the
transistors (`make passives`) the model meets every loop row: 4.47 and
5.69 MHz (Range crossings, section Preset settling). With fast transistors
at 125 C and 1.89 V, where the loop's gain runs highest, `make
hot-high-supply` reads 4.26, 5.15 and 5.21 MHz at 121.875, 125 and 128.125
MHz, and 5.99 MHz, 0.1% inside the limit, at 127.875 MHz with band 4 kept a
count slow and its lock point below the mid preset (runs of 2026-12-26). The
sequencer's gain code stops at 2, and takes 1 in place of 2 for a lock point
in the lower half of the span between the presets. Over the reference range
on every band's settled curve the model holds 3.19 to 5.77 MHz at the three
corners, that point, the hot crossing and low passives
(`tests/test_logic_checks.py`); at the cold crossing it reads 2.62 MHz at
126.25 MHz and places no lock point at 19 references, and with high passives
it reads up to 6.72 MHz on code 0 (listed as `reference-range-cold` and
`reference-range-high-passives`; Loop design, section Sampling loop).

The oscillator's own mismatch spreads its error before trim by 6.5 deg rms
at tt (-19.0 to +19.6 deg over 240 samples). The trim drives both tanks over
about +/-36 to +/-54 deg with eight bits, 0.28 to 0.42 deg a code (I/Q bench,
section Results); the sequencer searches the seven upper bits twice,
with the detector's inputs exchanged for the second pass, and keeps the code
midway between the two passes' crossings. The error is judged at the rising
and the falling crossings, as a quarter-rate serializer times on both. The
detector nulls the midpoint of the two, so half the duty difference of I and
Q stays in each (I/Q bench, section Results). `lock` rises once the trim is
done, in a step of its own, and a return to the frequency loop keeps the
trim (Start-up sequencer). The band search leaves the lock point
on the steep part of each band's curve and the gain code reads the band's
gain across it. A count at another preset than the one before it waits
until the hold pins have stood for 8.2 us, since the ladder charges C1
through R1 with about 2 us, and the model bench counts each band along the
preset's settling on transistors, so the code it uses is the code the
logic reads (Start-up sequencer; Range crossings, section Preset
settling). The logic bench's plant was recorded again on 2026-12-22,
every band moved by the whole cell's load, with each corner's I/Q trim
step and each preset's source resistance. The spur row reads the vtune path with every pump held as in
lock; the locked loop's own output reads about 20 dB higher, from the
sampler pulling the tank through its tap buffer (Loop design, section
Reference spur), both well inside -40 dBc. The power row waits for
the logic's power and the flow rows for the flow. These, and the open
findings (the transistor loop's start away from its lock point, the model's
detector shape, lock over the reference range, where at the cold crossing a
reference 0.35% above 125 MHz takes 4.42 us, the cold crossing's bandwidth
at 128.125 MHz, the extracted detector's larger ripple, the plan's targets
not met), are listed in `signoff/pending`.

The transistor loop runs with the logic's outputs held at the levels that
the RTL drives in step 4 (dead zone, guard, frequency and sampling pumps on,
band and gain code as the search chooses them, trim at mid-scale, every
hold, bypass and clear low), and the logic bench checks that the RTL drives
exactly those levels there. After a latch event the RTL also raises `clear`
for two logic cycles, which the loop bench does not model; it only resets the
activity latch.

Each loop run settles for 8 reference cycles, then moves every later
reference edge by 41.7 ps (60 deg of the oscillator) and runs 32 more; lock is
judged over the last 10.

Whole runs of `.ci/run` on clean clones (install, the unit tests, `make
layout`, then `signoff run` on both configurations at once with their
planted faults, four in the IP's and one in the detector's) ended with exit 0: the IP's configuration in `SIGNOFF OPEN`,
the drawn detector's in `SIGNOFF PASS`. The table above quotes the thirteenth; the fourteenth and fifteenth ran on the same circuits and gave the same I/Q figures, and the sixteenth to nineteenth gave the same figures at tt, ss, ff and the cold crossing; the hot crossing's column is the eighteenth's and nineteenth's, where code 2 drops to 1 for a lock point low between the presets. Their costs on 8 cores, the first eleven on one machine, the twelfth and thirteenth on a slower one (a 2.0 GHz virtual EPYC), the fourteenth to nineteenth on an 8-core virtual EPYC whose clock was not read:

| Run of 2026-12-21 | Wall time | CPU time | Loop CPU at tt, ss, ff | Model | Spur | Jitter | I/Q, 18 samples |
|---|---|---|---|---|---|---|---|
| first (bbd8f1c) | 50.3 min | 230.5 min | 22.2, 22.2, 23.2 min | 8.1 to 9.0 | 8.6 to 10.0 | 6.3 to 6.9 | |
| second (fbc9930), spur bench cut | 66.4 min | 261.5 min | 25.7, 24.3, 25.6 min | 7.2 to 8.6 | 5.7 to 6.5 | 6.8 to 7.3 | |
| third (b0369c7) | 41.1 min | 178.3 min | 17.9, 17.3, 18.5 min | 6.0 to 6.6 | 3.8 to 4.6 | 4.5 to 4.7 | |
| fourth (0a34f6f) | 45.4 min | 190.9 min | 19.6, 19.2, 20.3 min | 6.6 to 7.6 | 4.6 to 5.2 | 5.2 to 5.7 | |
| fifth (7374218) | 68.3 min | 337.5 min | 25.7, 25.9, 26.9 min | 11.3 to 11.6 | 8.1 to 8.7, and 7.6 to 8.2 in the detector's run | 8.2 to 9.0 | 63.5 |
| sixth (7365663), with both crossings' model rows | 48.9 min | 260.3 min | 19.1, 18.4, 19.8 min | 8.3 to 12.2, five runs | 5.5 to 6.0, and 5.8 to 6.2 in the detector's run | 6.1 to 6.4 | 43.8 |
| seventh (9ea4915), this design, no other run beside it | 35.6 min | 176.3 min | 13.0, 12.6, 12.9 min | 4.2 to 6.2, five runs | 3.4 to 3.8, and 4.5 to 4.8 in the detector's run | 4.7 to 4.8 | 26.9 |
| eighth (93dcb21), this design, no other run beside it | 27.1 min | 150.8 min | 10.4, 10.3, 10.2 min | 6.0 to 7.9, five runs, each with a whole-cell probe | 2.5 to 2.7, and 10.7 in all in the detector's run | 3.6 to 3.8 | 22.0 |
| ninth (ca4ae7a), the same design, no other run beside it | 30.6 min | 153.8 min | 12.4, 12.3, 13.0 min | 7.4 to 9.2, five runs | 2.4 to 2.7, and 7.3 in all in the detector's run | 2.5 to 2.7 | 16.6 |
| tenth, on 2026-12-22 (9371399), seven-bit trim, no other run beside it | 24.9 min | 138.1 min | 10.2, 10.1, 9.9 min | 6.1 to 8.1, five runs | 2.5 to 2.6, and 6.8 in all in the detector's run | 2.4 to 2.5 | 21.6 |
| eleventh, on 2026-12-22 (2fd36e5), spur bench with every pump, plant recorded again, no other run beside it | 23.2 min | 134.8 min | 7.9, 7.3, 7.7 min | 5.1 to 7.1, five runs | 3.8 to 4.1, and 12.5 in all in the detector's run | 2.4 to 2.5 | 21.2 |
| twelfth, on 2026-12-23 (e09399d), preset wait and counted gain code, on a 2.0 GHz virtual EPYC, no other run beside it | 64.5 min | 402.9 min | 20.1, 19.5, 20.0 min | 14.8 to 21.3, five runs | 12.1 to 13.5, and 37.4 in all in the detector's run | 7.6 to 8.0 | 69.4 |
| thirteenth, on 2026-12-23 (6df76ef), eight-bit trim, plant recorded again, same machine, no other run beside it | 68.6 min | 426.3 min | 21.8, 20.7, 22.1 min | 17.0 to 25.0, five runs | 12.4 to 14.1, and 36.5 in all in the detector's run | 7.3 to 7.7 | 77.5 |
| fourteenth, on 2026-12-23 (d1096fd), the same design | 69.0 min | not recorded | | | | | |
| fifteenth, on 2026-12-23 (b2f4f77), the same design, no other run beside it | 32.8 min | 181.1 min | 10.9, 10.9, 11.2 min | 6.7 to 9.1, five runs | 5.2 to 5.9, and 5.1 to 5.7 in the detector's run | 2.8 to 2.9 | 29.0 |
| sixteenth, on 2026-12-23 (57403a4), gain code stopping at 2, no other run beside it | 42.0 min | 242.2 min | 14.7, 13.7, 13.9 min | 7.8 to 11.9, five runs | 7.3 to 7.5, and 7.8 to 8.3 in the detector's run | 4.4 to 4.8 | 40.7 |
| seventeenth, on 2026-12-24 (c226116), the same circuits and logic, no other run beside it | 45.4 min | 258.7 min | 16.6, 15.7, 16.8 min | 10.0 to 13.6, five runs | 7.2 to 7.6, and 7.7 to 8.3 in the detector's run | 4.3 to 4.6 | 41.3 |
| eighteenth, on 2026-12-26 (8c380fc), gain code 1 for a low lock point, no other run beside it | 28.0 min | 160.3 min | 8.5, 8.5, 9.7 min | 5.5 to 8.2, five runs | 5.0 to 5.1, and 5.0 to 5.3 in the detector's run | 2.8 to 3.2 | 25.6 |
| nineteenth, on 2026-12-26 (9b189f9), the same circuits and logic, no other run beside it | 30.3 min | 173.5 min | 11.0, 11.2, 10.7 min | 6.7 to 9.3, five runs | 4.9 to 5.4, and 5.0 to 5.3 in the detector's run | 2.6 to 2.8 | 27.2 |

The fifteenth run, on the same circuits as the thirteenth, took 32.8 minutes and 181.1 CPU minutes: every bench counted 0.37 to 0.50
times its thirteenth-run CPU (the iq bench's eighteen samples 29.0 against
77.5), for a cause not found; its wall time is just over the
specification's 30 minutes on 8 cores, and its CPU time over the 150 that
keep a 2-core machine within CI's limit. The fourteenth's wall time is the
one that the issue tracker recorded (4138 s); its CPU time was not read.
The sixteenth took 42.0 minutes and 242.2 CPU minutes, 1.3 times the
fifteenth's on nearly the same benches (the logic bench 1.81 CPU minutes
against 1.61 in the run of 403f089), for a cause not found; the tightest
bench stayed 2.9 times inside its `minutes` (a model run at 11.9 CPU minutes
against 35). The seventeenth, on the same circuits and logic, took 45.4
minutes and 258.7 CPU minutes, its tightest bench 2.6 times inside (a model
run at 13.6 against 35). The eighteenth took 28.0 minutes and 160.3 CPU
minutes, inside the specification's 30 minutes on 8 cores and still over the
150 CPU minutes; every bench counted 0.5 to 0.7 times its seventeenth-run
CPU, for a cause not found, and the tightest stayed 4.1 times inside its
`minutes` (the logic bench at 1.45 CPU minutes against 6; a model run at
8.2 against 35). The nineteenth, on the same circuits and logic, took 30.3
minutes and 173.5 CPU minutes, just over the specification's 30 minutes; its
tightest bench stayed 3.8 times inside (a model run at 9.3 CPU minutes
against 35).

The thirteenth run is on the design this page describes: the twelfth's,
with the eight-bit I/Q trim, its seven-bit passes in the sequencer and the
plant recorded again. Its IP spec stage took 56.1 minutes and its faults
11.5 (the pulser fault reruns the model at the hot crossing alone); the
detector's run took 17.3 minutes beside it. CPU time is `time` around
`.ci/run`. It ran on the twelfth's machine, slower than the eleven before
it: there the same logic bench took 0.87 CPU minutes, here 3.26 in the run,
and the model, loop, spur and jitter benches counted 2.5 to 3.3 times their
eleventh-run figures. By each bench's own count every bench that counts
stayed at least 1.4 times inside its `minutes` (a model run at most 25.0 CPU
minutes against 35, a loop run 22.1 against 80, a spur run 14.1 against 30,
a jitter run 7.7 against 25, an iq sample 5.3 against 13, the logic bench
3.3 against 6). The iq bench's fourteen trials a sample took 77.5 CPU
minutes for the eighteen samples, against 69.4 on the seven-bit trim. The
whole run's 426.3 CPU minutes are far over the 150 that keep a 2-core
machine within CI's 120-minute limit, and its 68.6 minutes over the
specification's 30 on 8 cores; on a 2-core machine of this speed CI would
not finish in 120 minutes. This is listed as `ci-cost-slow-machine`. On the
earlier machine the tenth and eleventh runs took 138.1 and 134.8 CPU
minutes, and the same decks' counts varied by 10 to 25% from run to run
there, for a cause not found.

Only `SIGNOFF PASS` from `signoff run` counts as signed off; the IP's run ends in
`SIGNOFF OPEN`, with every row that is not met yet, and every part of the
design that is not built yet, listed in `signoff/pending` with its best figure
or its reason.

## Layout

The sampling detector and its pump (`sspd`) are drawn with klayout.db shapes
by `layout/sspd.py` (`make layout`; the GDS is built, not kept in git). The
block is 41.5 by 86.4 um, 3583.8 um² (`sspd.area_um2`), with 553 fF of wiring.
`signoff run signoff/sspd.toml` finds it clean in Magic's full rules and the
kit's KLayout deck, matches it against the schematic (93 devices, 12 ports),
and runs the spur bench on its extraction among its neighbours' schematics.
Its floorplan is in Sampling detector layout, section Floorplan.

<img src="doc/plots/layout.png" width="280" alt="sspd layout">

## Running it

The project needs `signoff` (the sign-off command installed on the design
machines at `/usr/local/bin/signoff`), ngspice, the SKY130 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `pyproject.toml`. Each of the
two commands below does its own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | the whole transistor loop at typical, its lock plot in `doc/plots/lock.png`, and a verdict naming the rows met and missed |
| `make test` | the unit tests, `signoff run` on every configuration in `signoff/`, then the open items |

`make test` is what CI runs (`.ci/run` installs what it needs first). Both
draw and extract the detector first (`make layout`), since every bench that
holds it simulates its extraction. Other targets: `make vco` (tuning curves
and their plot), `make layout-plot` (the detector's picture), `make jitter` (the jitter
estimate at ss and the phase-noise plot by source), `make model-parameters`
(each corner's model bench run, written to `cobquad/parameters/` for the logic
bench, which has no corner of its own), `make crossing-parameters` (the same for
the two crossings, fast transistors at 125 C and 1.89 V, and both passives
points, for the reference-range test), `make loop-behavioural` (the same loop
with behavioural oscillator, divider, pulser, detector and PFD from
`spice/behavioural/`), `make passives` (the model bench with the kit's passives
against the transistors, slow with low and fast with high, from
`crossings/passives.toml`, which CI does not run), `make hot-high-supply` (the
model bench with fast transistors at 125 C and 1.89 V, its bandwidth and margin
at 125 MHz, both reference ends and 127.875 MHz with a band kept a count slow,
from `crossings/hot_high_supply.toml`,
which CI does not run), `make iq-draws` (the I/Q
bench on 20 mismatch samples a corner from seed 3005, another draw than CI's,
from `crossings/iq_draws.toml`, which CI does not run; about 45 minutes on 8
cores). While designing, run one bench at one corner:
`signoff sim signoff/cobquad.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `qvco`, `divider` and `cobquad` only place leaves |
| `spice/behavioural/` | behavioural views with the same ports, for the split settling run |
| `benches/` | ngspice decks and the command benches (`spur.py`, `loop.py`, `model.py`, `jitter.py`, `iq.py`, `logic.py`) |
| `cobquad/` | Python that turns waveforms into figures, the loop model and the plots; `cobquad/parameters/` holds each corner's measured loop parameters for the logic bench, and the crossings' for the reference-range test (generated by `make model-parameters` and `make crossing-parameters`) |
| `layout/` | the detector's layout script, the merge of its extraction's fingers, and its picture |
| `rtl/` | the sequencer, register block and reference monitor in SystemVerilog |
| `tests/` | pytest cases; `tests/logic/` the cocotb bench and reset test; `tests/cases/` inputs the project wrote; `tests/faults/` the planted faults |
| `signoff/` | the locked rows, the two configurations (the IP, the drawn detector) and the open items |
| `crossings/` | configurations that CI does not run, for corners beyond the locked ones |
| `doc/` | cell ports, loop design, design review, sequencer and logic rules, the I/Q bench, the detector's layout, range crossings, failure notes, plots |

`doc/plots/tuning.png`, `doc/plots/lock.png` and `doc/plots/phase_noise.png`
are generated by `cobquad/plots.py` (the targets `make vco`, `make loop` and
`make jitter` draw them from their own runs); the committed copies are drawn
from CI runs' own outputs (tuning at tt from the fifth, schematic; phase
noise at ss from the sixth and lock at tt from the eighth, schematic with
the detector extracted, the phase noise's 0.498 ps an estimate). `doc/plots/layout.png` comes from
`layout/plot.py` on the GDS that `make layout` writes.
