# tinyedge-receiver

tinyedge-receiver is a 10 Gb/s NRZ receiver lane for chip-to-chip links over FR4, designed on the
ASAP7 predictive FinFET kit at 0.7 V. A 100 ohm termination and one CTLE stage feed a half-rate
look-ahead DFE of three taps and a separate edge-path DFE, whose taps a reference-edge-constrained
LMS adapts, so that the crossings seen by the phase-interpolator CDR close up. The lane runs from the
pads to 24 demultiplexed bits at 1.25 GHz. Circuits are hand-written SPICE for ngspice, the benches
are plain ngspice decks driven by Python, and the measurements are Python.

```
 bench TX ─ AC ─ FR4 channel ─┬─ rx_term (50 ohm per side to VCM from rx_bias)
                              └─ rx_ctle ─┬─ rx_sum_data even ─ S+ S- E ─ rx_lamux ─┐
                                          ├─ rx_sum_data odd  ─ S+ S- E ─ rx_lamux ─┤ decisions and
                                          ├─ rx_sum_edge 90   ─ X+ X-   ─ rx_lamux ─┤ retimed copies
                                          └─ rx_sum_edge 270  ─ X+ X-   ─ rx_lamux ─┘ fed back as taps
 bench I/Q 5 GHz ─ rx_pi (data and edge slices) ─ rx_clkbuf x2 ─ slicers, muxes, rx_clkdiv
 rx_demux x6 (data, edge and error of each path) ─ 24 bits at 1.25 GHz
```

## Results

RESULTS_TABLE

A figure from the schematic is an ngspice transient of the transistor netlists with the kit's
BSIM-CMG models, the corner's supply, temperature and passive spread, estimated wire loads and the
named mismatch seed. ngspice's devices are silent in transient, so a bit count from the lane proves no
error rate: it is the count of bits that came through.

## Use

```
make          # the transistor lane at the typical corner, with its eye plot in build/
make test     # the short tests, then signoff run on signoff/rx.toml
```

`bash .ci/run` installs what the project needs on a fresh machine and runs `make test`.

`signoff` is a tool this project needs. It runs the benches of `signoff/rx.toml` at the typical,
slow and fast corners and holds every figure to the specification's limits in
`signoff/rx.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows that
are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, and rx_lane.sp, the hierarchy of the lane |
| channel/ | the FR4 channel ladders and their generator |
| bench/ | ngspice decks, the lane driver and the bench sources |
| bench/behavioural/ | stand-ins with the blocks' ports, on which the lane driver was first closed; their demultiplexer word timing and divider phase are not the transistor cells' |
| model/ | measurements, code words and the ngspice runner |
| doc/ | block interfaces, the design review, design notes and plots |
| tests/ | short tests of the measurement code, and planted faults in tests/faults/ |
