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
read from the summer and DAC outputs as each clock starts to rise. The mux edges couple through
the h2 pair, whose tail carries no current at code 0, and leave a residue of up to about 1 mV on the
summer output that follows the previous decision and that the operating point cannot show. Bits 3
to 8 are therefore moved by the difference between the value read and the target, in two runs before
the one that is measured. The value read then lies within about 12% of the target at 0.1 mV and
within 2% at 1 and 10 mV, and every figure still uses the value read. Clock to Q and mux delay are
taken to the later rail of each complementary pair, and the worse decision of the two counts.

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

T is 100 ps. g1_setup_ps and g2_setup_ps use td at 10 mV, as the loop timing budget does. A data decision at 10 uV takes slicer_extra_ps more off each of them.

Results
-------

Every figure below is from the schematic, made by ``signoff sim signoff/rx.toml sumslice`` at the
corner named, with ``--at wire=2`` for doubled wire loads. The slicer is the one with the direct
pull-downs described under Slicer latch. The typical corner was not run with it in this bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - typical
     - typical, wire 2
     - slow
     - slow, wire 2
     - fast, wire 2
   * - clk_to_q_ps
     - 45 at slow
     - not run
     - not run
     - 34.9
     - 38.8
     - 21.6
   * - mux_td_ps
     - 70 at slow
     - not run
     - not run
     - 70.6
     - 76.9
     - 43.4
   * - select_to_out_ps
     - 25 at slow
     - not run
     - not run
     - 35.4
     - 37.9
     - 21.5
   * - slicer_extra_ps
     -
     - not run
     - not run
     - 12.0
     - 13.0
     - 8.0
   * - regeneration_ps
     -
     - not run
     - not run
     - 1.20
     - 1.29
     - 0.86
   * - least_input_uv
     -
     - not run
     - not run
     - below 0.001
     - 0.00392
     - below 0.001
   * - tap1_setup_ps
     - 0, plan 30
     - not run
     - not run
     - 17.4
     - 10.1
     - 48.7
   * - g1_setup_ps
     - 0, plan 25
     - not run
     - not run
     - 14.3
     - 11.9
     - 28.2
   * - g2_setup_ps
     - 0, plan 80
     - not run
     - not run
     - 79.4
     - 73.1
     - 106.6
   * - tau_ps
     - 10 at slow, wire 2
     - not run
     - not run
     - 5.1
     - 5.4
     - 3.5
   * - tap_settling_pct
     - 95
     - not run
     - not run
     - 100.4
     - 100.3
     - 99.9
   * - clock_slew_ps
     -
     - not run
     - not run
     - 16.4
     - 16.4
     - 7.1

The tap-1 loop closes at every case run, with 10.1 ps at slow with doubled wire loads against the 30
ps budgeted. The slicer meets its 45 ps budget at every case run. The mux delay is 70.6 ps at
slow and 76.9 ps at slow with doubled wire loads, against its 70 ps budget. Note that in normal
operation the selected slicer's input lies outside an eye at least 50 mV high with the threshold
near its middle, so the 10 uV case needs a nearly closed eye or a threshold at the edge of the eye.
The crossed cases were not rerun with the new latch.

Slicer latch
------------

The previous slicer closed its SR latch with two NAND gates. The output on the side of the falling
StrongARM node rose first, and the other output fell only after it, through the second NAND. That
gate delay sat in the later rail, which sets both clock to Q and the mux delay, and the tap-1 loop
failed at slow with doubled wire loads.

The latch now also pulls each output down directly, through a 6-fin NMOS driven from the inverted
StrongARM node of the other side (set and reset, from inverters of 2 PMOS and 1 NMOS fins). The
rising and the falling output then move together. The NAND gates stay at 4 fins and hold the state
while the StrongARM precharges. The StrongARM, its pairs and its tail are unchanged, and so is
rx_lamux.

The attempts are listed below at slow, slow with doubled wire loads (w2), fast with doubled wire
loads and typical. The previous design's figures were made before the bench corrected its input
levels, and its g1 and g2 margins at fast with doubled wire loads were not run.

