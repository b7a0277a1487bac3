Threshold DAC
=============

rx_thdac steers a constant current of 254 units between its two outputs. The loads are two equal
resistors from a common node, so the differential output follows the code while the common mode
does not move with it. The ports are unchanged.

=========  =========  =========================================================================
Port       Direction  Function
=========  =========  =========================================================================
t7         in         sign, set for a negative code (0 or vdd from the logic)
t6 to t0   in         magnitude, binary (0 or vdd from the logic)
refp       out        threshold, positive side (V(refp) - V(refn) > 0 for a positive code)
refn       out        threshold, negative side
ibias      in         shared bias node from rx_bias, 25 uA into each DAC's 5-fin diode
vdd, vss   supply
=========  =========  =========================================================================

Design
------

The unit is 0.1 uA, and each load is 10k, so one unit gives 1 mV on one side and a code step gives
2 mV differential. Seven binary legs (1 to 64 units) and one fixed leg of 127 units each consist of
a resistor to ``vss`` under an lvt cascode with one fin a unit. A set bit steers its leg to bus A
through an slvt NMOS and a clear bit steers it to bus B through an sram PMOS, both gated by the bit
itself. The fixed leg sits on bus A, so bus A carries 127 + m units and bus B 127 - m units for a
magnitude m. Bus A is always the more heavily loaded side. The sign switches put it on ``refn`` for a
positive code and on ``refp`` for a negative one, through slvt NMOS devices, and bus B goes to the
other output through sram PMOS devices. An inverter on t7 drives the second gate of each pair. The
output is 2 m units times the load, and the total current, hence the common mode, is the same at
every code.

The cascode gates share one node, ``gate``, set by a 25-fin sram diode fed through 140k from
``vdd`` at the same 0.1 uA a fin as the cascodes. Each leg resistor then sits at the difference of
the sram and lvt gate-source voltages at equal density, about 150 mV. That difference moves by a few
mV over process, supply and temperature, and the leg currents are that voltage over resistors of the
same kind as the loads, so the LSB follows neither the corner nor rfac. The diode's density follows
its feed, ``(vdd - gate)/140k``, which is what moves the LSB by -4% at slow and -40 C.

The common node ``top`` sits below ``vdd`` by a drop of 9 to 45 mV, set by ``Ntop``, a PMOS driven by
a five-transistor amplifier. The amplifier compares the midpoint of two 1 Mohm resistors across the
outputs with ``target``, a copy of the summer's common-mode reference (an lvt replica of the main
pair at the same 4 uA a fin, tapped at 192k over 208k). The summer output settles a few mV above its
own reference, so the tap sits nearer ``vdd`` than the summer's 98k over 102k. Because the code moves
no common mode, the loop only follows process, supply and temperature, and its speed does not bear on
the threshold.

The DAC has 39 FinFET instances (23 before) and draws 33 to 45 uA from ``vdd`` besides its share of
``ibias``.

Sizing
------

* Bus A runs from the common mode down to 127 mV below it, 0.37 V at slow and -40 C. Its NMOS
  steering switches have two fins a unit, so they stay in triode near the top of that range at fast,
  -40 C, and every leg's drain follows its bus.
* With every drain following its own bus, the leg currents' drain-voltage dependence (about 10% a
  volt through DIBL) gives a gain error that is linear in the code, not an INL. The residual INL at
  slow (0.12 LSB) comes from that dependence being steeper at the lower drains of bus A.
* The fixed leg reaches bus A through ``Npassfixed``, a copy of a bus-B sign switch. At code zero its
  drain then sits with the bus-B legs' drains, and the output at code zero stays within 0.09 mV of
  zero.
* The bus-B PMOS devices are sram, and the steering PMOS devices have a quarter fin a unit, because
  at full scale bus B sits within 9 to 45 mV of ``vdd`` and the off switches of the set legs leak
  from it at 125 C.
* The hold capacitors are 70 fF. The loads are 10k, against 24k before, so the kickback left on the
  output in a settled window is below 0.1 mV peak to peak at slow.

Results
-------

Every figure below is from the schematic. The static sweep is ``bench/thdac_tb.sp`` over all 255
codes, run as ``python3 bench/spice.py bench/thdac_tb.sp --corner CORNER``
with ``--temp``, ``--vdd`` and ``--param`` for the crossed cases. The CM figures are the DAC's output
common mode less the summer's over every code. The supply current is the DAC's own ``vdd`` current.

