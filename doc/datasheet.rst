tinyedge-receiver datasheet
===========================

tinyedge-receiver is a 10 Gb/s NRZ receiver lane for chip-to-chip links over FR4 traces, on the ASAP7
predictive FinFET kit at 0.7 V. The pads are terminated at 100 ohm differential to a common mode set by
a replica of the CTLE pair. One source-degenerated CTLE stage feeds four current-mode summers, two for
the even and odd data paths and two for the edge paths at 90 and 270 degrees. Data tap 1 is unrolled
into two StrongARM slicers per path whose thresholds sit at plus and minus the first post-cursor, and a
look-ahead mux picks one with the previous decision. Taps 2 and 3 are fed back as currents from the
mux output and its retimed copy. The edge summers carry their own taps on d(n-1) and d(n-2), and the tap
on d(n) is unrolled into the X+ and X- edge slicers. That tap is derived from the other two so that one
reference transition never moves, which leaves the CDR's lock point in place while the other
transitions are moved onto it. A phase interpolator with 64 codes a period makes the data and edge
clocks from quadrature clocks at 5 GHz, and six 1:4 demultiplexers deliver 24 bits at 1.25 GHz.

The design follows K.-L. J. Wong, E.-H. Chen and C.-K. K. Yang, "Edge and Data Adaptive
Equalization of Serial-Link Transceivers", IEEE Journal of Solid-State Circuits, vol. 43, no. 9,
September 2008.

Changes from the published design
---------------------------------

=============================  ==============================  =====================================================
Item                           Published                       This design, and why
=============================  ==============================  =====================================================
Process                        0.18 um CMOS, CML               ASAP7 FinFET models, for a current processor or switch
                                                               I/O macro
Supply                         1.8 V class                     0.7 V, the FinFET core supply, so every block is
                                                               budgeted for headroom
Rate                           3.6 Gb/s                        10 Gb/s, half-rate with a 5 GHz interpolated clock
CTLE                           none                            one source-degenerated stage, because a 14 dB channel
                                                               leaves more ISI than three taps remove
Adaptation                     off-chip, from stored samples   on-chip logic (sign-sign LMS for the data taps and
                                                               levels, constrained LMS for the edge taps, with a
                                                               phase trim g0), so the lane trains from reset
Threshold DACs                 7-bit                           signed 8-bit at 2 mV, for the error level and the
                                                               offsets at 4 sigma
=============================  ==============================  =====================================================

The published receiver draws 14.87 mW at 3.6 Gb/s with its eye monitor, of which the edge
equalization takes about 3 mW (Section IV-B). It reduces edge ISI at the CDR input by 20 to 30% and
the recovered-clock jitter from 31.1 to 28.9 ps peak to peak (Section IV-B), on test channels of 8.5,
16.5 and 24 dB at about 2 GHz.

.. image:: channel_loss.png
   :alt: insertion loss of the 14 dB and 18 dB channel models against frequency

The channels are the project's own FR4 models (``channel/``), with 14 dB and 18 dB of loss at 5 GHz.
The 14 dB channel carries every lane run, and the 18 dB channel the stretch row on the model.

Block results
-------------

Every figure below is from the schematic: an ngspice run of the transistor netlist with the kit's
BSIM-CMG models, estimated wire loads and junction areas. The bench named in each row made it, at the
corner of its column, in the runs that made ``doc/crossed_corners.rst`` (``make crossed``) or, for the
benches of ``signoff/rx.toml`` (term, headroom, thdac_step, offset, pi), in the clean-clone run of
``.ci/run`` on commit fd79b29; the run of dab6507 gave every one of these figures again unchanged.

