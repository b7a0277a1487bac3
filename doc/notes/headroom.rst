Front-end headroom
==================

Design
------

The summers' output common mode is set by a replica of their main input pair. Each rx_sum_data
and rx_sum_edge holds a 2-fin lvt device, the flavour of the main pair, with its gate and drain at
``vdd``, which stands for the main pair's gate at the top of the CTLE output swing. It sinks about
8 uA (about 4 uA a fin) from the bias mirror. A divider from ``vdd`` to the replica's source (98k
over 102k, both scaled by rfac) puts the reference ``ref`` at 0.49 of the replica's Vgs below
``vdd``. The common-mode loop sets the tail current so that the load replica drops ``ref``, as
before. The divider is a ratio, so the drop no longer follows rfac, and the replica runs at a low
density, so the drop falls with Vt at fast and hot, which is where the pair would leave saturation.
The drop is about 160 mV at typical and ranges from 140 to 172 mV over the cases below.

The common-mode amplifier now drives a stacked PMOS (``nfeed``) matched to its own stacked mirror,
which feeds a 10-fin diode on ``nb``. Both sides of the mirror then sit at one voltage. The old
amplifier drove ``nb`` from its mirror output, so its output could not fall below its own input
pair's source, and at fast and 125 C the output common mode settled 40 to 60 mV below ``ref``. The loop
now holds the load replica within 3 mV of ``ref`` at every case below. ``ccontrol`` (200 fF to
``vdd``) is the loop's dominant pole.

The loop was checked with a step of 40 mV in 50 ps on the summer's input common mode (one
rx_sum_data, inputs through 200 ohm, one slicer as the load, a transient design aid that is not
kept). The output common mode is within 0.8 mV of its final value 1 ns after the step at fast,
at -40 and 125 C, and within 7 mV at slow, -40 C. It has settled by 8 ns at all four cases run
(fast at -40 and 125 C, slow at -40 and 125 C).

Each rx_thdac holds a copy of the same replica for its target (97k over 103k). Its tap sits 1%
nearer ``vdd`` than the summer's, because the summer output settles a few mV above its reference.
The DAC's error amplifier now has sram inputs, which lower its tail, and ``Rbleed`` is 50k, which
keeps ``ntop`` above its leakage at code zero. Without both, the DAC's loop ran out of range at
typical and fast at 125 C, where the target sits nearest ``vdd``.

The termination common mode ``vcm`` is about 5 mV lower than before (``Rlower`` in rx_bias from
5.3k to 5.1k). This lifts the CTLE pair's margin at fast, 125 C, 0.665 V and rfac 1.15 from 7.1
to 11.9 mV. The CTLE margin at slow, 125 C moves from 14.1 to 13.8 mV, because the tail on the
low side of the swing sets it there.

No port of any cell changed.

Cause
-----

The old reference was a resistor of 30k x rfac fed with a mirrored 5 uA, so the summer output sat
about 170 mV x rfac below ``vdd`` while the CTLE output sat 110 mV x rfac below it. The summer
pair's drain-source voltage at the top of the swing is the difference of these two drops less the
pair's Vgs, so it fell with rfac and with Vt. Fast transistors at 125 C with the resistors 15% high
gave -19.0 mV of margin. The loop's offset at fast and 125 C, about 40 mV, was part of that figure.

Headroom
--------

Every figure in this table is from the schematic, bench ``headroom`` (an operating point with the
pads at ``vcm`` +-150 mV, both polarities), run one case at a time as ``signoff sim -j 1
signoff/rx.toml headroom --corner CORNER --at temp=T --at vdd=V --at rfac=R``. The margin is the
least of the CTLE and summer input pairs and tails, in mV. cfac is not set, because signoff refuses
a parameter that the deck never uses, and no capacitor moves an operating point.

