Design notes
============

Each failure met while designing the lane, with its cause and fix. The notes of later changes are
kept beside the design and figures of the block they concern, in ``doc/notes/``:

=====================  ==============================================================================
Notes                  Contents
=====================  ==============================================================================
``demux.rst``          the demultiplexer retimed into the data clock, and the crossing bench
``headroom.rst``       the summer reference that follows Vt, the DAC target, headroom at every case
``pi.rst``             the interpolator tails biased against a resistor replica
``sumslice.rst``       the summer-and-slicer bench, the loop setup margins and the faster slicer latch
``offset.rst``         the offset bench over 20 named seeds
``lanecost.rst``       the lane's simulation cost and the start-up stall
``crossed.rst``        the crossed corners and their table
``flow.rst``           the logic through the stock OpenROAD flow, its corners and constraints
``clkjitter.rst``      the clock-path noise bench and the jitter that the model takes
``stretch.rst``        the two stretch rows on the model
=====================  ==============================================================================

Lane and simulation
-------------------

Lane ports lost past about 95 nodes
   The lane hierarchy first took every register bit as a port, 198 in all. With any ``.param`` in
   the deck, ngspice mapped the ports of so long a subcircuit wrongly, and the lane's ``vdd`` came
   out as a floating node named ``{vdd}``. The register bits are now global nets (``reg_*``) that
   the deck drives, so the lane has 35 ports.

Behavioural demultiplexer dropped every other bit
   The first stand-in sampled the 5 Gb/s path with one flip-flop on ck2, which runs at half that
   rate. It now takes both edges of ck2. The odd path's first stage still changed on the same
   edges of the data clock that move ck2, so even and odd bits swapped places in a word. This is
   the alignment hazard of the edge and odd paths, which rx_demux must close at the transistor
   level.

Behavioural stand-ins inverted the signal
   Current sources drawn from vdd into the load raised the output with the input, so the summer and
   CTLE stand-ins inverted. The tap gain run caught it by the sign of a tap at full scale. The
   sources now draw from the output node.

Fast stalls named at the reference node
   At fast the lane transient stopped at 13.46 of 19.16 ns with "timestep too small; trouble with
   node iref", and the offset deck of search step 3 found no operating point under KLU, also naming
   iref. The reference node causes neither. ngspice names the first node, in the order the deck
   creates them, that failed its last convergence test, and iref is the first free node of every
   lane and block deck. In the failed operating point ``set ngdebug`` reports iref as NaN, and every
   other node is NaN with it. In a stalled lane transient iref stayed at 0.34496733 V to within
   1 nV at every time point.

   The stall comes at the slicers' clock edges. All eight stalls later than 20 ps happened on a step
   in which ckd or cke switched. In that step of the 13.46 ns stall KLU found the Jacobian singular,
   first at the data clock buffer's trip node and then at the internal drain node of the summer's
   ncalpass device. The OSDI devices take their voltages from the last Newton iterate, so every
   retry at an eighth of the step met the same singular matrix, until the step fell to 5e-24 s.
   Note that ngspice names the two internal nodes of a four-terminal FinFET one place off, so the
   node it reports as ``#t`` is the internal drain.

   The 13.46 ns stall was repeated with the codes of a fast ``--codes-only`` run made with the
   runner that still fell back to Sparse 1.3 for that offset deck. With iref held by an ideal
   voltage source the same lane stopped at 6.51 ns, on a cke edge. In the first 2 ns of the fast
   lane at a 5 ps step limit, with four interpolator codes, 3 of 4 runs stalled as drawn, 4 of 4
   with iref held ideal and none with behavioural slicers. A PMOS mirror as the bench's reference
   source moved the lost operating points to other decks (2 of 24 seeded offset and gain decks
   under KLU, against 2 others with the present source). rx_bias and the reference source are
   therefore unchanged, and the fast stall stays open until the slicers' regeneration or the
   recovery from a failed step is dealt with.