====================================  ========  ========  ========  ==================================
Figure                                typical   slow      fast      bench
====================================  ========  ========  ========  ==================================
Return loss, 100 MHz to 5 GHz (dB)    15.80     13.95     16.07     term
Headroom, worse temperature end (mV)  35.2      13.8      47.8      headroom
CTLE current (mA)                     1.00      0.99      1.03      bench/ctle_ac.sp
CTLE DC gain (dB)                     -5.18     -5.40     -5.04     bench/ctle_ac.sp
CTLE peaking at 5 GHz, code 2 (dB)    7.22      7.79      6.07      bench/ctle_ac.sp
Summer current, data (mA)             1.40      0.93      1.95      bench/summer_tb.sp
Summer tap LSB, h2 and h3 (mV)        1.77      1.80      1.66      bench/summer_tb.sp
Summer input time constant (ps)       4.1       6.4       3.6       bench/summer_tb.sp
Slicer clock to Q at 10 mV (ps)       25.1      33.9      19.4      bench/slicer_tb.sp
Mux clock to out, td (ps)             52.6      71.1      41.4      bench/lamux_tb.sp
Mux select to out (ps)                26.0      35.3      20.5      bench/lamux_tb.sp
Threshold DAC LSB (mV)                2.00      2.03      1.99      bench/thdac_tb.sp
Threshold DAC range (mV)              +-254     +-258     +-253     bench/thdac_tb.sp
Threshold DAC INL (LSB)               0.03      0.12      0.04      bench/thdac_tb.sp
Threshold DAC settling to 1 LSB (ns)  6.76      7.75      5.16      thdac_step
Offset calibration margin (mV)        29.5      32.1      32.9      offset, 20 seeds
Interpolator INL (degrees)            3.91      3.47      6.96      pi
Interpolator steps not positive       0         0         0         pi
Interpolator output swing (mVppd)     465       322       547       pi
====================================  ========  ========  ========  ==================================

The threshold DAC steers a constant current between its outputs, so its common mode stays within
3.1 mV of the summer's at the three corners whatever the code, and its range reaches at least 243 mV
at every crossed case swept (``doc/notes/thdac.rst``). Its settling is the worse of a 100 LSB step and
a sign flip at mid scale, loaded by a clocked slicer, against the 12.8 ns after which the logic adapts.
The slow-corner mux still misses its 70 ps budget for td with doubled wire loads (76.5 ps in the
summer-and-slicer bench) and its 25 ps budget for select to out at slow (35 to 38 ps). The tap-1
loop closes all the same, with the margins below. The offset margin is the least over the ten
slicers and 20 named seeds of each threshold DAC's reach, as the slicer sees it, less the path
offset and half the summer's 340 mVppd swing.

Clock-path jitter
-----------------

The random jitter of the sampling clocks comes from a noise analysis of the interpolator and both
clock buffers, loaded by the slicers as in the lane (bench clkjitter, ``doc/notes/clkjitter.rst``).
Each stage's own output noise over its slew at the crossing is summed in quadrature over the stages,
at codes 0 and 8, on all four clocks. These are schematic figures from the clean-clone run of
``.ci/run`` on commit fd79b29, given again unchanged by the run of dab6507, and the model takes the figure of its corner as the rms jitter of every
sampling edge.

=====================================  ===========  ========  ========  ========
Figure                                 limit        typical   slow      fast
=====================================  ===========  ========  ========  ========
Random jitter, worst clock (ps rms)    at most 0.3  0.50      0.70      0.40
=====================================  ===========  ========  ========  ========

The figure misses the 0.3 ps aimed at in every corner, and the row ``clock_jitter`` stands in
``signoff/pending``. Code 8, the middle of a quadrant, is the worst, because the interpolator's
output slews more slowly there at the first inverter's input, and that inverter's own devices give
most of the rest. The integral runs over the whole band at the operating point, which is an upper
bound for the inverters.

Margins at every corner and crossed case
----------------------------------------

The crossed cases keep a locked corner's process and move the rest: slow at -40 C, fast at 125 C and
0.665 V, slow with resistors and capacitors 15% and 10% low, and fast with them high. Headroom is the
least saturation margin of the CTLE and summer input pairs and tails at +-150 mV of input, the worse
of -40 and 125 C where no temperature is named (bench headroom). The loop margins are setup times at
doubled wire loads from the summer-and-slicer bench: the tap-1 loop is T - td less the slicer's
extra time from 10 mV down to 10 uV of input, g1 is T/2 + tcq - td and g2 is 1.5T - td. The
demultiplexer figures are the least setup and hold over every retiming stage of the crossing bench
(rx_clkdiv and six rx_demux), at doubled wire loads. All are from the schematic. The demultiplexer
columns of the slow and fast rows, and the loop columns of the slow row and of slow with passives low,
come from the clean-clone run of ``.ci/run`` on commit fd79b29 (unchanged in the run of dab6507), in which the error streams are
launched by real slicers through the hold buffer and the mux's n side is the OAI22 form. The other
figures come from ``make crossed``, run before those changes, and were not run again.

