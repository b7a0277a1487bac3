Summer-and-slicer bench
=======================

The bench ``sumslice`` simulates the even data path from the CTLE output to the look-ahead mux
output: rx_sum_data, the three slicers S+, S- and E (rx_slicer), their three rx_thdac, and
rx_lamux. Every block is the transistor netlist at the corner's process, supply, temperature and
passive spread, and the bench reruns at doubled wire loads with ``--at wire=2``.

Sources and loads
-----------------

The summer input is driven by a stand-in for the CTLE output, at its common mode of vdd - 110 mV,
through 220 ohm a side (the CTLE's load resistors) with 20 ps edges. The data clocks ckd and ckdb
are CMOS and pass through 50 ohm and a driver with the sizes of rx_clkbuf's last two stages into
about 40 fF a net, which gives a 20 to 80% slew of 7 ps at fast and 16 ps at slow. The odd path's
mux output, which selects S+ or S- here, comes from a driver with rx_lamux's output sizes. The bias
currents are 25 uA per block from bench sources, the share that the lane's mirrors give each block.

Each output carries the gates it drives in the lane. Blocks outside the bench are represented by
their input devices, with drains and tails held at their lane levels.

==================  ==========================================================================
Net                 Load
==================  ==========================================================================
summer output       S+, S- and E
mux dp, dn          own h2 pair (the summer), edge-270 g2 pair, odd and edge-90 mux selects,
                    demultiplexer input (dp)
mux r1p, r1n        edge-90 g3 pair
mux r2p, r2n        odd h3 pair
E qp                demultiplexer input
every net           0.15 fF times wire
==================  ==========================================================================

Method
------

An operating point at +-20 mV of input gives the summer's gain and offset and the S+ threshold. The
first transient, with S+ at code 0 and h2 off, alternates the summer output about the S+ threshold
at 10 mV, then 1 mV, then 0.1 mV, one bit per ckd cycle, with the select holding S+. The input is
read from the summer and DAC outputs as each clock starts to rise. At slow it comes out up to
about 20% and 0.6 mV above the level asked for, so every figure uses the value read. Clock to Q and
mux delay are taken to the later rail of each complementary pair, and the worse decision of the two
counts.

The regeneration time constant comes from the mean clock to Q of both decisions at the two small
levels, in which an offset of the slicer cancels to first order. Clock to Q and mux delay are moved
onto exactly 10 mV along that law. The slicer's extra time is its clock to Q at 10 uV, extrapolated
along the law, less its clock to Q at 10 mV. The tap-1 loop is held to 10 uV of input, the level
used in the review of the first transistor lane.

The second transient holds the input at zero between S+ at +100 mV and S- at -100 mV, with h2
adding 20 LSB, and moves the odd decision once in each of two ckd high phases. The mux output then
switches on the select alone, and the h2 tap steps the summer output by about 90 mV.

==================  ==========================================================================
Figure              Definition
==================  ==========================================================================
clk_to_q_ps         S+ clock to Q at 10 mV
mux_td_ps           ckd to mux output at 10 mV (td)
select_to_out_ps    odd decision to mux output, worse direction
slicer_extra_ps     clock to Q at 10 uV less clock to Q at 10 mV
regeneration_ps     regeneration time constant of the slicer
least_input_uv      input at which tap1_setup_ps would reach zero
tap1_setup_ps       T - td - slicer_extra_ps
g1_setup_ps         T/2 + clk_to_q_ps - td
g2_setup_ps         1.5T - td
tau_ps              lag from the h2 input's crossing to 63% of the tap step
tap_settling_pct    tap step settled at 2T - td after the h2 input's crossing
clock_slew_ps       ckd from 20 to 80% at the slicers
==================  ==========================================================================

tau_ps is an upper bound on the summer output time constant, because it includes the tap pair's
switching. The step overshoots by 1 to 2% while the tap tails recover, so a reading between 63 and
95% of the step would not give the time constant. tap_settling_pct can exceed 100 for the same
reason.

T is 100 ps. g1_setup_ps and g2_setup_ps use td at 10 mV as the timing table of the architecture
does. A data decision at 10 uV takes slicer_extra_ps more off each of them.

Results
-------

Every figure below is from the schematic, made by ``signoff sim signoff/rx.toml sumslice`` at the
corner named, with ``--at`` for the slow corner at doubled wire loads and the crossed cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - typical
     - slow
     - fast
     - slow, wire 2
   * - clk_to_q_ps
     - 45 at slow
     - 32.2
     - 44.0
     - 25.0
     - 48.2
   * - mux_td_ps
     - 70 at slow
     - 59.8
     - 81.6
     - 46.1
     - 88.4
   * - select_to_out_ps
     - 25 at slow
     - 26.2
     - 35.9
     - 20.2
     - 38.4
   * - slicer_extra_ps
     -
     - 9.4
     - 13.8
     - 7.3
     - 16.1
   * - regeneration_ps
     -
     - 1.10
     - 1.67
     - 0.84
     - 2.00
   * - least_input_uv
     -
     - below 0.001
     - 0.65
     - below 0.001
     - 96
   * - tap1_setup_ps
     - 0, plan 30
     - 30.8
     - 4.6
     - 46.6
     - -4.5
   * - g1_setup_ps
     - 0, plan 25
     - 22.5
     - 12.4
     - 28.9
     - 9.7
   * - g2_setup_ps
     - 0, plan 80
     - 90.2
     - 68.4
     - 103.9
     - 61.6
   * - tau_ps
     - 10 at slow, wire 2
     - 4.0
     - 5.1
     - 3.3
     - 5.4
   * - tap_settling_pct
     - 95
     - 100.4
     - 100.3
     - 100.4
     - 100.3
   * - clock_slew_ps
     -
     - 10.5
     - 16.4
     - 7.1
     - 16.4

The crossed cases were run with repeated ``--at`` on the corner named, for example
``--corner fast --at temp=125 --at vdd=0.665``. Each cell gives wire 1, then wire 2. Every case kept
tap_settling_pct above 100.

.. list-table::
   :header-rows: 1

   * - Case
     - clk_to_q_ps
     - mux_td_ps
     - select_to_out_ps
     - tap1_setup_ps
     - g1_setup_ps
     - g2_setup_ps
     - tau_ps
   * - slow, -40 C
     - 37.0, 40.5
     - 68.0, 73.7
     - 29.4, 31.3
     - 17.3, 9.4
     - 19.0, 16.8
     - 82.0, 76.3
     - 4.4, 4.6
   * - fast, 125 C, 0.665 V
     - 32.6, 35.2
     - 60.0, 64.3
     - 26.1, 27.6
     - 32.8, 27.4
     - 22.6, 20.9
     - 90.0, 85.7
     - 3.8, 4.0
   * - slow, rfac 0.85, cfac 0.9
     - 43.6, 47.7
     - 81.2, 87.9
     - 35.9, 38.4
     - 7.1, -1.7
     - 12.4, 9.8
     - 68.8, 62.1
     - 5.3, 5.6
   * - fast, rfac 1.15, cfac 1.1
     - 25.0, 27.1
     - 46.2, 49.4
     - 20.2, 21.4
     - 45.8, 41.3
     - 28.9, 27.6
     - 103.9, 100.6
     - 3.0, 3.2

At slow with doubled wire loads the tap-1 loop does not close for inputs below about 96 uV, and the
slicer's clock to Q is 3 ps over its budget. Slow with resistors 15% low fails the same way below
about 28 uV. Note that in normal operation the selected slicer's input lies outside an eye at
least 50 mV high with the threshold near its middle, so inputs this small need a nearly closed eye
or a threshold at the edge of the eye. The tap settling and the summer time constant keep wide
margins at every case.

Look-ahead mux at slow
----------------------

rx_lamux already drives its select devices from both selp and seln, with no inverter, and every
mux of the lane is wired to both rails of the other path's mux output. The select is therefore
differential already, and the figures above are with it. The mux's own bench, with fixed
thresholds and its own loads, gives 81.2 ps of clock to out and 35.3 ps of select to out at slow,
and 86.1 and 37.1 ps at slow with doubled wire loads (``python3 model/spice.py bench/lamux_tb.sp
--corner slow``, with ``--wire 2`` for the second pair).

The select cannot bring the tap-1 margin to 30 ps in any case. While the loop has positive margin
the select settles before the slicer outputs arrive, so the mux output of bit n is set by the clock
path alone and the margin is T less that delay. A faster select moves select_to_out_ps and not
mux_td_ps. The 30 ps at slow with doubled wire loads needs mux_td_ps near 55 ps with the slicer
at 10 uV, or 70 ps at 10 mV, against 88.4 ps now. Of those 88.4 ps the slicer takes 48.2 ps to
its later rail. The mux was left as it is.
