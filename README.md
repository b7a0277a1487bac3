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

| Row | Limit | typical | slow | fast | slow, doubled wire loads |
|---|---|---|---|---|---|
| PRBS7 bit errors, data and edge bits | 0 | 0 | 0 | 0 | 0 |
| Bits compared | at least 127 | 144 | 144 | 144 | 144 |
| Data eye height at the slicer input | at least 50 mV | 180 mV | 191 mV | 150 mV | 196 mV |
| Crossing spread at the edge summers | at most 0.2 UI | 0.120 UI | 0.117 UI | 0.152 UI | 0.120 UI |
| Energy of the lane blocks | at most 3.0 pJ/bit | 0.71 pJ/bit | 0.52 pJ/bit | 0.95 pJ/bit | 0.53 pJ/bit |
| Codes at full scale | 0 | 0 | 0 | 0 | 0 |
| Return loss, 100 MHz to 5 GHz | at least 12 dB | 15.8 dB | 14.0 dB | 16.1 dB | |
| Headroom, worse of -40 and 125 C | at least 0 mV | 35.2 mV | 13.8 mV | 47.8 mV | |
| Interpolator INL | at most 15 degrees | 3.91 | 3.47 | 6.96 | 3.42 |
| Interpolator steps not positive | 0 | 0 | 0 | 0 | 0 |
| Offset calibration margin, 20 seeds | at least 0 mV | 27.4 mV | 21.5 mV | 29.8 mV | |

Every figure above is from the schematic, made by `signoff run signoff/rx.toml` (benches lane, term,
headroom, pi and offset). The lane figures come from one transistor run a corner of PRBS7 through the
14 dB channel, each over 144 compared bits, with codes derived from transistor block runs at the same
corner. The codes are not trained yet: the logic and the model, and with them the rows lock_time,
lock_phase, the model's agreement and the logic's bench and slack, are not built yet and stand in
`signoff/pending`. Energy counts every lane block, the divider and demultiplexers included.

The project's own rows hold the front end's headroom, the interpolator and the tap-1 loop at the
crossed cases that the specification's ranges allow (slow at -40 C, fast at 125 C and 0.665 V, and
the passives against the transistors), the demultiplexers' retiming margins and word order at slow
and fast with both wire loads, and the loop setup margins at slow. `make crossed` runs every block's
shortest bench at the locked corners and the crossed cases into `doc/crossed_corners.rst`.

![Data eye at the even slicers, typical corner](doc/eye_typical.png)

The eye above is the even data summer's output in the same typical run, folded on the data clock.

A figure from the schematic is an ngspice transient of the transistor netlists with the kit's
BSIM-CMG models, the corner's supply, temperature and passive spread, estimated wire loads and the
named mismatch seed. ngspice's devices are silent in transient, so a bit count from the lane proves no
error rate: it is the count of bits that came through.

## Use

```
make          # the typical lane: block benches, training on the model, then the transistor lane and its eye plot
make test     # the short tests, then signoff run on signoff/rx.toml
make model    # the block benches and 128 lock runs on the model at typical
make logic    # the logic's self-checking cases around the model, and its reset test
make synth    # generic Yosys synthesis of the logic, failing on a latch or a loop
make crossed  # every block's shortest bench at the crossed corners, about 2 CPU hours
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
| channel/ | the FR4 channel ladders, their generator and the channel's physics |
| bench/ | ngspice decks, the block benches, the lane driver, the model and logic benches and the bench sources |
| bench/behavioural/ | stand-ins with the blocks' ports, on which the lane driver was first closed; their demultiplexer word timing and divider phase are not the transistor cells' |
| rtl/ | the logic, one module a file, top rx_digital |
| tb/ | the cocotb testbenches that close the logic's loops around the model, the Icarus reset test and the logic bench's listed misses |
| model/ | the bit-by-bit model, the eye-height optimum and edge reference sweep, measurements, code words and the ngspice runner |
| doc/ | block interfaces, the design review, design notes and plots |
| tests/ | short tests of the measurement code, generated block parameters in tests/cases/, and planted faults in tests/faults/ |
