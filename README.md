# cobquad

cobquad is a 4 GHz quadrature clock generator for the transmit side of a
16 Gb/s quarter-rate serializer lane, on SKY130 at 1.8 V. It multiplies a
125 MHz reference by 32. A sub-sampling phase detector samples the oscillator
directly on the reference edge, so the phase loop has no divider in it. A
frequency loop through the divider acquires as a plain PFD loop and then gains
a dead zone, from where it stays silent for any divided-clock phase error under
180 deg. Every analog block is a hand-written SPICE subcircuit of kit devices.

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
commit b0369c7 on 2026-12-21, every corner in one run. "Schematic" figures
are transistor simulations of the hand-written cells (no block is drawn yet);
"model" figures are the loop model on block figures measured on the
schematic at the same corner, in the same run; the logic's figures are RTL
simulations. The run leaves them in `build/signoff/cobquad/spec/table.md`.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.595 | 3.414 | 3.784 | schematic, `vco` |
| Highest frequency (GHz) | at least 4.10 | 4.486 | 4.278 | 4.668 | schematic, `vco` |
| Band overlap (%) | at least 10 | 76.0 | 71.8 | 77.9 | schematic, `vco` |
| Output swing (mVppd) | at least 600 | 965 | 980 | 985 | schematic, `vco` |
| Wrong divided periods | 0 | 0 | 0 | 0 | schematic, `divider` |
| Dead zone (deg) | at least 180 | 192.9 | 198.6 | 190.9 | schematic, `pfd` |
| 90-degree flag, reference leading / lagging (deg) | 70 to 110 | 89.7 / 90.2 | 89.6 / 90.4 | 90.0 / 89.9 | schematic, `pfd` |
| Reference spur (dBc) | at most -40 | -84.9 | -90.5 | -84.0 | schematic, `spur` |
| Loop's own spur from its output crossings (dBc) | | -60.8 | -61.7 | -63.1 | schematic, `loop` |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | at most 1.5 | 0.541 | 0.573 | 0.459 | schematic noise into the model, `jitter` |
| Phase-loop bandwidth (MHz) | 3 to 6 | 4.18 | 4.23 | 4.57 | model, `model` |
| Bandwidth at 121.875 / 128.125 MHz (MHz) | 3 to 6 | 3.66 / 4.42 | 3.90 / 4.32 | 4.12 / 4.88 | model, `model` |
| Phase margin (deg) | at least 45 | 59.7 | 60.6 | 57.7 | model, `model` |
| Lock time (us) | at most 2 | 1.49 | 1.67 | 1.51 | model, `model` |
| Relock after a PFD upset (us, stretch) | at most 1 | 0.60 | 0.83 | 0.33 | model, `model` |
| Gain code chosen at 125 MHz | | 0 | 1 | 0 | schematic counts, `model` |
| Loop locked on transistors | 1 | 1 | 1 | 1 | schematic, `loop` |
| Worst phase error over the last 10 cycles (deg) | at most 5 | 2.47 | 1.83 | 3.70 | schematic, `loop` |
| Frequency-pump pulses while locked | 0 | 0 | 0 | 0 | schematic, `loop` |
| Model against transistors, 60 deg step (%) | at most 20 | 11.8 | 5.5 | 8.9 | schematic and model, `loop` |
| Analog power (mW) | | 26.4 | 24.9 | 30.0 | schematic, `loop` |
| Logic bench failures | 0 | 0 | | | RTL, `logic` |
| Unknown outputs after reset | 0 | 0 | | | RTL and Yosys gates, `logic` |