Crossing agreement lost at slow
   With the redrawn threshold DAC and the 100-bit pulse fit, the slow lane (single-bench run
   ``signoff sim signoff/rx.toml lane --corner slow --at wire=1``, 144 bits, schematic) crossed
   with a spread of 0.1572 UI where the model, on the same codes and bits, gave 0.1250 UI: 20.51%
   against the specification's 20%. Typical and fast gave 14.95% and 17.41%. An earlier slow run
   on other trained codes gave 19.97%.

   Comparing the 78 transitions one by one, the transistors cross 0.62 ps later than the model on
   average (standard deviation 0.89 ps, at most 2.78 ps), and a straight-line fit of the lane's
   offsets against the model's has a slope of 1.18 (even edge summer) and 1.22 (odd), with 0.75 to
   0.80 ps left over. The typical run gives slopes of 1.11 and 1.12. Averaged over the transitions,
   the lane's edge summer output sits 2 to 3.5 mV behind the model's from 8 to 20 ps after the edge
   clock, lower on rising and higher on falling transitions, and within 1 mV of it 30 ps later.
   The slopes at the crossings agree within 2.3% (3.46 against 3.54 mV/ps at slow), so the larger
   spread is not a slower edge. With the edge taps taken at 0, 0.5, 1 and 1.5 times their trained
   values, the model's offsets come closest to the lane's at 1 (0.89 ps left over, against 2.54,
   1.56 and 1.24 ps), so the taps act in the lane as the model applies them.
   Refitting the same pulse run with two more precursors moved the model's spread by 0.0006 UI.
   The tail beyond 12 UI after the main cursor was not tried, because the fit keeps its cursors
   inside the 32 settling bits and this channel's delay takes the rest of them.

   The model builds the edge summer's output as a sum of shifted linear pulses, so a transition's
   slope and the disturbance that the edge slicer's regeneration leaves on the summer output are
   those of the average bit. No fix is made to the circuits for it; the row stays on
   ``signoff/pending`` until the model takes the slicers' aperture and large-signal behaviour from
   block benches.

Channel
-------

Per-section loss networks cost too much in transient
   One skin and dielectric network on every 3.9 ps section made 26,000 elements and 25 ms a time
   point. One loss network per 30 ps section of twelve 2.5 ps LC cells keeps R and G within 4%
   of the model with 5,200 elements and 2.4 ms a time point.

Coarse LC cells were too dispersive
   Cells of 3.9 ps moved p(-1) by 2.6% and p1 by 1.4% of the main cursor against the analytic S21.
   Cells of 2.5 ps leave at most 1.6%.

Fixed branch corners fitted poorly
   Four R-L pairs at evenly spaced corners missed R by 10 to 15% and the loss at 5 GHz by 1 dB.
   The corners are now fitted by least squares.

ac lin 2 returns one point
   ngspice returned a single point for a two-point linear sweep. The sweep takes three points and
   keeps the ends.

The analytic S21 overflowed
   cosh of the long lossy line overflows above about 100 GHz and Z0 divides by zero at DC. The
   transfer is set to zero above 80 GHz, where the loss exceeds 100 dB, and evaluated at 1 Hz in
   place of DC.

Front end
---------

No CTLE headroom window at ss and 125 C
   With the CTLE outputs 140 mV below vdd, the pair margin at the top of the swing plus the tail
   margin at the bottom came to -23 mV, so no VCM fitted. The load drop is now about 110 mV, the
   pair runs in weak inversion (256 fins), and the DC gain is -5.2 dB.

Bias currents up to 16% high at fast and 125 C
   DIBL in single 20 nm mirror devices at unequal drain voltages moved the ratios. Every mirror
   device in rx_bias is now a stack of two, within -3 to +5%.

Replica VCM moved the wrong way with rfac
   A fixed current through a resistor offset raised VCM at slow, where the pair's limit falls. The
   replica now takes half a replica drain voltage, a resistor ratio, above an input device at the
   pair's current density.

