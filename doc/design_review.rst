Design review
=============

These findings came from a review of the plan against the requirements. Each was shown with a failing
case and fixed in the plan. Findings 10 to 12 come from a second reading of the plan, in which nothing
was simulated. The last column names the test or run that covers each
finding, or says plainly that nothing covers it yet and which part will.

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
     - The lane carries the named mismatch seed at every corner, and its first codes include the
       path offset measured with the main pairs on. The logic bench case with path offsets of
       3 sigma is not built yet (logic bench).
   * - 3
     - critical
     - The error level needs up to 290 mV while a 7-bit DAC stopped at 189 mV, and the offset
       allowance left out two pairs.
     - Signed 8-bit threshold DACs at 2 mV. The main cursor target is 100 mV, so the summer carries
       340 mVppd. The offset figure subtracts the path offset and the summer's full swing.
     - The lane prints the codes at full scale (row codes_in_range). Row offset_range is not built
       yet (bench offset).
   * - 4
     - critical
     - With edge taps on d(n-1) to d(n-3) no tap moves every crossing alike, so the constraint pins
       only the reference class and leaves a crossing-spread floor.
     - Edge taps on d(n), d(n-1) and d(n-2). The tap on d(n) is unrolled into X+ and X- and derived
       from the others by the constraint, with the measured tap-to-threshold scale.
     - The lane derives g1 from g2 and g3 for one reference class (rows crossing_spread). The
       logic bench cases for class convergence and the clamp are not built yet.
   * - 5
     - major
     - With a loop latency of about 4 words and whole-code steps, the bang-bang loop limit-cycles
       over 9 codes.
     - A phase accumulator with 4 fraction bits, a proportional step of 3/16 code, an integral
       register and a latency of at most 5 words.
     - Not covered yet. The logic bench (dither and mean error at +-300 ppm) and row lock_phase will.
   * - 6
     - major
     - A code step across a quadrant toggles several bits and can pass through distant phases, and
       a runt edge can slip the divider.
     - Each of the 16 cells is steered by a 2-bit Gray state, so one step moves one cell and toggles
       one bit.
     - Bench pi runs every code and the wraps 15/16, 31/32, 47/48 and 63/0 while running and prints
       the shortest half-period. The one-bit-a-step check in the logic bench is not built yet.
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
     - The lane at every corner (edge_errors within bit_errors). Error bits are compared with the
       model once the model exists.
   * - 11
     - major
     - The eye-height optimum taken with the taps and thresholds frozen at the trained codes peaks at
       the locked phase itself, so a lock 0.15 UI late would read as no error at all, and the
       choice of reference pattern is misled the same way.
     - The optimum is found by sweeping the phase with h2, h3 and the tap-1 thresholds recomputed
       from p(t) at each phase, for both lock_phase and the choice of reference pattern.
     - The lane's first interpolator code already takes the phase with the widest eye once taps 1
       to 3 are recomputed at each phase. Row lock_phase is not built yet (model).
   * - 12
     - minor
     - The received 16-bit word had no output port, so a user could read error counts and status
       but never the data, and every row still passed.
     - rx_digital gets a data[15:0] output updated every ck8 cycle, with ck8 brought out as the word
       clock, the bit order stated and the register port synchronous to ck8.
     - Not built yet. The logic bench will check data[15:0].
