Stretch rows on the model
=========================

The specification has two stretch rows, which are printed and gate nothing. Both come from the model
bench (``bench/model.py``), which runs them at its corner after the 128 lock runs, on the block
parameters that the same command measured.

=====================  ===============================  =====  ==============================================
Row                    Figure                           Limit  Source
=====================  ===============================  =====  ==============================================
jitter_reduction       ``model.jitter_reduction_pct``   20 %   model, two lanes of the logic at 0 ppm
channel_18db           ``model.errors_18db``            0      model estimate, 18 dB pulse from the schematic
=====================  ===============================  =====  ==============================================

Recovered-clock jitter
----------------------

Two lanes of the logic are run on the model, one after the other, each in Verilator through cocotb
(``tb/test_jitter.py``). Both start from code 0 at 0 ppm with the same model noise seed
(``recovered clock jitter``) and the same reference and trim writes as the lock runs. One trains
normally. The other has the CONTROL register written to 0x0205 before training, which keeps the reset
settings and sets taps_zero (bit 2), so g2 and g3 of both edge paths are held at zero and g1 is the
trim g0 alone. Each lane is observed for 4096 words (65,536 bits) from the word on which the logic
reports lock.

The jitter of a lane is the spread of its data sampling instants about their mean over the observed
bits. An instant is taken from its own bit's eye-height optimum, as the model applies it: the
interpolator law at the code the CDR gave for that word, plus the model's random jitter on that edge
(the receiver's ``jitter_s``). Peak to peak and rms are printed for both lanes, and

   jitter_reduction_pct = 100 x (1 - adapted / zero)

is taken on the peak-to-peak figures, as the published design compares them (31.1 against 28.9 ps
peak to peak in Section IV-B of "Edge and Data Adaptive Equalization of Serial-Link Transceivers",
a reduction of 7.1%). A spread of half a UI or more is a lane that slipped a bit and fails the bench,
and so does a lane that does not lock.

Bit errors over the 18 dB channel
---------------------------------

Only the pulse deck of the block benches sees the channel, so the bench runs that deck once more with
``channel/fr4_18db.sp`` (subcircuit ``fr4_channel_18db``) in its own folder, ``channel_18db``. Every
other block parameter (interpolator law, offsets, threshold and tap LSBs, clock jitter) is the
corner's own from the 14 dB run. The reference class and g0 are chosen on the model with the 18 dB
pulse. One lane of the logic then trains from code 0 at 0 ppm and, once locked, runs 100,000 bits
(6,250 words) with the model's noise and jitter (seed ``bit errors over the 18 dB channel``). Its
data decisions are compared with the sent PRBS7 bits. The bench fails with a message that names the
18 dB channel if the pulse cannot be fitted, the lane's simulation fails or the logic sets a CTLE
peaking other than the pulse's. A lane that never locks is still run for the same count of bits after
the word limit, and is printed with ``locked_18db = 0``.

The figure is an estimate from the model. It counts the bits simulated with the noise and jitter the
model assumes (1.0 mV rms at every slicer input and the clock jitter of the block parameters), and it
proves no error rate below about one in 10^5.

Pulse window and first clock
----------------------------

The pulse deck's window and its first data clock follow the channel's delay. A short transient of
the channel alone (deck ``channel``) drives one bit from the bench transmitter's 50 ohm source and pad
into 50 ohm and 200 fF per side, and the peak of the output gives the delay. The 14 dB channel peaks
1.976 ns after the bit's start, the 18 dB channel 2.510 ns, so the 18 dB deck is moved by 534 ps.

=====================================  ================================  ==================================
Setting                                14 dB channel                     18 dB channel
=====================================  ================================  ==================================
Bits sent before the last 100          32                                37 (32 and the extra delay in UI)
First data clock (mod 200 ps)          57.5 ps                           191.5 ps (57.5 ps and 534 ps)
Delay cursor found by the fit          19 UI                             25 UI
Fitted cursors                         17 to 31 UI                       23 to 37 UI
=====================================  ================================  ==================================

The fit searches the delay over the bits sent before the last 100, and starts once the window's
latest cursor has been sent. A run that leaves fewer bits to fit than twice the window's cursors
fails. The extra delay is rounded to 1 ps for the clock and to whole UI for the bits, so a channel
within half a picosecond of the 14 dB one runs the same deck as before.

With these changes the typical 14 dB pulse came out exactly as in ``tests/cases/blocks_typical.json``,
every number equal, both from the block benches alone and from the model bench's own block run. The
latter's other block parameters, the clock jitter included, equal the case's as well. The 18 dB
deck ran once, with its first clock 9.5 ps from the fitted instant, inside the 15 ps tolerance.

Figures at typical
------------------

From one run of the whole model bench at typical,
``python3 bench/model.py --corner typical --folder build/stretch/model3``, which measured its own
block parameters (clock jitter 0.501 ps rms from the clock-path bench) before the lock runs.

========================================================  ==============================  ==============================
Figure (model, typical)                                   Edge taps adapted               Edge taps held at zero
========================================================  ==============================  ==============================
Sampling jitter, peak to peak                             7.59 ps                         7.00 ps
Sampling jitter, rms                                      1.72 ps                         1.35 ps
Mean phase from the eye-height optimum                    -0.3 ps                         +4.8 ps
Edge taps at the end (ge2, ge3)                           3, 2                            0, 0
Lock time                                                 24.83 us                        24.83 us
========================================================  ==============================  ==============================

``model.jitter_reduction_pct`` is -8.5%, so the jitter with the edge taps adapted is higher, and the
row's 20% is not met.

That run wrote the model's typical choice of edge reference, (-1, -1) with g0 = -3. Since the lane
trains on the reset reference (-1, +1) with g0 = 0 at every corner, the clean-clone run of fd79b29
gives 7.14 ps pp adapted against 7.29 ps pp at zero at typical (+2.0%), 10.64 against 8.72 ps at slow
(-22.0%) and 6.59 against 5.72 ps at fast (-15.2%): the row is still not met.

========================================================  ==============================  ==============================
Figure (typical)                                          14 dB channel                   18 dB channel
========================================================  ==============================  ==============================
Data pulse peak at the summer (schematic, fitted)         110.0 mV                        84.6 mV
Sampling instant after the bit's start                    1956 ps                         2501 ps
Eye height at the optimum, model                          187.2 mV                        125.1 mV
Reference class and g0 chosen on the model                (-1, -1), -3                    (-1, -1), -3
Bit errors, model estimate                                                                0 of 100,000
Lock time of the lane, model                                                              24.83 us
========================================================  ==============================  ==============================

The 18 dB estimate assumes 1.0 mV rms of noise at every slicer input and 0.501 ps rms of jitter on
every sampling edge, and ``model.errors_18db`` meets its limit of 0 over the 100,000 bits simulated.

Why the jitter row is not met
-----------------------------

After lock both lanes move between two neighbouring interpolator codes, one code a word at most, as
a bang-bang loop does at 0 ppm. The random jitter of the model is the same draw in both runs (4.1 ps
peak to peak about each word's mean), so the difference between the two lanes is the step between
the two codes that each dithers on. The adapted lane locks 0.3 ps before the optimum, on codes whose
phases are 3.3 ps apart. The lane with the edge taps at zero locks 4.8 ps after it, where the
interpolator law steps by 2.8 ps. Steps of the law range from 2.3 to 4.1 ps at typical, so the
figure is set by where each lane locks on the law rather than by the edge ISI, which the loop filter
averages over many words. The published reduction (7.1%) is also below 20%.

Runs
----

=========================================================================================  ===================================================
Command (typical)                                                                          What it gave
=========================================================================================  ===================================================
``python3 bench/model.py --corner typical --folder build/stretch/model3``                  every figure above, with the lock figures
``python3 bench/blocks.py --corner typical --folder build/stretch/blocks14 --out FILE``    the 14 dB block parameters, equal to the stored case
=========================================================================================  ===================================================

In the three whole runs made at typical the two stretch parts added 5.3 to 9.3 CPU minutes to the
model bench, against 2.9 to 4.5 minutes for the 128 lock runs and 9 to 12 minutes for the block
decks of the same runs. The jitter lanes took 90 to 142 s in the two runs with one Verilator
build of a single lane, built with them and run again by the 18 dB lane. The 18 dB part took 226 to 417 s, most of it the pulse
deck (174 to 363 s of transient). The channel deck adds 5 to 9 s to the block decks of every corner.
CPU times of the same deck moved by up to a factor of 2 between runs on the shared machine, so they
are given as ranges.

Only the typical corner was run with these changes. signoff runs the model bench at slow and fast
as well, where the same figures are printed.