False operating point with no error
   At fast and -40 C ngspice returned sources near 6e20 V and zero current without an error. The
   headroom deck checks the pad levels, the CTLE current and the rails before it prints its figure.

A control-language string test took the else branch
   ``if $polarity eq positive`` silently took the else branch, so both polarities ran the same.
   The pad-level check caught it, and the deck loops over numbers.

Analysis vectors vanish after the next analysis
   ``let`` vectors belong to one analysis, so a running worst was lost at the next ``op``. Running
   results are kept in ``set`` variables.

Summers and threshold DAC
-------------------------

Fixed-gate loads with a fixed tail lost triode at slow
   The load current at a 170 mV drop halves from typical to slow, so the PMOS loads would leave
   triode and the output common mode would spread past what the threshold DAC follows. A replica
   loop now sets the tail density so that a replica load drops the voltage of a resistor reference.

Tap DACs that steered only the coded current moved the common mode
   The output common mode would have moved by about 60 mV over the codes (estimated, not
   simulated). Each bit is now two halves, both on the signed side when set and one on each side
   when clear, so the tap current never changes.

Loop amplifier output near triode
   An slvt input pair left the amplifier's output device near triode and a 22 mV loop error. An
   rvt pair lowers the tail to 0.19 V and leaves 8 to 12 mV.

Replica sink at another drain voltage
   The replica sink sat at 0.5 V against the main tail's 0.2 V, and the output drop came out 27 mV
   below the replica's. A 4-fin input device holds the replica sink at the tail voltage.

DAC unit bias with no supply
   An NMOS mirror fed an NMOS diode stack, so the bias sat at 0 V and the DAC drew 6 nA. The mirror
   now turns through a PMOS device.

Tap settling over budget at slow
   The tap time constant was 10.2 ps at slow from the drain capacitance of 12-fin and 16-fin tap
   pairs. Pairs of 8 and 12 fins give 6.9 ps at slow with doubled wire loads.

Calibration switches too small
   8-fin calibration switches starved the current with cal high, and the common-mode drop fell to
   125 mV. 20-fin switches give 169 mV.

Interpolator and clock buffer
-----------------------------

Too many devices for the lane transient
   The first interpolator, with four pairs a cell, had 551 devices and took 40 s for 2.2 ns.
   One shared pair per axis, with the cell currents steered into its source, leaves 311.

Staircase interpolator law
   Fast input edges switched the mixer pairs fully and the INL was 8 to 9 degrees. 32 fF on the
   input buffer's load makes near-linear ramps.

Low swing at slow
   The filtered input only partly switched 32-fin pairs, and the swing at slow was 212 to
   219 mVppd. 64-fin pairs in weak inversion with 32 fF on the buffer and 15 fF on the output give
   317 mVppd.

Cell tails squeezed by the switches
   Two 4-fin switches dropped 97 mV at slow and left the cell tails 113 mV. 8-fin switches drop
   about 30 mV a level.

Self-biased clock buffer followed the duty cycle
   A feedback resistor around the first inverter made its bias, and so the phase, follow the
   output duty cycle by up to 2.7 degrees. The input is now AC-coupled onto a replica's trip point.

Clocks starting on an edge
   Half a period of DC charged the AC couplings and the phase drifted for about 1 ns. The bench
   clocks start at their common mode, with Q delayed by a quarter period.

Code steps out of place at slow
   Code 0 is about 57 ps later at slow, so a fixed step schedule went out of alignment. A first run
   finds the data crossing and places the steps from it.

A static hold read off the running law
   The buffer's coupling holds the mean duty cycle of a running sweep, and code 0 after a static
   hold read 1.6 degrees off. Four lead steps run before code 0.

Interpolator output loaded by the buffer's bias
   A 5 kohm coupling bias cut the swing at slow to 298 mVppd. 20 kohm and 15 fF give 317 mVppd.

Lane transmitter charged its coupling capacitors from the first bit
   The transmitter started at its first bit level, so the AC-coupling capacitors took that level's
   charge at the operating point and the pads carried 150 mV of offset a side through the whole run.
   The transmitter now rests at the pattern's mean until it starts.