=========================  ========  ========  ========  ========  ========  ========  ========  ========
Case                       Headroom  Tap 1     g1        g2        Mux td    Select    Demux     Demux
                           (mV)      (ps)      (ps)      (ps)      (ps)      (ps)      setup     hold
=========================  ========  ========  ========  ========  ========  ========  ========  ========
typical                    35.2      35.0      22.4      94.2      55.8      27.5      85.9      47.9
slow                       13.8      11.7      11.8      73.4      76.6      38.3      49.0      51.2
fast                       47.8      48.6      28.2      106.6     43.4      20.5      75.6      27.7
slow, -40 C                22.1      19.6      19.0      85.8      64.2      30.9      79.5      67.9
fast, 125 C, 0.665 V       36.0      37.1      22.6      94.9      55.1      27.1      82.0      67.9
slow, passives low         20.6      12.1      11.8      73.4      76.6      38.3      75.1      58.9
fast, passives high        37.9      48.5      28.2      106.7     43.4      21.5      91.6      27.9
=========================  ========  ========  ========  ========  ========  ========  ========  ========

At fast the summer-and-slicer deck's second transient (tap settling and select to out) stalls, so the
fast select-to-out figure is the mux bench's (``bench/lamux_tb.sp``). The least headroom found is 11.9
mV, at fast, 125 C, 0.665 V with the resistors 15% high, where the CTLE pair sets it. Typical at 125 C
and 0.665 V with the resistors high keeps 16.0 mV. The tap-1 loop keeps 11.7 ps at slow with doubled
wire loads against the 30 ps planned, because the mux's clock to out is 76.5 ps there and the slicer
takes 13 ps more to resolve 10 uV than 10 mV.

Lane results
------------

The whole lane carries PRBS7 from the bench transmitter through the 14 dB channel to the demultiplexer
outputs, with every block of the data path and the clock path as transistors and the named mismatch
seed (delvtrand of 10 mV sigma on one device of every input pair). Its codes, the interpolator code
among them, are the ones that the logic trained on the model at the same corner (Icarus, 0 ppm), with
the model's parameters from the same corner's block benches in the same command. These are schematic
figures from the clean-clone run of ``.ci/run`` on commit dab6507 (bench lane, in ``signoff run``),
each over 144 compared bits, the alignment bits included. The model's figures are taken on the same
codes and bits.

=====================================  ===========  ========  ========  ========  =============
Figure                                 limit        typical   slow      fast      slow, 2x wire
=====================================  ===========  ========  ========  ========  =============
PRBS7 bit errors (data, edge, error)   0            0         0         0         0
Data eye height (mV)                   at least 50  177.2     196.7     148.1     196.4
Model data eye height (mV)                          179.4     195.8     148.5     195.9
Crossing spread (UI)                   at most 0.2  0.134     0.148     0.139     0.123
Model crossing spread (UI)                          0.106     0.121     0.133     0.099
Eye agreement (%)                      at most 20   1.2       0.5       0.3       0.3
Crossing agreement (%)                 at most 20   20.9      18.2      4.2       19.7
Energy (pJ/bit)                        at most 3.0  0.71      0.53      0.95      0.53
Codes at full scale                    0            0         0         0         0
Trained interpolator code                           58        53        63        52
Error bits compared with the model                  78        79        85        77
CPU time of the transient (s a UI)                  6.04      5.73      11.5      5.82
=====================================  ===========  ========  ========  ========  =============

Every data bit, every edge bit between two equal data bits and every compared error bit matched at
every corner, with doubled wire loads too. Error bits are compared only where the model's level sits
more than 30 mV from the trained error threshold, because the error slicer is trained onto one of the
levels. The model's crossing spread is lower than the transistors' at every case, and at typical
(0.106 against 0.134 UI) the crossing agreement is 20.9%, outside the specification's 20%. The row
stands in ``signoff/pending``, and ``doc/design_notes.rst`` gives what was compared. The project's
own rows hold both agreements to 10% at every case, doubled wire loads included: the eye agreement
meets it everywhere, and the crossing agreement misses it at typical, slow and with doubled wire
loads (on ``signoff/pending``). The lane trains on the reset edge reference at every corner. The lane's transient costs more than the 2 CPU
seconds a UI aimed at (``doc/notes/lanecost.rst``); in this run it shared the machine with the flow's
eight router threads and with other block decks, which roughly doubled its CPU time against an
uncontended run. The lane transient runs with trapezoidal
integration and a 4 ps step limit at typical and slow, and with gear integration and a 2 ps step
limit at fast, where the 4 ps step stalled on the slicers' regeneration; the block decks run at 4 ps
(the interpolator deck 3 ps). No deck stalled in that run.

