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
 bench I/Q 5 GHz, 400 mVppd trapezoids, 20 ps edges ─ rx_pi (data and edge slices) ─ rx_clkbuf x2 ─ slicers, muxes, rx_clkdiv
 rx_demux x6 (data, edge and error of each path) ─ 24 bits at 1.25 GHz
```

## Results

| Row | Limit | typical | slow | fast | slow, doubled wire loads | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, data, edge and error bits | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 144 | 144 | 144 | 144 | schematic, lane |
| Data eye height at the slicer input | at least 50 mV | 177 mV | 197 mV | 148 mV | 196 mV | schematic, lane |
| Crossing spread at the edge summers | at most 0.2 UI | 0.134 UI | 0.148 UI | 0.139 UI | 0.123 UI | schematic, lane |
| Energy of the lane blocks | at most 3.0 pJ/bit | 0.71 pJ/bit | 0.53 pJ/bit | 0.95 pJ/bit | 0.53 pJ/bit | schematic, lane |
| Codes at full scale | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Eye height, model against transistors | at most 20% | 1.2% | 0.5% | 0.3% | 0.3% | model and schematic, lane |
| Eye height, model against transistors (project) | at most 10% | 1.2% | 0.5% | 0.3% | 0.3% | model and schematic, lane |
| Crossing spread, model against transistors | at most 20% | **20.9%, missed** | 18.2% | 4.2% | 19.7% (no row) | model and schematic, lane |
| Crossing spread, model against transistors (project) | at most 10% | **20.9%, missed** | **18.2%, missed** | 4.2% | **19.7%, missed** | model and schematic, lane |
| Lock time from any start code at +-300 ppm | at most 30 us | 24.83 us | 24.83 us | 24.83 us | | model, 128 lock runs |
| Locked phase from the eye-height optimum | at most 0.1 UI | 0.079 UI | 0.091 UI | 0.095 UI | | model, 128 lock runs |
| Recovered-clock jitter reduction by the edge taps (stretch) | at least 20% | **-33.7%, missed** | **18.7%, missed** | **5.1%, missed** | | model, 65,536 bits a run |
| Bit errors over the 18 dB channel (stretch) | 0 | 0 of 100,000 | 0 of 100,000 | 0 of 100,000 | | model estimate |
| Logic bench cases failed | 0 | 0 of 40 (2 listed misses) | | | | Icarus, around the model |
| Logic outputs unknown after reset | 0 | 0 | | | | Icarus |
| Worst setup slack of the routed logic, 5% derate | at least 0 ns | | 0.064 ns | 0.295 ns | | OpenROAD flow, routed |
| Worst hold slack of the routed logic, 5% derate | at least 0 ns | | 0.039 ns | 0.018 ns | | OpenROAD flow, routed |
| Routing violations of the logic | 0 | 0 | | | | OpenROAD flow, routed |
| Return loss, 100 MHz to 5 GHz | at least 12 dB | 15.8 dB | 14.0 dB | 16.1 dB | | schematic, term |
| Headroom, worse of -40 and 125 C | at least 0 mV | 35.2 mV | 13.8 mV | 47.8 mV | | schematic, headroom |
| Interpolator INL | at most 15 degrees | 3.91 | 3.47 | 6.96 | 3.42 | schematic, pi |
| Interpolator steps not positive | 0 | 0 | 0 | 0 | 0 | schematic, pi |
| Random jitter of the sampling clocks | at most 0.3 ps rms | **0.50 ps, missed** | **0.70 ps, missed** | **0.40 ps, missed** | | schematic, clkjitter |
| Offset calibration margin, 20 seeds | at least 0 mV | 29.5 mV | 32.1 mV | 32.9 mV | | schematic, offset |
| Threshold DAC settling to 1 LSB after a code step | at most 12.8 ns | 6.76 ns | 7.75 ns | 5.16 ns | 7.76 ns | schematic, thdac_step |
| Setup and hold at the logic's capture edge (falling ck4) | at least 100 ps | | 335.9 / 461.0 ps | 366.1 / 430.8 ps | 326.4 / 470.9 ps | schematic, crossing |

Every figure in the table comes from one clean-clone run of `.ci/run` (which runs `make test`, and in
it `signoff run signoff/rx.toml`) on commit dab6507. Its spec stage ended OPEN, 58 of 62 items met and
the four misses all on `signoff/pending`, and three of its four planted faults were caught; the
fourth, hold_repair, which runs the whole flow again, stopped at signoff's 60-minute limit while a
second clean-clone run shared the machine, so that run ended SIGNOFF FAIL. A faults-only run (`signoff run signoff/rx.toml --only faults`) on a
clean clone of commit 3b174e4, whose code differs from dab6507 only in a shared input check, caught
termination_legs, edge_constraint_sign and pi_quadrant again (locked phase 0.500 UI under the last),
and hold_repair, whose flow gave a hold slack of -146 ps at fast; its clean rerun of every row had
not finished when this was written. The lane figures are one
transistor run a corner of PRBS7 through the 14 dB channel over 144 compared bits, on the codes and
interpolator code that the logic trained on the model at the same corner (Icarus, 0 ppm, no register
write), with the model's parameters from the same corner's block benches in the same command. The lane
also compares its error bits with the model's decisions away from the error threshold, and counts a
mismatch as a bit error (none in 77 to 85 compared bits at every case). The agreement rows compare the
model's eye and crossings with the transistors' on the same codes and bits, against the
specification's 20% and the project's own 10%. The crossing agreement misses 20% at typical
(transistors 0.134 UI, model 0.106 UI) and 10% at typical, slow and with doubled wire loads, the sampling
clocks' random jitter misses the 0.3 ps aimed at, and all of them stand in `signoff/pending` with their
diagnosis (`doc/design_notes.rst`, `doc/notes/clkjitter.rst`), so `signoff run` can at best end
SIGNOFF OPEN, not PASS. The logic trains on the reset edge reference (-1, +1) with g0 = 2 at every
corner, since a chip does not know its corner (`doc/design_notes.rst`, "One reference setting for every
corner"). The eye-height optimum that the locked phase is measured from has one definition everywhere:
with unrounded taps, the centre of the phases whose eye is within 2% of the best. The lock rows and the
stretch rows come from the model bench of the same run (`bench/model.py`, 64 start codes at +300 and
-300 ppm, 128 lock runs a corner, the logic in Verilator, then two lanes for the jitter and one lane on
the 18 dB channel). The model takes the clock jitter of its corner from the clock-path bench (0.50,
0.70 and 0.40 ps rms) and the noise at its slicers from a noise analysis of the data and edge summer
outputs (2.26, 2.47 and 1.94 mV rms at the data summers; the slicers' own noise is not in it), and a
rate from it is an estimate. The stretch rows gate nothing: the edge taps do not lower the recovered
clock's jitter on the model by the 20% aimed at (`doc/notes/stretch.rst`). The logic bench
(`bench/logic.py`) runs its cases in Icarus at the typical block parameters in
`tests/cases/blocks_typical.json`, and its two listed misses are the code dither at +-300 ppm, 3.19 and
3.04 codes peak to peak against the 2 planned (`tb/misses`). The flow rows come from the flow bench of
the same run (`flow/flow.py`, the stock OpenROAD flow scripts on the asap7 platform, with the slow and
fast cell views in one run), read from the flow's own reports after detailed routing; its routed logic
has 20,239 cells on 2,237 um^2. On the PRBS31 segment of `make patterns` (recorded on commit
be8b4e6, before the measured noise and the new optimum), whose runs reach 28 bits, the lane passes
every bit at typical, slow and fast, but its crossing spread reaches 0.207, 0.200 and 0.239 UI against
0.2 (`doc/patterns.rst`, on `signoff/pending`).
Energy counts every lane block, the divider and demultiplexers included. With doubled wire loads the
specification's crossing agreement is printed and held by no row; the project's 10% row holds it.

The project's own rows hold the front end's headroom, the interpolator and the tap-1 loop at the
crossed cases that the specification's ranges allow (slow at -40 C, fast at 125 C and 0.665 V, and
the passives against the transistors), the demultiplexers' retiming margins and word order at slow
and fast with both wire loads, and the loop setup margins at slow. `make crossed` runs every block's
shortest bench at the locked corners and the crossed cases into `doc/crossed_corners.rst`.

![Data eye at the even slicers, typical corner](doc/eye_typical.png)

The eye above is the even data summer's output in the same typical lane run, on trained codes,
folded on the data clock.

![Training on the model, typical corner](doc/training_typical.png)

The training trace is one lane on the model at typical and 0 ppm: the interpolator code, the
sampling phase from the eye-height optimum, and the thresholds and taps (h2 and g2 drawn four times
larger), from reset to lock and after. It is the typical lane bench's training in the same
clean-clone run, drawn from its training.json by `python3 bench/trace_plot.py`.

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
make flow     # the logic through the stock OpenROAD flow at slow and fast, about 2 CPU hours
make crossed  # every block's shortest bench at the crossed corners, about 2 CPU hours
make patterns # the transistor lane on a PRBS31 segment at typical, slow and fast, recorded in doc/patterns.rst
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
| bench/ | ngspice decks, the ngspice runner, the block benches, the lane driver, the model and logic benches, the bench sources and the waveform and bit-error measurements |
| bench/behavioural/ | stand-ins with the blocks' ports, on which the lane driver was first closed; their demultiplexer word timing and divider phase are not the transistor cells' |
| rtl/ | the logic, one module a file, top rx_digital |
| flow/ | the OpenROAD flow's design configuration, timing constraints and repair step for the logic, the script that runs the stock flow and reads its reports, and the layout picture |
| tb/ | the cocotb testbenches that close the logic's loops around the model, the Icarus reset test and the logic bench's listed misses |
| model/ | the bit-by-bit model, the PRBS patterns, the eye-height optimum and edge reference sweep, the eye height and crossing spread definitions, and code words |
| doc/ | block interfaces, the design review, design notes and plots |
| tests/ | short tests of the measurement code, generated block parameters in tests/cases/, and planted faults in tests/faults/ |