Slicer and look-ahead mux
-------------------------

Slow StrongARM
   The first slicer took 62 to 77 ps from clock to Q at slow, because lvt devices and a 2-fin
   NAND latch left each latch stage at about 20 ps. slvt devices, 4-fin NAND devices and a 16-fin
   tail give 42 ps.

Slow bench clock
   The bench clock slewed at 60 ps into 40 fF and added about 15 ps to clock-to-Q. Its last
   inverter is now 48/32 fins, for 15 ps at typical.

Comparisons in the control language
   In ngspice ``let`` and ``if``, ``>`` and ``<`` redirect output to a file, so comparisons were
   silently wrong. The decks use ``gt``, ``lt``, ``ge`` and ``le``.

Swapped bench inputs
   The bench had the input pulse levels swapped, which inverted every decision. The threshold
   search's bracket check caught it, and the deck now checks a known 10 mV delvtrand shift.

Temperature undone by reset
   ``option temp`` set before ``reset`` is undone by it, so the -40 and 125 C runs repeated the
   corner. It is set after the reset, and the deck fails when both temperatures give equal delays.

Look-ahead mux over its delay budget at slow
   The mux waits for the slicer's late falling output and then pulls up through two PMOS in
   series, so its clock-to-out is 81 ps at slow against 70 ps and its select-to-out 35 ps against
   25 ps. Upsizing saved only 5 ps at typical. The mux already takes both select rails, so a
   differential select gains nothing. The slicer's SR latch now pulls its falling output down
   straight from the StrongARM node of the other side, which takes a NAND delay out of the later
   rail and brings td at slow to 71 ps (see ``doc/notes/sumslice.rst``). Select to out is still
   35 ps at slow.