.. list-table::
   :header-rows: 1

   * - Design
     - Case
     - clk_to_q_ps
     - mux_td_ps
     - select_to_out_ps
     - slicer_extra_ps
     - tap1_setup_ps
     - g1_setup_ps
     - g2_setup_ps
   * - previous
     - slow
     - 44.0
     - 81.6
     - 35.9
     - 13.8
     - 4.6
     - 12.4
     - 68.4
   * - previous
     - slow, w2
     - 48.2
     - 88.4
     - 38.4
     - 16.1
     - -4.5
     - 9.7
     - 61.6
   * - previous
     - fast, w2
     - 27.0
     - 49.3
     - 21.4
     - 8.4
     - 42.3
     - not run
     - not run
   * - previous
     - typical
     - 32.2
     - 59.8
     - 26.2
     - 9.4
     - 30.8
     - 22.5
     - 90.2
   * - attempt 1
     - slow
     - 32.3
     - 67.9
     - 35.4
     - 9.3
     - 22.9
     - 14.4
     - 82.1
   * - attempt 1
     - slow, w2
     - 36.2
     - 74.2
     - 37.9
     - 10.9
     - 14.8
     - 11.9
     - 75.8
   * - attempt 1
     - fast, w2
     - 19.9
     - 41.1
     - 21.5
     - 6.5
     - 52.3
     - 28.8
     - 108.9
   * - attempt 1
     - typical
     - 23.6
     - 49.4
     - 25.8
     - 7.0
     - 43.6
     - 24.2
     - 100.6
   * - attempt 2
     - slow
     - 34.9
     - 70.6
     - 35.4
     - 12.0
     - 17.4
     - 14.3
     - 79.4
   * - attempt 2
     - slow, w2
     - 38.8
     - 76.9
     - 37.9
     - 13.0
     - 10.1
     - 11.9
     - 73.1
   * - attempt 2
     - fast, w2
     - 21.6
     - 43.4
     - 21.5
     - 8.0
     - 48.7
     - 28.2
     - 106.6
   * - attempt 2
     - typical
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

Attempt 1 had 2-fin NAND gates and gave the most margin. On the slicer bench at typical, however,
the threshold search read an offset of -0.81 mV against +0.81 mV before, and 10 mV of delvtrand on
the inp device moved the threshold by only 8.4 mV, outside the bench's 1 mV check. The search reads
the second of two decisions at one input, so a threshold that follows the previous decision by about
1.6 mV would give these readings. Two variants were then screened on a shortened copy of that
threshold search at typical, and neither was run in this bench: a pull-down in series with the
NAND's foot, for which delvtrand moved the threshold by 11.2 mV, and set and reset inverters of 1
PMOS and 2 NMOS fins, for which it moved it by 8.4 mV again. Attempt 2 keeps the NAND gates at 4
fins. It moved the threshold by 9.9 mV in the same screening, and it is the design kept.

At typical the slicer bench gives 33.7 uA per slicer with the decisions toggling, against 28.5 uA
before (``python3 bench/spice.py bench/slicer_tb.sp --corner typical``), so ten slicers take 52 uA
more. The mux bench at typical gives 77.8 uA for the mux with its own slicers toggling, against 78.1
uA before, from the same command with ``bench/lamux_tb.sp``.

Look-ahead mux
--------------

rx_lamux already drives its select devices from both selp and seln, and it was not changed. While
the loop has positive margin the select settles before the slicer outputs arrive, so
select_to_out_ps does not enter the tap-1 margin.

Of the mux delay at slow with doubled wire loads, 38.8 ps are the slicer's clock to Q and the rest
is the mux's AOI gate, hold latch and output inverter. Select to out stays over its 25 ps budget at
slow, at 37.9 ps with doubled wire loads.

The block benches were rerun with the new slicer by ``python3 bench/spice.py bench/slicer_tb.sp``
and ``bench/lamux_tb.sp`` at each corner. The mux bench drives the mux from two of these slicers.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Slicer clock to Q at 10 mV (ps)
     - 25.1
     - 33.9
     - 19.4
   * - Slicer offset (mV)
     - -0.81
     - -1.10
     - 0.12
   * - Slicer threshold bow (mV)
     - 1.09
     - 0.35
     - 0.70
   * - Slicer current, toggling (uA)
     - 33.7
     - 32.9
     - 38.0
   * - Mux clock to out, td (ps)
     - 52.6
     - 71.1
     - 41.4
   * - Mux select to out (ps)
     - 26.0
     - 35.3
     - 20.5
   * - Mux hold after clock (ps)
     - 15.9
     - 19.9
     - 12.9
   * - Mux r2 valid (ps)
     - 214.0
     - 218.8
     - 210.7
   * - Mux current, toggling (uA)
     - 77.8
     - 77.0
     - 87.8