Every row built so far is met at tt, ss and ff. The band search leaves the
lock point on the steep part of each band's curve and the gain code reads the
band's gain across it, which holds the bandwidth at 3.13 to 5.12 MHz over the
whole reference range with every band and code the logic's counts may give
(model on each corner's recorded parameters, `tests/test_logic_checks.py`);
the 490 uA frequency pump hands over within 0.24 MHz. The power row waits
for the logic's power, and the I/Q, duty-cycle and flow rows for benches not
built yet. These, and the open findings (the detector's gain at the range's
crossings, the sampling pump's offset, the plan's targets not met), are
listed in `signoff/pending`; `doc/crossings.rst` holds the block benches at
the crossings.

The transistor loop runs with the logic's outputs held at the levels that
the RTL drives in step 4 (dead zone, guard, frequency and sampling pumps on,
band and gain code as the search chooses them, trim at mid-scale, every
hold, bypass and clear low), and the logic bench checks that the RTL drives
exactly those levels there. After a latch event the RTL also raises `clear`
for two logic cycles, which the loop bench does not model; it only resets the
activity latch.

Each loop run settles for 8 reference cycles, then moves every later
reference edge by 41.7 ps (60 deg of the oscillator) and runs 28 more; lock is
judged over the last 10.

Whole runs of `.ci/run` on clean clones (install, the unit tests, `signoff
run` with its three planted faults) ended in `SIGNOFF OPEN` with exit 0; the
table quotes the third, on the committed benches. Their costs on this 8-core
machine:

| Run of 2026-12-21 | Wall time | CPU time | Loop CPU at tt, ss, ff | Model | Spur | Jitter |
|---|---|---|---|---|---|---|
| first (bbd8f1c) | 50.3 min | 230.5 min | 22.2, 22.2, 23.2 min | 8.1 to 9.0 | 8.6 to 10.0 | 6.3 to 6.9 |
| second (fbc9930), spur bench cut | 66.4 min | 261.5 min | 25.7, 24.3, 25.6 min | 7.2 to 8.6 | 5.7 to 6.5 | 6.8 to 7.3 |
| third (b0369c7), this design | 41.1 min | 178.3 min | 17.9, 17.3, 18.5 min | 6.0 to 6.6 | 3.8 to 4.6 | 4.5 to 4.7 |

In the third run the spec stage took 27 minutes and the faults 13. Its CPU
time stays under the 200 minutes that keep a 2-core machine inside CI's
120-minute limit, and the loop at tt under 25 CPU minutes.

Only `SIGNOFF PASS` from `signoff run` counts as signed off; this run ends in
`SIGNOFF OPEN`, with every row that is not met yet, and every part of the
design that is not built yet, listed in `signoff/pending` with its best figure
or its reason.

## Running it

The project needs `signoff` (the sign-off command installed on the design
machines at `/usr/local/bin/signoff`), ngspice, the SKY130 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `pyproject.toml`. Each of the
two commands below does its own set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | the whole transistor loop at typical, and its lock plot in `doc/plots/lock.png` |
| `make test` | the unit tests, `signoff run` on every configuration in `signoff/`, then the open items |

`make test` is what CI runs (`.ci/run` installs what it needs first). Other
targets: `make vco` (tuning curves and their plot), `make jitter` (the jitter
estimate at ss and the phase-noise plot by source), `make model-parameters`
(each corner's model bench run, written to `cobquad/parameters/` for the logic
bench, which has no corner of its own), `make loop-behavioural` (the same loop
with behavioural oscillator, divider, pulser, detector and PFD from
`spice/behavioural/`). While designing, run one bench at one corner:
`signoff sim signoff/cobquad.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `qvco`, `divider` and `cobquad` only place leaves |
| `spice/behavioural/` | behavioural views with the same ports, for the split settling run |
| `benches/` | ngspice decks and the command benches (`spur.py`, `loop.py`, `model.py`, `jitter.py`, `logic.py`) |
| `cobquad/` | Python that turns waveforms into figures, the loop model and the plots; `cobquad/parameters/` holds each corner's measured loop parameters for the logic bench |
| `rtl/` | the sequencer, register block and reference monitor in SystemVerilog |
| `tests/` | pytest cases; `tests/logic/` the cocotb bench and reset test; `tests/cases/` inputs the project wrote; `tests/faults/` the planted faults |
| `signoff/` | the locked rows, the configuration and the open items |
| `doc/` | cell ports, loop design, design review, sequencer and logic rules, range crossings, failure notes, plots |

`doc/plots/tuning.png`, `doc/plots/lock.png` and `doc/plots/phase_noise.png`
are generated by `cobquad/plots.py` through `make vco`, `make loop` and
`make jitter`; the committed copies come from `signoff sim` runs on the
schematic of the cells that CI ran (tuning at tt on 2026-12-20; lock at tt
from the loop bench's run of 2026-12-21 on b0369c7, the same figures as CI's;
phase noise at ss from the third CI run, 0.573 ps, an estimate).