==========================  ======  ========  =========  ======  ======  ================  ==========
Case                        LSB     Code 127  Code 0     DNL     INL     CM less summer    Supply
                            (mV)    (mV)      (mV)       (LSB)   (LSB)   (mV)              (uA)
==========================  ======  ========  =========  ======  ======  ================  ==========
typical                     2.001   254.08    -0.0004    0.001   0.026   +0.54 to +0.71    38.3
slow                        2.028   257.50    +0.068     0.069   0.122   +2.53 to +3.12    34.9
fast                        1.994   253.22    -0.083     0.082   0.042   -0.22 to -0.12    43.5
fast, 125 C, 0.665 V        2.045   259.73    +0.053     0.054   0.148   -8.23 to -6.97    44.7
fast, rfac 1.15, cfac 1.1   1.999   253.83    -0.065     0.064   0.032   +0.42 to +0.52    34.8
slow, -40 C                 1.917   243.50    -0.036     0.036   0.053   -0.94 to -0.91    32.8
==========================  ======  ========  =========  ======  ======  ================  ==========

Code -127 mirrors code 127 to within 1 uV in every case. The earlier DAC gave 2.000 mV, 254.0 mV,
0.014 LSB of DNL, 0.100 LSB of INL, -4.2 to -3.0 mV and 42.3 uA at typical with the same deck (its
operating-point version), and the crossed-corner table (``doc/crossed_corners.rst``) gives its
217.8 mV at fast, 125 C, 0.665 V and its missing solutions at fast with resistors 15% high.

The settling figures are from ``signoff sim signoff/rx.toml thdac_step --corner CORNER``, which runs
each corner at wire 1 and wire 2, on the deck's three steps (below). The worst step is the 100 LSB
step from +20 to +120 at every case.

==========================  ===========  ==============
Case                        settle_ns    peak_error_mv
==========================  ===========  ==============
typical                     6.76         0.70
typical, wire 2             6.90         0.71
slow                        7.75         0.34
slow, wire 2                7.76         0.34
fast                        5.16         0.62
fast, wire 2                5.30         0.62
==========================  ===========  ==============

The deck first held six steps over 85 ns, with sign flips at 120, 57 and 1 as well, at 180 to 210
CPU s a run. Every step settled within 8 words there too, 9.85 ns (10.25 ns at wire 2) being the
slowest, at slow and -40 C (``--at temp=-40``), and 5.55 ns the slowest at fast, 125 C, 0.665 V.
The earlier DAC in that deck at typical (run with ``bench/spice.py``, its settled output at +1 taken
as the mirror of -1, because that operating point failed) left four of the six steps more than
1 LSB off at the end of their 14 ns, with up to 26.6 mV of error 8 words after the step. The deck
now holds the two steps that the logic's training makes and the sign flip that stopped the earlier
DAC, in 43 ns, so that CI runs it at four cases for about half the time.

Other benches
-------------

The benches that hold rx_thdac were run again with the new DAC. The earlier DAC's offset figures are
the datasheet's, and its summer-and-slicer and headroom figures come from the same decks run with
``bench/spice.py`` on a netlist that held the earlier DAC.

====================================  ==========  ==========  ===========================================
Figure                                Earlier     New         Run
====================================  ==========  ==========  ===========================================
offset cal_margin_mv, typical         27.4        29.5        signoff sim, offset, typical
offset cal_margin_mv, slow            21.5        32.1        signoff sim, offset, slow
offset cal_margin_mv, fast            29.8        32.9        signoff sim, offset, fast
sumslice tap1_setup_ps, typical       39.98       40.03       sumslice, typical, wire 1
sumslice g1_setup_ps, typical         23.87       23.85       sumslice, typical, wire 1
sumslice g2_setup_ps, typical         98.26       98.25       sumslice, typical, wire 1
sumslice mux_td_ps, typical           51.74       51.75       sumslice, typical, wire 1
sumslice select_to_out_ps, typical    25.81       25.81       sumslice, typical, wire 1
sumslice tap_settling_pct, typical    100.68      100.67      sumslice, typical, wire 1
headroom margin_mv, typical           43.23       43.23       headroom, typical, 25 C
headroom margin_mv, typical, -40 C    40.53       40.53       headroom, typical
headroom margin_mv, typical, 125 C    35.20       35.20       headroom, typical
====================================  ==========  ==========  ===========================================

At typical the least reach at +127 over the 20 seeds is 221.8 mV and the largest path offset
26.6 mV, and the worst case is still seed 16, slicer X- of the edge 90 path, at +127.

Code-step bench
---------------