=========  ======  =======  ======  ============  ==============  ===========  =============  =============
Corner     Temp    Supply   rfac    CTLE before   Summer before   CTLE after   Summer after   Margin after
=========  ======  =======  ======  ============  ==============  ===========  =============  =============
typical    -40     0.70     1.00    55.7          48.4            50.9         40.5           40.5
typical    125     0.70     1.00    39.8          11.1            35.2         47.5           35.2
slow       -40     0.665    1.15    33.4          26.8            29.0         22.1           22.1
slow       125     0.665    1.15    14.1          5.9             13.8         38.3           13.8
fast       -40     0.735    0.85    79.2          59.9            74.0         47.8           47.8
fast       125     0.735    0.85    61.6          1.7             56.5         52.4           52.4
fast       125     0.665    0.85    40.3          18.8            36.0         43.9           36.0
fast       125     0.665    1.15    7.1           -15.6           11.9         58.3           11.9
fast       125     0.735    1.15    41.5          -19.0           38.0         69.6           38.0
fast       -40     0.735    1.15    58.8          5.8             53.6         58.7           53.6
slow       125     0.665    0.85    37.5          44.8            33.3         29.2           29.2
slow       -40     0.665    0.85    55.3          91.7            50.8         20.6           20.6
typical    125     0.665    1.15    11.1          -5.9            16.0         48.9           16.0
=========  ======  =======  ======  ============  ==============  ===========  =============  =============

The first six rows are the locked corners at both ends of the temperature range, the rest are the
crossed cases. The headroom deck now drives the ten slicers' threshold pairs from one rx_thdac at
code zero, with diodes on ``ibdac`` for the other nine, in place of a fixed source 170 mV below
``vdd``. The margins did not move with it, because the threshold gates draw no current at the
operating point.

Summer gain and swing
---------------------

From the schematic, ``python3 bench/spice.py bench/summer_tb.sp --corner CORNER`` (inputs at
``vdd`` - 140 mV through 200 ohm, 25 uA of bias, taps at zero), data summer and edge summer:

===============================  ===============  ==============  ============  ===========
Figure                           Typical before   Typical after   Slow before   Slow after
===============================  ===============  ==============  ============  ===========
Output common-mode drop (mV)     162, 165         155, 157        186, 191      156, 160
Main tail current (uA)           934, 849         903, 821        674, 617      594, 541
DC gain at +-20 mV               1.13, 1.11       1.09, 1.08      1.25, 1.23    1.09, 1.07
Output at 150 mV input (mV)      167, 163         162, 158        181, 177      160, 155
Tap 2 LSB (mV)                   1.88, 2.85       1.77, 2.69      2.27, 3.46    1.80, 2.74
Tap 2 full scale (mV)            57.4, 87.2       54.3, 82.4      68.1, 103.7   55.0, 83.5
Input step time constant (ps)    4.3, 5.2         4.1, 4.7        12.2, 16.7    6.4, 9.3
Tap 2 step time constant (ps)    2.9, 3.3         2.8, 3.2        6.1, 6.6      4.5, 5.0
===============================  ===============  ==============  ============  ===========

At typical the tail current and gain fall by about 3%. At slow they fall by 12% and the tap LSB
by 21%, because the old drop grew with rfac (186 mV at slow against 162 mV at typical) and the new
one does not. Slow now sits close to typical, and the tap range at slow (55 mV full scale on h2)
is about that of typical. The time constants at slow are shorter, because the main pair now
keeps more drain-source voltage there.

Threshold DAC common mode
-------------------------

The threshold DAC steers a constant current between refp and refn, so its output common mode does
not move with the code, and a slow loop centres it on a copy of the summer's reference. The DAC's
output common mode less the summer output common mode, from the schematic sweep of
``bench/thdac_tb.sp`` over every code (``python3 bench/spice.py bench/thdac_tb.sp --corner CORNER``,
with ``--temp``, ``--vdd`` and ``--param`` for the crossed cases):

=========================  ==============  ========================
Case                       Offset (mV)     DAC supply, most (uA)
=========================  ==============  ========================
typical                    +0.5 to +0.7    38.3
slow                       +2.5 to +3.1    34.9
fast                       -0.2 to -0.1    43.5
fast, 125 C, 0.665 V       -8.2 to -7.0    44.7
fast, rfac 1.15, cfac 1.1  +0.4 to +0.5    34.8
slow, -40 C                -0.9 to -0.9    32.8
=========================  ==============  ========================

The offset stays within +-10 mV at every case run. The DAC drawn before this one drew its code
current from one side only, so its common mode moved with the code; its figures are in the history
of this file. ``doc/notes/thdac.rst`` gives the LSB, range and linearity of the present DAC.

Not run
-------

The lane was not run with these changes, so the slow eye height, the trained tap codes and the
crossing spread are not measured yet.