Look-ahead loop locked with every output low
   The even and odd data muxes select each other, and each took its select as two rails in an
   AOI22 on both sides. With both select rails low, as every output is after power-up, both sides of
   a mux pick a one, so both outputs stay low and the other mux sees two low selects in turn. The
   state holds whatever the slicers decide. A typical lane whose digital supply ramps at the start
   came up in it on one set of trained codes, and every data and edge bit read zero ("the first
   received bits occur nowhere in sent"), while the summer eye was open. The lane runs before had
   come up live by chance. The n side of rx_lamux is now an OAI22 of the same two selects, which
   makes the same choice while they are complementary, and with both low it passes a zero of both n
   decisions, so the loop leaves that state on the first zero. With both selects high the p side
   follows either p decision and the n side is held at one, which the first zero also ends. A short
   run of the failing deck with the new cell came up with both outputs high and was live from the
   first bits of the pattern.

Divider and demultiplexer
-------------------------

Edge and odd paths a cycle away from their data
   The ck2 sampler's delay matched the divider's, about 50 ps, so ck2 moved within 1 ps of the
   data path's sampling edge and the edge and odd paths landed one 5 GHz cycle from their data
   bits. Ten delay stages, one stacked, now put the ck2 sample between the ckeb and ckd edges.

Runt from a dynamic sampler
   A C2MOS ck2 sampler needed 25 ps of setup and left a partial level near its edge that would
   clock the first stage with a runt. It is now a static transmission-gate flop with feedback.

Slow divider
   1-fin slave stacks driving the feedback, the next-state logic and the buffer took 50 ps from
   clock to output. 2-fin slaves bring ck2 to 40 ps at typical.

Operating point of a divider with no reset
   The block deck's operating point returned NaN with every supply at vdd from the start.
   Ramping the supplies from 0 in 100 ps fixed it and doubles as the divider's power-up test.

Summer pair out of saturation at full swing
   With the CTLE output about 110 mV below vdd, the summer's slvt main pair lost up to 50 mV of
   saturation margin at the top of the input swing at 125 C. An lvt pair sits higher on its gate
   and leaves 1.7 to 60 mV over every corner and both temperature ends (bench headroom).

Lane calibration transient stalled on a 5 ps step limit
   One run of the front-end pulse deck stopped with "timestep too small" at the reference node
   with a 5 ps step limit, though the same deck ran with 2 ps. The lane driver then ran such a deck
   once more with 2 ps. That rerun has been removed, and a deck that stalls fails its bench.

Threshold DAC cost the lane a third of its run time
   The first DAC had 80 FinFET instances, and ten of them made a third of the lane's transient
   time although their outputs are static. ngspice's time follows the instance count, not the fin
   count, so the DAC was redrawn with one switch a bit weighted by nfin and binary resistor legs,
   22 instances in all. A transient of five DACs and five slicers went from 199 s to 48 s.

DAC common mode off at the temperature ends
   An slvt top PMOS leaked about 1 uA at 125 C and the common-mode amplifier's output hit its
   rail. An rvt top PMOS, 1 Mohm sense resistors, a bleed resistor and a second gain stage hold
   the common mode within 9 mV of the summer's.

DAC bit current moved over the codes
   The source feeding the reference device lost current as its drain swung, which left about
   1 LSB of INL at slow. An lvt cascode, a degenerated load and a 12-fin pass device leave 0.37 LSB.

DAC common-mode loop with a right-half-plane zero
   A Miller capacitor around a weak second stage let the common mode fall 200 mV in a step
   instead of recovering. The capacitor sits around the top PMOS with 50 kohm in series.

Leaky DAC switches at slow
   slvt bit switches put code 0 at +34 mV and an slvt PMOS sign switch pulled the negative end
   in. sram bit switches and an rvt PMOS sign switch fix both.

Calibration and lane transients stalled at their start
   After a gmin-stepped operating point, several transients at fast stopped in their first 50 ps
   with "timestep too small". The ngspice runner (``bench/spice.py``) reruns such a deck with gear
   integration and a 2 ps step limit, which is slower but completes. At fast every lane transient
   stalled this way, with 8 to 24 Newton iterations a point. The cause was the 5 ps step limit: at
   fast and -40 C the slicers' latches regenerate well inside one step (behavioural slicers halved
   the fast lane's iterations). The lane's decks and the offset bench now take at most 4 ps, and
   no deck of the lane driver stalled at typical, slow or fast (``doc/notes/lanecost.rst``). The
   rerun stayed in the runner for a deck that still stalled, and hid the fast lane's stall at
   13.46 ns until it was removed (see "Fast stalls named at the reference node").

Logic and training
------------------

Tap scale searched only one edge threshold
   The first lock run on the model stopped its CDR at code 0 and never trained. The tap-scale step
   searches X+ on edges after two ones and X- after two zeros, but with the summers' main pairs off
   the data slicers sit at their calibrated codes, where 1 mV of noise against a 2 mV step leaves
   them deciding zero about three times in four. Edges after two ones came once in 60 words, so X+ stayed at
   its calibrated code, the measured scale was half the true one, and the step's test (the two
   distances together at least 4 codes) still passed. The data thresholds are now forced to -127
   and +127 by turns of 16 words during the step, so every tap input is a known run of ones or
   zeros. Both X thresholds then move 43 codes at typical, and the scale reads 1.34 to 1.44 against
   the 1.40 of the tap and threshold LSBs.

Edge tap constraint too deep for the word clock
   Through the stock flow at the slow corner, the edge LMS's tap update took 5.2 ns against the
   1.6 ns word: the vote count, the candidate taps, their rounded codes, the product of g1, three
   excess sums and the comparison that accepts the taps were one path, and the offset limits and
   the X thresholds hung off the same product. On the super-low-threshold cells it was still 3.3 ns
   before placement. The test now runs over a window of four words, one stage a word (the candidate
   taps from the summed votes, their g1, their excess, the choice), and the taps move only in the
   window's last word, so every stage sees the same present codes and each step is the sum of four
   words' votes as before. g1 and the offset limits are registered, so the X thresholds follow a
   tap code one word later. The logic bench gives 40 cases with the same two listed misses.