.. image:: eye_typical.png
   :alt: data eye at the even slicers of the typical lane

The eye is the even data summer's output in the typical lane of the same run, on trained codes,
folded on the data clock.

.. image:: margin_typical.png
   :alt: bit errors of the model against sampling phase and threshold offset on trained codes

The margin scan holds the typical lane's trained codes fixed and moves the data clock over +-0.5 UI
and the data thresholds over +-150 mV on the model, counting errors over 131,072 bits a step with
the measured summer noise (2.26 mV rms at the data slicers) and 0.50 ps rms of clock jitter. It is an
estimate from the model. On the codes of the typical lane in the clean-clone run of dab6507 it is
error-free over 0.85 UI of phase and 159 mV of threshold. It was drawn by
``python3 bench/margin_plot.py`` from that run's ``training.json`` and ``blocks.json``.

.. image:: pi_law_typical.png
   :alt: interpolator phase and INL against code for the data and edge slices

The interpolator law is the pi bench's phase of the data and edge clocks against code, from the
typical block parameters of the same run, drawn by ``python3 bench/law_plot.py``. Its INL is
3.91 degrees.

Logic and training
------------------

The logic (``rtl/``, top ``rx_digital``) trains the lane from reset with no register write: slicer
offset calibration with the summers' main pairs off, the tap-to-threshold scale, CDR acquisition,
data LMS of the three error levels with h2 and h3, and the constrained edge LMS, then the locked flag.
Its ports, word order, steps and registers are in ``doc/interfaces.rst``. The edge reference pattern
and g0 are the reset values of REFERENCE and TRIM, (-1, +1) with g0 = 2, at every corner: a chip does
not know its corner, so the lock runs, the lane's training and the logic bench write neither. That
setting was chosen from 128 lock runs at each corner with single settings (``doc/design_notes.rst``,
"One reference setting for every corner"). The class and g0 that the model's sweep of the eye-height
optimum would choose at each corner differ ((-1, -1) with g0 = 1 at typical, 5 at slow and -2 at
fast), and the model bench prints them beside the reset setting. The optimum has one definition
everywhere, with h2, h3 and the tap-1 thresholds unrounded, at the centre of the phases whose eye is
within 2% of the best.

==========================================  ===========  ========  ========  ========
Figure (model)                              limit        typical   slow      fast
==========================================  ===========  ========  ========  ========
Lock time, worst of 128 runs (us)           at most 30   24.83     24.83     24.83
Locked phase from the optimum, worst (UI)   at most 0.1  0.079     0.091     0.095
Eye height at the optimum (mV)                           184.7     202.9     151.2
Lanes that lost lock after locking                       0         0         0
==========================================  ===========  ========  ========  ========

Each lock run starts the logic at code 0 with the bits arriving from 0 to 63 codes of phase later,
at +300 and -300 ppm, and runs to the locked flag and 1024 words more. The locked phase is the worst
distance of any word after lock from the optimum, so the code's dither, the drift at 300 ppm and the
interpolator's INL are all in it. These figures hold for the I/Q clocks of the interfaces document.
With sine clocks of the same amplitude the interpolator's INL rises at fast, and the locked phase at
fast fails the 0.1 UI limit on the model. The figures come from the model bench in the clean-clone
run of ``.ci/run`` on commit dab6507, which measures its own block parameters at each corner. The model
takes the rms jitter of every sampling edge from the clock-path bench of its corner (0.50, 0.70 and
0.40 ps) and the rms noise at its data and edge slicers from a noise analysis of the summer outputs
(2.26 and 2.23 mV at typical, 2.47 and 2.44 at slow, 1.94 and 1.92 at fast), which leaves out the
slicers' own noise. Once the logic is built, the lock runs go at 0.12 to 0.13 million lane bits a CPU
second with the logic in Verilator (``model_bits_per_second`` of that run, on a loaded machine).

