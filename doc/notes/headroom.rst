Front-end headroom
==================

The summers' output common mode is set by a replica of their main input pair. Each rx_sum_data
and rx_sum_edge holds a 2-fin lvt device with its gate and drain at ``vdd``, which stands for the
main pair's gate at the top of the CTLE output swing, and sinks about 8 uA from it (about 4 uA a
fin). A divider from ``vdd`` to the replica's source (85k and 115k, both scaled by rfac) puts the
reference ``ref`` at 0.425 of the replica's Vgs below ``vdd``. The common-mode loop then sets the
tail current so that the load replica drops exactly ``ref``, as before. Because the divider is a
ratio, the drop no longer follows rfac, and because the replica is a main-pair device at a low
density, the drop falls with Vt at fast and hot, which is where the pair would leave saturation.

Each rx_thdac holds a copy of the same replica for its target (87k and 113k), so the threshold
common mode follows the summer output. The tap is 2% higher on the divider than in the summer,
because the summer's output common mode sits a few mV below its own reference.

The termination common mode ``vcm`` was also moved down by about 5 mV (``Rlower`` in rx_bias from
5.3k to 5.1k), which lifts the CTLE pair's margin at fast, 125 C, 0.665 V with the resistors 15%
high from 7.1 to 11.9 mV. The CTLE tail on the low side of the swing loses about as much, and it
is then the limit at slow (13.8 mV).

Cause
-----

The old reference was a resistor of 30k x rfac fed with a mirrored 5 uA, so the summer output sat
about 170 mV x rfac below ``vdd`` while the CTLE output sat 110 mV x rfac below it. The summer
pair's drain-source voltage at the top of the swing is the difference of these two drops less the
pair's Vgs, so it fell with rfac and with Vt. Fast transistors at 125 C and the resistors 15% high
gave -19.0 mV of margin.

Figures
-------

Every figure is from the schematic, bench ``headroom`` (an operating point at +-150 mV on the pads,
both polarities), run as ``signoff sim -j 1 signoff/rx.toml headroom --corner CORNER --at temp=T
--at vdd=V --at rfac=R``. The margin is the least of the CTLE and summer input pairs and tails, in
mV. cfac is not set, because no capacitor moves an operating point and signoff refuses it for
this deck.

=========  ======  =======  =====  ===========  =============  ==========  =============  ===========
Corner     Temp    Supply   rfac   CTLE before  Summer before  CTLE after  Summer after   Margin after
=========  ======  =======  =====  ===========  =============  ==========  =============  ===========
typical    -40     0.70     1.00   55.7         48.4           50.9        64.7           50.9
typical    125     0.70     1.00   39.8         11.1           35.2        35.9           35.2
slow       -40     0.665    1.15   33.4         26.8           29.0        49.2           29.0
slow       125     0.665    1.15   14.1         5.9            13.8        46.2           13.8
fast       -40     0.735    0.85   79.2         59.9           74.0        62.8           62.8
fast       125     0.735    0.85   61.6         1.7            56.5        11.2           11.2
fast       125     0.665    0.85   40.3         18.8           36.0        31.6           31.6
fast       125     0.665    1.15   7.1          -15.6          11.9        46.0           11.9
fast       125     0.735    1.15   41.5         -19.0          38.0        26.9           26.9
fast       -40     0.735    1.15   58.8         5.8            53.6        75.0           53.6
slow       125     0.665    0.85   37.5         44.8           33.3        36.0           33.3
slow       -40     0.665    0.85   55.3         91.7           50.8        53.0           50.8
typical    125     0.665    1.15   11.1         -5.9           16.0        47.1           16.0
=========  ======  =======  =====  ===========  =============  ==========  =============  ===========

The first six rows are the locked corners at both ends of the temperature range. The rest are the
crossed cases. The least margin is 11.2 mV, on the edge summer's pair at fast and 125 C.

The headroom deck now drives the ten slicers' threshold pairs from one real rx_thdac at code zero,
with diodes on ``ibdac`` for the other nine, in place of a fixed source 170 mV below ``vdd``. The
margins did not move with it, because the threshold gates draw no current at the operating point.

Summer gain and swing
---------------------

The lower drop lowers the tail current, so the summer's gain falls with it. From the schematic,
``python3 model/spice.py bench/summer_tb.sp --corner CORNER`` (inputs at ``vdd`` - 140 mV through
200 ohm, bias 25 uA, taps at zero):

========================================  ==============  =============  ===========  ==========
Figure (data summer, edge summer)         Typical before  Typical after  Slow before  Slow after
========================================  ==============  =============  ===========  ==========
Output common-mode drop (mV)              162, 165        143, 146       186, 191     150, 153
Main tail current (uA)                    934, 849        851, 772       674, 617     575, 523
DC gain at +-20 mV                        1.13, 1.11      1.04, 1.02     1.25, 1.23   1.06, 1.04
Output at +-150 mV in (mV)                167, 163        153, 148       181, 177     155, 149
Tap 2 LSB (mV)                            1.88, 2.85      1.61, 2.44     2.27, 3.46   1.71, 2.59
Input step time constant (ps)             4.3, 5.2        3.9, 4.2       12.2, 16.7   5.7, 7.8
Tap 2 step time constant (ps)             2.9, 3.3        2.6, 3.0       6.1, 6.6     4.3, 4.8
========================================  ==============  =============  ===========  ==========

At slow the tail current, gain and swing fall by about 15% and the tap LSB by 25%, while the input
time constant falls from 12.2 to 5.7 ps, because the main pair no longer sits at the edge of
triode. The tap range and the slow eye must be checked on the lane before the change is taken as
closed.

Threshold DAC common mode
-------------------------

The threshold DAC's output common mode less the summer output common mode was taken from the
schematic at code zero, with the circuit of ``bench/thdac_tb.sp`` (one rx_sum_data with its inputs
at ``vdd`` - 140 mV, one slicer as the load) and a single operating point in place of its code
sweep. That one-point deck was a design aid and is not kept.

=========  ======  =======  =====  ===========
Corner     Temp    Supply   rfac   Offset (mV)
=========  ======  =======  =====  ===========
typical    -40     0.70     1.00   -4.2
typical    25      0.70     1.00   2.6
slow       -40     0.665    1.15   -10.4
slow       125     0.665    1.15   13.7
fast       -40     0.735    0.85   1.7
slow       125     0.665    0.85   13.7
slow       -40     0.665    0.85   -10.4
fast       -40     0.735    1.15   1.5
typical    125     0.70     1.00   47.2
fast       125     0.735    0.85   161.3
fast       125     0.665    0.85   42.9
fast       125     0.665    1.15   51.6
fast       125     0.735    1.15   169.9
typical    125     0.665    1.15   26.5
=========  ======  =======  =====  ===========

The window of +-20 mV holds at the locked corners and wherever the transistors are slow or cold.
It fails with typical or fast transistors at 125 C, and it failed there before this change as well
(20.5 mV at typical, 125 C and 125.8 mV at fast, 125 C with the old target). The cause is in the
DAC's own common-mode loop, not in the target. At code zero the outputs carry only the bleed
current, the gain stage's ``control`` node cannot rise past about 0.53 V, and ``ntop`` then holds
``top`` near ``vdd`` (718 mV at fast, 125 C). This is still open.

Not run
-------

The lane was not run with these changes, so the eye height at slow is not measured yet. The
threshold DAC's code sweep (``bench/thdac_tb.sp``) was run at typical only.
