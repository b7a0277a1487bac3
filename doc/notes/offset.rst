Offset bench
============

The offset bench (``bench/offset.py``, bench ``offset`` of ``signoff/rx.toml``) checks that every
threshold DAC can still move its slicer's threshold over the whole summer output once the mismatch
offsets are added. It prints ``cal_margin_mv``, the figure of row offset_range, which must be at least
0 mV at every corner.

Figure
------

For each slicer the bench measures the flip point at the summer output (the differential input at which
the decision changes) with its DAC at code +127 and at code -127. Both reaches include the DAC's own
output, the threshold pair's gain and the offsets of both slicer pairs, because they are measured as the
slicer sees them. The path offset ``o`` is the differential output at rest of the summer that feeds the
slicer, which holds the CTLE offset carried through the summer and the summer's own offset. The margins
of one slicer are

=========  ========================================
Code       Margin
=========  ========================================
+127       reach(+127) - o - 170 mV
-127       o - reach(-127) - 170 mV
=========  ========================================

and ``cal_margin_mv`` is the least of them over the ten slicers and the 20 seeds. The 170 mV is half of
the summers' full output swing of 340 mVppd (p0 + p1 + residual), a design value taken as a
constant and not measured by this bench.

Mismatch
--------

Each seed draws delvtrand of 10 mV sigma for one device of every input pair: the CTLE (``mm_ctle``), the
four summers (``mm_sde``, ``mm_sdo``, ``mm_sxe``, ``mm_sxo``), and the signal and threshold pairs of
the ten slicers (``mm_<slicer>_in``, ``mm_<slicer>_ref``), 25 values in that order. The seeds are named
``offset seed 01`` to ``offset seed 20`` and hashed as in the lane driver, so the same names give the
same draws on every machine. Every run writes the draws to ``seeds.json`` and all measured values to
``offset.json`` in its folder.

Method
------

Path offset
   One deck holds rx_bias, rx_term, rx_ctle and the four summers as they are wired in the lane, with
   the pads at rest on their termination, every tap at zero and cal low. It runs one operating point
   a seed, each started from the balanced operating point by node sets, with reltol 1e-5 because the
   offset is a difference of two node voltages near 0.5 V. The summer output common modes of the same
   point feed the slicer runs.

Slicer reach
   Each slicer is placed twice, once with its own rx_thdac at +127 and once at -127, with the seed's
   delvtrand on both pairs. Ten DACs share the ``ibdac`` output of one rx_bias, as in the lane. The
   slicer input is a differential staircase about its summer's output common mode through 200 ohm a
   side, the clock is 5 GHz with 15 ps edges through 100 ohm, and each output carries 1 fF. The level
   changes while the slicer precharges and is held for one clock, and the decision is read 120 ps after
   the clock edge from the SR latch.

Previous decision
   The StrongARM's threshold depends on its previous decision. A falling staircase (after a one) finds
   a threshold 1 to 4.5 mV above a rising one (after a zero), as the results below give. To
   avoid overstating the reach, each staircase starts with a lead-in level 50 mV past its window, which
   sets the previous decision, and the flip is taken where the decision first changes. The direction
   is chosen at each corner from the nominal slicer so that the reach found is the one nearer zero
   (rising at +127 and falling at -127 at all three corners).

Search
   A binary search per seed costs too much, so the flip points are predicted and then measured in a
   narrow window. Seven cases of a slicer without seed mismatch (nominal, dvin of +-20 mV, dvref of
   +-20 mV, both at +20 mV, and the common mode 20 mV higher) are searched at each code from a window
   of 50 to 450 mV in three runs of 11, 9 and 7 levels, to a 0.5 mV bracket. A quadratic in dvin and
   dvref with a cross term and a line in the common mode are fitted to them. Each seed then needs one
   run of all twenty slicers, with four levels spanning the prediction +-2.5 mV, ends included. A slicer
   whose flip falls outside is searched again on its own in a window of +-15 mV (runs of 7 and 5
   levels), and then in the full window. The bench fails if a flip lies outside the full window.

The reach of every slicer is the middle of its final bracket, within +-0.83 mV (``resolution_mv``), so
the margin is good to about +-1 mV. The path offset is an operating point and adds no resolution error.

Results
-------

All figures are from the schematic, made by ``signoff sim signoff/rx.toml offset --corner CORNER``
over the 20 seeds. The CPU time is that of the whole command on one core.

==================================  ========  ========  ========
Figure                              typical   slow      fast
==================================  ========  ========  ========
cal_margin_mv                       27.6      24.3      29.2
Least reach at +127 (mV)            219.1     216.2     218.7
Greatest reach at -127 (mV)         -228.8    -229.5    -230.9
Nominal reach at +127 (mV)          255.8     254.8     256.3
Nominal reach at -127 (mV)          -258.3    -258.8    -257.3
DAC output at +127 (mV)             256.8     252.9     255.5
Largest path offset (mV)            27.3      29.5      25.0
Previous-decision shift (mV)        2.5       4.0       1.0
Slicers searched again              0         0         5
CPU time (s)                        220       200       448
==================================  ========  ========  ========

The worst case is the same at every corner: seed 16 (``offset seed 16``), the X- slicer of the edge 90
path (``xme``), at +127. Its signal-pair delvtrand of +21.3 mV and threshold-pair delvtrand of -5.6 mV
pull its reach at +127 down to about 222 mV, and the edge 90 summer's path offset of +23 to +27 mV
takes the rest. At +127 the reach moves by 1.29 to 1.33 mV for each millivolt of delvtrand on either
slicer pair, and at -127 by 0.68 to 0.74 mV, so the slicer alone contributes about 18 mV sigma at +127.

The fast corner costs more than the others because its slicer runs stall with trapezoidal integration
and are run again with gear integration at a 2 ps step limit. The CPU times above were taken while the
bench kept gear integration for every run after the first stall of a corner; it now leaves that rerun
to the ngspice runner, run by run.

Failures met
------------

Decisions that toggled near the flip
   The first version raised every level in turn and required the decisions to change once. At 1.9 mV
   steps the nominal slicer gave 0, 1, 0, 1 near its flip, because of the previous-decision shift
   above. The staircases now start from a lead-in level and take the first change.

Slow operating points
   With twenty DACs and latches the operating point took 6 to 8 s of gmin stepping, a third of a run.
   The slicer runs start from node sets taken from the first run's operating point, which converges
   in a few iterations. The front end does the same from its balanced operating point.

Prediction misses at slow
   Without a common-mode term, the reach at -127 of an edge slicer fell outside its +-2.5 mV window at
   slow in three seeds, up to 2.7 mV from the prediction. The edge summers' output common mode sits 2 to
   4 mV below that of the data summers, and the cases were fitted at the mean of the four. The fit now has a
   common-mode case, and each slicer's prediction uses its own summer's common mode.

Transient stalls at fast
   At fast a slicer run stopped with a time step too small on the gate node of a bias block, and with
   gear integration at a 5 ps limit on a latch node. The ngspice runner (``bench/spice.py``) reruns
   such a run with gear integration and a 2 ps step limit, as it does for the lane.