Interpolator fault judged without a value
   With the interpolator fault applied, no lock run locks (lock time 35 us, phase 0.5 UI), and the
   model bench then stopped in its recovered-clock jitter runs, whose lanes did not lock either. The
   bench exited with an error, so it printed no lock figure and the fault counted as not caught. A
   jitter run that does not lock now prints ``jitter_runs_locked = 0`` and leaves the stretch figure
   out, so that stretch row fails as missing while the lock rows keep their figures. A simulation
   that fails still stops the bench. The first fix still printed its reason as an ``error:`` line,
   and signoff voids a run that prints one, so the clean-clone CI of that commit again had no lock
   figure under the fault. The reason now goes out as a ``warning:`` line; a ``signoff sim`` of the
   model bench at typical on a copy with the fault printed lock_phase 0.5 UI, lock_time 35 us and
   channel_18db 1282 errors, each judged as missed, and jitter_reduction as not measured.

Register writes lost in the reset synchroniser
   The first lock runs wrote the reference pattern and g0 right after the testbench released
   ``rst_n``, while the logic's two reset flops still held every register at its reset value. Every
   run therefore trained with (-1, -1) and g0 = 0, whatever the model had chosen, and at fast it
   locked 0.048 UI early, which is what the model predicts for that class. The testbench now runs four
   words after the release before it writes, and a logic bench case writes a reference and a g0
   other than their reset values and reads them back. With (-1, +1), the model's choice at fast,
   the same fast run locks 0.004 UI from the optimum at 0 ppm.

Lock runs too slow in Icarus
   The first logic took 2.6 ms of Icarus CPU time a copy and word, mostly in always_comb blocks that
   Icarus re-evaluated on every change of a wide array (the register read-back map among them). Votes
   and next values were moved into the clocked blocks, the read-back became a case on ``addr`` and
   the codes continuous assignments, with the outputs compared bit for bit against the first logic
   over 120,000 words. That brought it to 0.21 to 0.39 ms. The model bench still needed 700 s a corner
   for its 128 lock runs in Icarus, and it runs six times in CI (three corners, and the interpolator
   fault at each). Those lock runs now use Verilator, built with only the top level's ports visible to
   cocotb (cocotb's own build marks every signal public, which made Verilator about as slow as Icarus): 100
   s a corner after a build of about 5 minutes that every run of the same logic shares. The logic
   bench, the lane's training and the reset test stay in Icarus. The two simulators' runs are not bit
   for bit the same, and the cause was not looked into: at typical, Icarus locked every lane at
   24.829 us with a worst phase of 0.089 UI, and Verilator at 24.827 us and 0.078 UI.

Locked phase over the limit at fast
   The first clean-clone run put the worst locked phase at fast 0.107 UI from the eye-height
   optimum, against 0.078 and 0.086 UI at typical and slow. The mean sat on the optimum (0.004 UI at
   0 ppm), and the rest was the code's dither of 4 codes peak to peak at 300 ppm, from the 3/16 code
   proportional step and about 4 words of loop latency, with the interpolator's larger INL at fast
   on top. The proportional step now drops to 1/16 code once CDR_ACQ is over, which keeps the fast
   acquisition and cuts the dither to 3 codes. The fast corner then locked within 0.084 UI.

One reference setting for every corner
   The lock runs, the lane's training and the logic bench wrote the edge reference class and g0 that
   the model chose on each corner's own block parameters ((-1, -1) and g0 = -3 at typical, (-1, -1)
   and +2 at slow, (-1, +1) and 0 at fast), which a chip that does not know its corner cannot do.
   The reset setting then was (-1, -1) with g0 = 0, and in the 128 lock runs on the block parameters
   of the clean-clone run of 2a73fa9 it put the worst locked phase 0.076, 0.072 and 0.129 UI from the
   optimum at typical, slow and fast: fast over the 0.1 UI limit, since that corner's (-1, -1)
   transitions cross 4.7 ps before the optimum's edge. The same runs with other single settings
   gave (worst phase at typical, slow and fast, in UI):

   ===========================  ======  ======  ======
   class and g0                 typ.    slow    fast
   ===========================  ======  ======  ======
   (-1, -1), g0 = -3            0.062   0.084   0.116
   (-1, +1), g0 = 3             0.060   0.082   0.111
   (-1, +1), g0 = 2             0.065   0.080   0.099
   (-1, +1), g0 = 1             0.071   0.084   0.095
   (-1, +1), g0 = 0             0.077   0.093   0.086
   ===========================  ======  ======  ======

   The reset setting became (-1, +1) with g0 = 0, the lowest worst case of those tried, and no lane
   run writes either register: the lock rows, the recovered-clock and 18 dB runs, the lane's
   training and the logic bench all train on the reset values. The model bench still prints the
   class and g0 that it would choose at the corner, as model_reference_r1, model_reference_r2 and
   model_g0_code.

   The optimum then moved to one definition (unrounded taps, the centre of the phases whose eye is
   within 2% of the best), 1.5, 0.5 and 2.0 ps earlier than the rounded-tap argmax at typical, slow
   and fast. Measured from it, the same 128 lock runs on the same block parameters put (-1, +1) with
   g0 = 0 at 0.092, 0.098 and 0.103 UI, fast over the limit, because every lock point now sits later
   against the optimum. A larger g0 moves the lock point earlier:

   ===========================  ======  ======  ======
   (-1, +1), new optimum        typ.    slow    fast
   ===========================  ======  ======  ======
   g0 = 0                       0.092   0.098   0.103
   g0 = 2                       0.080   0.085   0.086
   g0 = 3                       0.072   0.087   0.091
   ===========================  ======  ======  ======

   The reset value of TRIM is now 2. With the summer noise measured by .noise (2.3 mV rms at
   typical, 2.5 at slow and 1.9 at fast, where 1 mV had been assumed) and the pulse fitted over 32 UI,
   block parameters measured again at each corner put the 128 lock runs at 0.079, 0.091 and
   0.095 UI, so the least margin is 0.005 UI, at fast. A choice made by the logic itself on chip
   would widen it; that is not built.