``bench/thdac_step.sp`` holds one rx_thdac biased from rx_bias, with the reference current trimmed as
the other benches trim it and 1 Mohm across it, and 45 fins of diode standing for the other nine DACs
on ``ibdac``. One rx_slicer loads it, its clock at 5 GHz through 50 ohm with 15 ps edges, and its
signal inputs sit on an rx_sum_data output at rest. The code bits come through 1k with 20 ps edges.
The code starts at +20 and steps at 1 ns to +120 (100 LSB), at 15 ns to +57 and at 29 ns to -57, a
sign flip at mid scale. Before the transient, an operating point at each code
gives the settled output, and the first code comes last, because the transient starts from the DC
levels of the bit sources. ``bench/thdac_step_post.py`` reads the waveform, decodes the code from the
bit sources, and takes for each step the time from the step until the output stays within 1 LSB of
its operating point, and the largest error from 8 words after the step to the next step. The LSB of a
step is the difference of its two operating points over the code difference. It prints
``settle_ns`` and ``peak_error_mv`` of the slowest step. A transient that ends short of its stop
time, starts away from its first operating point, or holds a code for less than 8 words fails.

Failures met
------------

Bias copy of the fixed leg collapsed at slow and -40 C
   The first ``Npassfixed`` had 16 fins, the size of the bus-B sign switch it copied. Its gate-source
   voltage is the bus-A level, which falls to 0.37 V at full scale at slow and -40 C, and there it
   could pass the fixed leg's 12.7 uA only by pulling the leg's drain to 0.12 V. The fixed cascode
   left saturation, and codes 127 and -127 reached 227 mV with 6.9 LSB of INL. Both the copy and the
   bus-B sign switches now have 64 fins.

Offset at code zero
   Without ``Npassfixed`` the fixed leg's drain sat 13 mV above the bus-B legs' drains at slow,
   because the bus-B sign PMOS drops more than the bus-A sign NMOS. The drain-voltage dependence of
   the leg currents gave 0.25 mV at code zero and 0.25 LSB of DNL at the sign change.

Common-mode amplifier out of headroom
   With slvt inputs and an rvt mirror the input pair's drain sat 35 mV above its source, the
   amplifier held its output at the bottom rail, and the common mode sat 15 mV above the summer's.
   lvt inputs and an slvt mirror leave about 0.2 V.

Settling slowed by the sign switches
   With 512-fin sign NMOS devices and 100 fF hold capacitors the worst step settled in 10.1 ns at
   typical and 11.0 ns at slow. The error decayed with a time constant of about 1.5 ns at first and
   2.2 ns over its last few mV. The switches' sources all sit on bus A, which loads only the heavier
   output. 256 fins and 70 fF give 7.9 ns at slow.

Operating points of the sweep at fast and at slow, -40 C
   The sweep ran one operating point a code, each started from scratch. With the slicer's clock held
   high, its decided latch left 12 of 257 codes at fast with no solution (``timestep too small``,
   reported at node ``ibdac``), and a sequence of codes that failed with it converged without the
   slicer. With the clock held
   low, one code (-79) still failed at slow, -40 C, and another (-32) with two resistors holding the
   latch. The sweep is now a DC sweep of one code source, from which B sources derive the bits, so
   every code starts from the previous code's solution. It finds all 255 codes at every case above in
   about 2 CPU minutes, and the slicer rests in precharge with its clock held low. The earlier DAC in
   the same DC sweep at fast with resistors 15% high stops at code +65 (``timestep too small`` at
   ``ibdac``, which holds the gate of its cascode inside the virtual-ground loop), so its missing
   solutions at that case were its own. That loop was not analysed further.

Transient started from the last operating point
   ngspice starts the transient from the DC values of the bit sources, not from their values at time
   zero, so the first step began from the last code of the operating points. The operating points now
   end at the first code, and the post script fails a transient that does not start at the first
   code's operating point.

The earlier DAC's abort
   Two short transients of the earlier DAC with a sign flip from +57 to -57 (ideal 25 uA bias, slicer
   clock held high) ran to their end at typical and at fast with resistors 15% high, and so did the
   code-step deck with that DAC at typical, whose operating point at code +1 failed instead
   (``timestep too small`` at node ``iref``). The abort at node ``ibdac`` named in the review was not
   reproduced. The node named in these messages is where ngspice's last fallback gave up.

Not run
-------

The code-step bench at fast with resistors 15% high, the lane with the new DAC, and the model's
block parameters with it were not run. The offset bench ran once at each corner.
