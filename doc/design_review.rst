Design review
=============

These findings came from a review of the plan against the requirements. Each was shown with a failing
case and fixed in the plan. Findings 10 to 12 come from a second reading of the plan, in which nothing
was simulated. Findings 13 to 16 come from a reading of the first transistor lane (its netlists, the
lane driver, the decks and the waveforms of every lane case), with short benches run at one corner to
settle what the waveforms suggested, and findings 17 to 20 from a reading of the fixes of 13 to 15 with
short crossing and headroom runs. Findings 21 to 31 come from a reading of the trained lane (every
netlist, the logic, the model, the benches and the typical waveforms of the clean-clone sign-off), with
short benches at one corner and the lane and model run on cases the project had not run before. The
last column names the test or run that covers each finding. Finding 24 is partly built, and the
rows that stand for it are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - With the pads at VDD the CTLE pair's gate sits above its drain, and a long run of ones drives
       the pair into triode, so the front end compresses by pattern.
     - The termination returns to VCM, set by a replica of the CTLE pair in rx_bias and decoupled by
       5 pF.
     - Row headroom at -40 and 125 C at every corner (bench headroom). The lane at every corner.
   * - 2
     - critical
     - Tap-1 thresholds adapted from their own decisions have no gradient inside the eye, and
       calibration with the main pairs off leaves the CTLE and summer offsets, which split rising
       and falling crossings on the edge path.
     - The error slicer adapts three levels, from which p1 and the path offset follow. Each X
       threshold moves on every transition, which cancels the edge path's offset.
     - The lane carries the named mismatch seed at every corner on codes trained on the model. The
       logic bench compares the trained levels with the pulse (case tracking.error_levels) and trains
       out path offsets of 45 mV on every summer, which calibration can't see (cases
       path_offsets.locked_in_budget and path_offsets.no_errors).
   * - 3
     - critical
     - The error level needs up to 290 mV while a 7-bit DAC stopped at 189 mV, and the offset
       allowance left out two pairs.
     - Signed 8-bit threshold DACs at 2 mV. The main cursor target is 100 mV, so the summer carries
       340 mVppd. The offset figure subtracts the path offset and the summer's full swing.
     - The lane prints the codes at full scale (row codes_in_range). Row offset_range (bench
       offset, 20 named seeds at every corner).
   * - 4
     - critical
     - With edge taps on d(n-1) to d(n-3) no tap moves every crossing alike, so the constraint pins
       only the reference class and leaves a crossing-spread floor.
     - Edge taps on d(n), d(n-1) and d(n-2). The tap on d(n) is unrolled into X+ and X- and derived
       from the others by the constraint, with the measured tap-to-threshold scale.
     - Logic bench cases tracking.g1_constraint and tracking.x_thresholds (g1 and both X
       thresholds against the formula, from the registers), tracking.classes_converge (the late
       fraction of every class near one half) and the clamp scenario (edge ISI beyond the taps'
       reach). Rows lock_phase and crossing_spread on trained codes, and the planted fault
       edge_constraint_sign on row logic_bench.
   * - 5
     - major
     - With a loop latency of about 4 words and whole-code steps, the bang-bang loop limit-cycles
       over 9 codes.
     - A phase accumulator with 4 fraction bits, a proportional step of 3/16 code, an integral
       register and a latency of at most 5 words.
     - Logic bench cases tracking.dither, tracking.mean_phase_error and tracking.integral at +300 and
       -300 ppm, and row lock_phase, read with the dither included, over 128 lock runs a corner.
   * - 6
     - major
     - A code step across a quadrant toggles several bits and can pass through distant phases, and
       a runt edge can slip the divider.
     - Each of the 16 cells is steered by a 2-bit Gray state, so one step moves one cell and toggles
       one bit.
     - Bench pi runs every code and the wraps 15/16, 31/32, 47/48 and 63/0 while running and prints
       the shortest half-period. Logic bench case tracking.one_cell_a_step checks every word of two
       lock runs for one toggled cell bit and one code step at most.
   * - 7
     - minor
     - Eye height taken as the least of (y - T) over ones and zeros is negative for every eye.
     - Eye height is the least of (y - T) over ones plus the least of (T - y) over zeros.
     - Test of eye_height on a known eye, with the limiting one and zero in both orders.
   * - 8
     - minor
     - One termination leg of the wrong value moves return loss by half its error and was caught at
       one corner at most.
     - The planted fault sizes both legs at 100 ohm.
     - The termination fault on row return_loss at every corner.
   * - 9
     - minor
     - h3 taken from r1 is sampled with a hold margin of only tl at the fast corner.
     - h3 comes from r2, with T - tl of setup and T + tl of hold.
     - The lane at the fast corner.
   * - 10
     - major
     - The demultiplexers' first stages run on their own path clocks and the later stages on the data
       clock, and nothing fixed the order of the 24 bits. An edge path delivered one 5 GHz cycle late
       puts each edge beside the wrong data bits, the phase detector's votes average to zero and the
       CDR never locks, while a lane that compares only data bits still passes.
     - The order and time index of every bit is defined in rx_demux. The lane compares each edge
       bit between two equal data bits with that data and counts a mismatch as a bit error.
     - The lane at every corner (edge_errors within bit_errors). The lane also compares its error
       bits with the model's decisions on the same codes and bits, away from the error threshold,
       and counts a mismatch as a bit error (error_bit_mismatches). Logic bench cases
       tracking.data_output and tracking.error_levels.
   * - 11
     - major
     - The eye-height optimum taken with the taps and thresholds frozen at the trained codes peaks at
       the locked phase itself, so a lock 0.15 UI late would read as no error at all, and the
       choice of reference pattern is misled the same way.
     - The optimum is found by sweeping the phase with h2, h3 and the tap-1 thresholds recomputed
       from p(t) at each phase, for both lock_phase and the choice of reference pattern.
     - model/optimum.py sweeps the phase with the taps and thresholds recomputed, with tests of a
       known optimum. Row lock_phase measures every lock run from that optimum, and the reference
       class and g0 come from the same sweep.
   * - 12
     - minor
     - The received 16-bit word had no output port, so a user could read error counts and status
       but never the data, and every row still passed.
     - rx_digital gets a data[15:0] output updated every ck8 cycle, with ck8 brought out as the word
       clock, the bit order stated and the register port synchronous to ck8.
     - Logic bench case tracking.data_output (data[15:0] repeats the model's decisions) and
       tracking.prbs_checker.
   * - 13
     - critical
     - At slow with doubled wire loads the edge-270 demultiplexer sampled ck2 through a 1-fin delay
       chain that grew from 117 to 152 ps, while ck2 moved only 52 to 65 ps after ckd. The sampler
       closed inside ck2's edge, read the same level on both edges, and the stages behind it floated
       at mid-rail, so 19 edge bits mismatched. At wire 1 it closed at ck2's 50% point.
     - Each path's mux output is retimed into the data clock first, and every later stage runs from
       ck2 and ck4 of the data divider with no untracked delay chain.
     - Bench crossing (rx_clkdiv and the six rx_demux as in the lane) at slow and fast, wire 1 and 2,
       with rows demux_setup, demux_hold and demux_order. Row prbs_wire2x (lane at slow with doubled
       wire loads).
   * - 14
     - major
     - At the crossed cases the summer input pair went into triode (-19.0 mV at fast, 125 C, 0.735 V
       and resistors 15% high), because its drain-source voltage was the difference of two resistor
       drops that did not track. The interpolator swing followed its load resistors down to about
       240 mVppd at slow with resistors 15% low.
     - The summer gap below the CTLE output is set from a replica of the summer input pair (finding
       18). The interpolator tails are biased against a resistor replica.
     - Bench headroom at the crossed cases (rows headroom_fast_hot, headroom_passives_crossed,
       headroom_passives_crossed_fast and headroom_typical_hot_low). Bench pi at the crossed cases
       (rows pi_inl_*, pi_monotonic_* and pi_swing_*, and pi_swing at slow).
   * - 15
     - major
     - The reference transition (+1, +1) of the first lane is the class farthest from the eye-height
       optimum at every corner, so a CDR locked on it lands 0.11 to 0.15 UI away, while (-1, -1)
       sits 0.01 to 0.04 UI away. The lane sampled at a searched optimum that no CDR would hold,
       with a pulse fitted while the slicer clocks were stopped.
     - The model's sweep picks the reference class and its reset value. The lane runs at the code
       the logic's CDR found on the model, with the pulse fitted while the clocks run.
     - Row lock_phase at every corner with the reset value of the reference ((-1, +1), with g0 = 2
       since finding 26), and the lane at
       every corner on the codes and interpolator code that the logic trained on the model, with the
       pulse fitted while the sampling clocks run.
   * - 16
     - minor
     - Every demultiplexer stage after the ck2 sampler was C2MOS with no keeper, so a stopped or late
       clock, or start-up before the divider ran, left mid-rail nodes at the logic inputs.
     - Keepers or static storage on every demultiplexer node (with finding 13).
     - Bench crossing, whose word-order check fails on any bit that is not as sent. Every latch of
       rx_demux holds its level with clocked feedback.
   * - 17
     - major
     - Retiming the even streams on ckd alone moves the race rather than removing it, because ck2
       also changes on the ckd edge, a few ps after a ckd flop's output lands.
     - Every ckd flop is followed by a ckdb latch, so all six streams change at ckdb plus the clock
       to Q, well away from both ck2 edges. The word slot is {d(m), d(m+1), e(m, m+1),
       e(m+1, m+2)} at every corner.
     - Bench crossing at slow and fast, wire 1 and 2, which measures setup and hold at every retiming
       stage and checks the word order (rows demux_setup, demux_hold and demux_order).
   * - 18
     - major
     - A summer reference that tracked only the CTLE load's resistor drop left -11.2 mV at fast,
       125 C, 0.735 V and resistors 15% high, and took the fast corner at 125 C from +1.7 to
       -3.1 mV, because the summer pair's limit there is its threshold voltage.
     - The gap is set from a replica of the summer input pair held at the top of the swing, so it
       follows the threshold voltage.
     - Row headroom at every corner and the project's headroom rows at the crossed cases, among them
       fast at 125 C with resistors 15% high at 0.665 and 0.735 V.
   * - 19
     - minor
     - The threshold DAC's target was a copy of the old summer reference, 9 mV off the summer output
       at the resistor extremes and further off once the gap tracks the threshold voltage.
     - The DAC takes its target from the summer's new reference node.
     - Bench thdac_tb at the three corners and the crossed-corner table (doc/crossed_corners.rst),
       which hold the DAC's common mode within 20 mV of the summer's. Bench offset measures every
       slicer's reach with the DAC as the slicer sees it.
   * - 20
     - major
     - With (-1, -1) as the reference, lock_phase keeps about 0.001 UI on the plan's own
       allowances (class offset, data-to-edge spacing and mean tracking error), so any reading that
       includes the code dither fails.
     - A signed phase-trim register g0 in the constraint moves the lock point onto the eye-height
       optimum.
     - Row lock_phase at every corner, read as the worst distance of any word after lock, with the
       dither, the drift at 300 ppm and the law's INL in it. The model's sweep sets g0 at each corner.
   * - 21
     - critical
     - The threshold DAC drew its code current from one side only, so its output common mode moved
       64 mV with the code and a slow loop (1.5 pF Miller, 800 kohm) pulled it back. A step from 57
       to 121 LSB read 217 mV after 5 ns, 266 mV after 20 ns and 254 mV after 200 ns against 242 mV,
       while the logic adapts 8 words (13 ns) after it moves the error level, so the levels and both
       tap-1 thresholds were learned 25 to 33 mV off their codes. A sign flip at magnitude 57 stopped
       the transient at node ibdac.
     - A constant current steered between refp and refn, so the common mode does not move with the
       code, with the LSB and range kept.
     - Bench thdac_step (a sign flip at mid scale and a 100 LSB step, the DAC loaded by a clocked
       slicer and the summer, biased from rx_bias), rows thdac_settle at typical, slow and fast and
       thdac_settle_wire2x at slow with doubled wire loads, within 8 words. Bench thdac_tb over every
       code at the locked corners and the crossed cases.
   * - 22
     - major
     - The demultiplexer outputs change 31.5 to 41 ps after ck4 rises, and rx_deser2 registered them
       on that same edge, so a placed and routed logic, whose clock insertion delay alone is larger,
       would catch part of the next word. The lane bench read the words at ck4 plus 400 ps and could
       not show it.
     - rx_deser2 captures on the falling edge of ck4, about 400 ps from either change, and the lane
       bench reads the words at that edge.
     - Bench crossing, rows capture_setup and capture_hold (at least 100 ps) at slow and fast, wire 1
       and 2. The logic bench and the reset test on the new edge.
   * - 23
     - major
     - The error slicers drive their demultiplexers directly, but the crossing bench launched the
       error streams at the mux's delay. A slicer with a large input resolves in 15.6 ps at fast, so
       the error path's first-latch hold was about 13.5 ps and not the 27.9 ps that demux_hold gave.
     - The crossing bench launches the error streams from rx_slicer instances clocked as in the lane.
     - Row demux_hold at slow and fast, wire 1 and 2, on the error paths as they are in the lane.
   * - 24
     - major
     - On a pattern with runs of 8 to 15 the lane's crossings after the long runs sit 0.07 to 0.09 UI
       later than the model's, and crossing agreement is 22 to 26% (4.8% on PRBS7 with the same
       codes). The pulse is fitted and applied over 12 UI, and the model has no aperture, one
       threshold LSB a corner, one tap LSB a summer kind and assumed noise and jitter.
     - Partly built. The pulse is fitted over 32 UI and kept until the tail of both summers stays
       below 1 mV, the model's noise comes from a noise analysis of the summer outputs, and its clock
       jitter from the clock-path bench. The slicer's aperture and each slicer's threshold and tap
       against code are not taken yet.
     - Pending (model:* rows). ``make patterns`` runs the transistor lane on a PRBS31 segment with
       runs of up to 28 bits at typical, slow and fast (doc/patterns.rst): no bit error, but crossing
       spread 0.200 to 0.239 UI and crossing agreement 31 to 35 % (patterns:* on signoff/pending),
       recorded before the measured noise and the longer pulse. On PRBS7 the project's rows hold
       both agreements to 10% at every lane case: in the clean-clone run of dab6507 the crossing
       agreement was 20.9, 18.2 and 4.2 % at typical, slow and fast and 19.7 % with doubled wire
       loads (rx:spec:crossing_agreement and rx:spec:crossing_agreement_10pct, pending).
   * - 25
     - major
     - The lock rows and the lane's training wrote the reference class and g0 chosen on that
       corner's own block parameters, which a chip that does not know its corner cannot do.
     - One reset setting for every corner: (-1, +1), the class with the lowest worst locked phase of
       the single settings tried in 128 lock runs at each corner, with g0 = 2 since the optimum's
       new definition (finding 26, doc/design_notes.rst, "One reference setting for every corner"). No lane run writes REFERENCE or TRIM. A choice made by
       the logic on chip is not built.
     - Rows lock_phase and lock_time at every corner, the lane rows and the logic bench, all on the
       reset values with no register write; a unit test holds tb/registers.py to the reset values
       in rtl/rx_regs.sv.
   * - 26
     - moderate
     - The pulse fit's clock is placed by peak distortion while lock_phase and g0 use the eye height
       with rounded taps, 6 ps apart at typical, and rounding picks the optimum among phases within
       2 mV of each other.
     - One definition in model/optimum.py, with unrounded taps, at the centre of the phases whose eye
       is within 2% of the best. The pulse deck's data clock, the lane's interpolator code, g0, the
       reference choice and the model's optimum all take it.
     - tests/test_optimum.py, whose known plateau gives another answer for the argmax, a 20% window,
       a window about the pulse's peak and rounded taps, and the sampling-instant tests of
       tests/test_measure_blocks.py. Row lock_phase measures from this optimum. On the block
       parameters of the clean-clone run of fd79b29 the 128 lock runs a corner read 0.092, 0.098
       and 0.103 UI at typical, slow and fast with g0 = 0, and 0.080, 0.085 and 0.086 UI with
       g0 = 2, the reset value of TRIM since.
   * - 27
     - major
     - The pulse fit keeps cursors below 32 UI and needs 11 UI after the sampling instant, and the
       pulse deck's first clock is placed for the 14 dB channel's delay, so a channel 1.3 UI longer
       fails with no main cursor.
     - The fit window and the pulse deck's first clock follow the channel's delay, measured by a
       short channel-alone deck; the 18 dB channel runs through the pulse deck, the model and the
       training on the model.
     - Stretch row channel_18db (bench model) at every corner: its pulse deck, training and 100,000
       bits on the model; tests/test_pulse_window.py.
   * - 28
     - major
     - The lane and model benches, later runs and the fault copies read finished decks from a cache,
       and the Verilator build was shared the same way, so a fault copy was judged partly on decks
       run without the fault.
     - No cache. Each bench simulates what it measures in its own folder, builds its own Verilator
       model there, and removes an earlier run's results first.
     - Tests of the runner (tests/test_spice.py, tests/test_training.py): an earlier run's results
       are gone, a folder that holds other files is refused. CI's time is recorded without a cache.
   * - 29
     - major
     - A transient that stopped before its control block's echo lines passed as finished, because
       the end check ran only when sim_stop was printed, and a stalled transient was rerun with gear
       integration and a 2 ps step under a notice that quoted no failure. The fast lane stalled at
       13.46 of 19.16 ns at node iref, and only the rerun finished it.
     - Every transient of every deck prints sim_stop and sim_end, and a run missing either fails. No
       deck is rerun, and a stall fails its bench with ngspice's own text. The fast lane takes gear
       integration and a 2 ps step as a fixed rule of the corner, because the 4 ps step stalls there
       on the slicers' regeneration, which is not removed (doc/notes/lanecost.rst).
     - Tests of the runner on a finished, a truncated, a stalled and a non-zero exit run
       (tests/test_spice.py). The lane at every corner with no rerun.
   * - 30
     - major
     - The main job failed for a new user, because the lane bench was given a relative folder and
       cocotb, which runs in that folder, wrote its results under the path doubled.
     - Every folder is resolved before use.
     - Tests of the runner and the cocotb runner with a relative folder (tests/test_spice.py,
       tests/test_training.py). ``make`` on a fresh clone with an empty HOME.
   * - 31
     - minor
     - The pending list lacked the stretch rows and the model parameters not yet measured, and six
       measurements behind the model's parameters had no known-answer test.
     - The list completed and the tests written.
     - ``signoff/pending``. tests/test_measure_blocks.py (the pulse fit, the sampling instant, the
       threshold search, the threshold gain, the tap LSBs and the clock phase).
