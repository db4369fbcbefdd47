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

RESULTS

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
