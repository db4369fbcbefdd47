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

Figures on the schematic (no block is drawn yet), from `signoff sim
signoff/cobquad.toml BENCH --corner C` runs of 2026-12-20 on the committed
cells. CI's `signoff run` makes them all again at every corner and leaves them
in `build/signoff/cobquad/spec/table.md`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.90 | 3.599 | 3.431 | 3.772 | `vco` |
| Highest frequency (GHz) | at least 4.10 | 4.384 | 4.206 | 4.564 | `vco` |
| Band overlap (%) | at least 10 | 83.6 | 81.9 | 85.8 | `vco` |
| Output swing (mVppd) | at least 600 | 1006 | 1003 | 1014 | `vco` |
| Wrong divided periods | 0 | 0 | 0 | 0 | `divider` |
| Dead zone (deg) | at least 180 | 190.9 | 196.2 | 189.2 | `pfd` |
| Reference spur (dBc) | at most -40 | -78.9 | -81.0 | -77.4 | `spur` |
| Loop locked on transistors | 1 | 1 | 1 | 0 | `loop` |
| Frequency-pump pulses in the run | 0 | 0 | 0 | 0 | `loop` |
| Analog power (mW) | | 25.5 | 23.9 | 29.1 | `loop` |

The divider and PFD figures come from runs on their final cells; the
oscillator, spur and loop figures from runs after the last oscillator and
filter changes. The loop at tt took 27.7 CPU minutes in all (tuning, probes and the
40-cycle run). The loop locks at tt and ss (3.1 and 3.3 deg, 95 and 75 ppm
over its last 10 cycles) and no frequency-pump pulse passes the dead zone at
any corner. At ff it captures but has not settled by the end of the run
(23.3 deg, 522 ppm), so the every-corner lock row stays open. Power, bandwidth, margin, lock time, jitter, I/Q error, duty
cycle, the model's agreement and the logic's rows are not measured yet; each
stands in `signoff/pending`.

Only `SIGNOFF PASS` from `signoff run` counts as signed off. Every row that is
not met yet, and every part of the design that is not built yet, is listed in
`signoff/pending` with its best figure or its reason.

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
targets: `make vco` (tuning curves and their plot), `make loop-behavioural`
(the same loop with behavioural oscillator, divider, pulser, detector and
PFD from `spice/behavioural/`). While designing, run one bench at one corner:
`signoff sim signoff/cobquad.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `qvco`, `divider` and `cobquad` only place leaves |
| `spice/behavioural/` | behavioural views with the same ports, for the split settling run |
| `benches/` | ngspice decks and the command benches (`spur.py`, `loop.py`) |
| `cobquad/` | Python that turns waveforms into figures, and the plots |
| `tests/` | pytest cases; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `signoff/` | the locked rows, the configuration and the open items |
| `doc/` | cell ports, design review, sequencer rules, failure notes, plots |

`doc/plots/tuning.png` and `doc/plots/lock.png` are generated by
`cobquad/plots.py` through `make vco` and `make loop`; the committed copies come
from the tt runs of 2026-12-20 quoted above (schematic).