Late crossings after the long runs of PRBS31
   ``make patterns`` on commit be8b4e6 ran the transistor lane at typical, slow and fast on the
   PRBS31 segment that puts the longest run of the sequence's first 65,536 bits (28 ones, with runs
   of 25, 22 and 19 beside it) among the 144 compared bits, on codes trained on the model with
   PRBS7 (doc/patterns.rst). Every bit came through and the eye stayed open (154.1, 177.3 and
   115.8 mV), but the crossing spread was 0.207, 0.200 and 0.239 UI against 0.2, and the model's
   0.137, 0.130 and 0.164 UI, so the crossing agreement was 31 to 35 %. Sorting the lane's
   crossings by the run before each transition (a short script on the lane's waveforms) shows
   the cause: at typical the transitions after the runs of 22, 25 and 28 cross 0.138, 0.122 and
   0.145 UI after the edge clock, those after runs of 1 to 6 bits -0.06 to +0.13 UI; at slow 0.185
   to 0.200 UI against 0.00 to 0.19, and at fast 0.139 to 0.156 UI against -0.08 to +0.13. After a
   long run the channel's slow tail has settled and the edge summer starts from its full DC
   level, further from the threshold than any PRBS7 history leaves it, and the CTLE's single zero
   does not flatten that tail: in the typical pulse of the clean-clone run of e671cd7 the data
   cursors 4 to 12 still sum to 19.7 mV (4.17 falling to 0.59 mV) against a main cursor of 110 mV,
   and the taps cancel h2 and h3 only. The model applies the pulse over 12 UI after the cursor only, so it
   sees the same trend smaller. Not fixed: a low-frequency zero in the CTLE, or a longer pulse in
   the model for the agreement, is the next step; both figures are on ``signoff/pending``.