The logic bench runs 40 cases in Icarus around the model at the typical block parameters
(``tests/cases/blocks_typical.json``): lock at +300 and -300 ppm, one cell bit and one code a step,
the mean phase error and the integral register at 300 ppm, the constraint on g1 and both X
thresholds read from the registers, the late fraction of every transition class, the trained error
levels against the pulse, ``data[15:0]`` against the model's decisions, the PRBS checker, path
offsets of 45 mV that calibration can't see, a slicer offset of 300 mV that calibration can't reach,
edge ISI beyond the taps' reach, and register writes. In the same clean-clone run none failed apart from the
two listed misses in ``tb/misses``: the code dither at 300 ppm is 3.19 and 3.04 codes peak to peak in
256-word windows against the 2 planned. The reset test finds no unknown output after reset.

.. image:: training_typical.png
   :alt: interpolator code, phase from the optimum and codes against time during training

The training trace above is one lane on the model at typical and 0 ppm, from the typical lane
bench's training in the same clean-clone run.

Logic layout
------------

The logic is placed and routed by the machine's stock OpenROAD flow scripts on their asap7 platform
(``flow/``, ``doc/notes/flow.rst``), synthesised on the slow Liberty and repaired and timed at the
slow and fast corners of the kit's cells together, with 0.95 and 1.05 derates on cells and nets. The
cells are the super-low-threshold set. The figures below come from the flow bench of the clean-clone
run of ``.ci/run`` on commit dab6507, read from the flow's own reports after detailed routing and
extraction.

=====================================  ===========  ========  ========
Figure                                 limit        slow      fast
=====================================  ===========  ========  ========
Worst setup slack (ps)                 at least 0   63.8      295.0
Worst hold slack (ps)                  at least 0   39.4      18.3
Power at 625 MHz words (mW)                         56.6      73.3
=====================================  ===========  ========  ========

=====================================  =====================================
Figure                                 routed logic
=====================================  =====================================
Routing violations                     0 (limit 0)
Standard cells                         20,239
Cell area                              2,237 um^2, 49% of the core
=====================================  =====================================

The power is the flow's vectorless estimate, with the tool's default activity on every input and
register and ck4 at 1.25 GHz, so it is an estimate of the adaptation logic running at full rate, not a
measurement. At about 5.6 pJ a received bit at slow it is several times the lane's analog energy,
because every adaptation loop runs on every word. The logic bench and the model run the same RTL.

.. image:: layout_logic.png
   :alt: routed layout of rx_digital, metal 1 to metal 6

The picture is the routed layout of the same run, metal 1 to metal 6, drawn by
``$PYTHON_EXE flow/layout_plot.py`` from the flow's final GDS.

Stretch rows
------------

Both stretch rows come from the model bench of the same clean-clone run, at each corner, on the block
parameters that the bench measured itself (``doc/notes/stretch.rst``). They are printed and gate
nothing.

==========================================  ===========  ==========  ==========  ==========
Figure (model)                              limit        typical     slow        fast
==========================================  ===========  ==========  ==========  ==========
Sampling jitter, edge taps adapted (ps pp)               9.74        8.84        6.64
Sampling jitter, edge taps at zero (ps pp)               7.29        10.87       7.00
Jitter reduction (%)                        at least 20  -33.7       18.7        5.1
Bit errors over the 18 dB channel           0            0           0           0
Eye height at the optimum, 18 dB (mV)                    125.1       139.5       99.0
==========================================  ===========  ==========  ==========  ==========

The jitter runs observe one lane for 4096 words (65,536 bits) after lock, trained once normally and
once with the edge taps held at zero by the register override, from the same start and noise seed.
The edge taps do not lower the sampling clock's jitter on the model: after lock both lanes move
between two neighbouring interpolator codes, and the difference comes from where each locks on the
interpolator law, not from the edge ISI. The published design's own reduction, from 31.1 to 28.9 ps
peak to peak, is 7.1%. The 18 dB figures are estimates over 100,000 bits of one lane trained on the
model with the 18 dB channel's pulse, with the corner's measured summer noise and clock jitter.
They prove no error rate below about one in 10^5.

