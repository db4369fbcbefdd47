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
2026-12-21, every corner in one run. "Schematic" figures are transistor simulations of the hand-written
cells (no block is drawn yet); "model" figures are the loop model on block
figures measured on the schematic at the same corner, in the same run; the
logic's figures are RTL simulations. The run leaves them in
`build/signoff/cobquad/spec/table.md`.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.595 | 3.414 | 3.784 | schematic, `vco` |
| Highest frequency (GHz) | at least 4.10 | 4.486 | 4.278 | 4.668 | schematic, `vco` |
| Band overlap (%) | at least 10 | 76.0 | 71.8 | 77.9 | schematic, `vco` |
| Output swing (mVppd) | at least 600 | 965 | 980 | 985 | schematic, `vco` |
| Wrong divided periods | 0 | 0 | 0 | 0 | schematic, `divider` |
| Dead zone (deg) | at least 180 | 193.5 | 197.6 | 190.9 | schematic, `pfd` |
| 90-degree flag, reference leading / lagging (deg) | 70 to 110 | 89.5 / 90.5 | 91.3 / 88.6 | 90.0 / 90.0 | schematic, `pfd` |
| Reference spur (dBc) | at most -40 | -87.8 | -90.4 | -88.3 | schematic, `spur` |
| Loop's own spur from its output crossings (dBc) | | -61.9 | -62.7 | -61.9 | schematic, `loop` |
| Random jitter, 10 kHz to 40 MHz (ps, estimate) | at most 1.5 | 0.446 | 0.556 | 0.290 | schematic noise into the model, `jitter` |
| Phase-loop bandwidth (MHz) | 3 to 6 | 5.58 | 4.45 | **8.24** | model, `model` |
| Phase margin (deg) | at least 45 | 58.3 | 59.0 | 55.9 | model, `model` |
| Lock time (us) | at most 2 | **2.44** | 1.91 | 1.70 | model, `model` |
| Relock after a PFD upset (us, stretch) | at most 1 | 0.16 | 0.20 | 0.12 | model, `model` |
| Loop locked on transistors | 1 | 1 | 1 | 1 | schematic, `loop` |
| Frequency-pump pulses while locked | 0 | 0 | 0 | 0 | schematic, `loop` |
| Model against transistors, 60 deg step (%) | at most 20 | 7.4 | 3.9 | 13.4 | schematic and model, `loop` |
| Analog power (mW) | | 25.8 | 24.3 | 29.3 | schematic, `loop` |
| Logic bench failures | 0 | 0 | | | RTL, `logic` |
| Unknown outputs after reset | 0 | 0 | | | RTL and Yosys gates, `logic` |

Bold figures miss their limit and stand in `signoff/pending` with their
causes: the bandwidth at ff (the tap's held slope rises 13% from tt to ff,
and the gain code follows the oscillator gain between the presets alone) and
the lock time at tt (the frequency loop can hand over 5 to 10 MHz off, and
the sampling loop pulls that in through cycle slips). The power row waits
for the logic's power, and the I/Q, duty-cycle and flow rows for benches not
built yet; they are listed there too.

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

Two whole runs of `.ci/run` on clean clones (install, the unit tests,
`signoff run` with its three planted faults) ended in `SIGNOFF OPEN`; the
table quotes the second, on the committed benches. Their costs on this
8-core machine:

| Run of 2026-12-21 | Wall time | CPU time | Loop CPU at tt, ss, ff | Model | Spur | Jitter |
|---|---|---|---|---|---|---|
| first | 50.3 min | 230.5 min | 22.2, 22.2, 23.2 min | 8.1 to 9.0 | 8.6 to 10.0 | 6.3 to 6.9 |
| second, spur bench cut | 66.4 min | 261.5 min | 25.7, 24.3, 25.6 min | 7.2 to 8.6 | 5.7 to 6.5 | 6.8 to 7.3 |

The same benches cost 10 to 15% more CPU when the run is more crowded, and
the second run's faults ran for 27 minutes against 14. The loop at tt alone
takes about 18 CPU minutes. Neither the 200 CPU minutes that would keep a
2-core machine inside CI's 120-minute limit nor 25 loop CPU minutes at tt in
every whole run is met yet; both are listed.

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
| `doc/` | cell ports, design review, sequencer rules, failure notes, plots |

`doc/plots/tuning.png`, `doc/plots/lock.png` and `doc/plots/phase_noise.png`
are generated by `cobquad/plots.py` through `make vco`, `make loop` and
`make jitter`; the committed copies come from `signoff sim` runs on the
schematic of the cells that CI ran (tuning and lock at tt on 2026-12-20, phase
noise at ss on 2026-12-21, whose 0.556 ps estimate equals CI's).
