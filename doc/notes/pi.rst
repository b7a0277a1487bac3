Interpolator bias and swing
===========================

rx_pi takes one bias current, 25 uA from ``ibpi`` of rx_bias, into the diode ``Nbias``. Every tail
of the block (the two input buffers and the 32 current cells of the data and edge slices) now copies
the current of a resistor replica instead of mirroring that input directly. The replica is a scaled
copy of the loads, so each tail current follows 1/rfac and the product of tail current and load
resistance, which sets every swing in the block, no longer follows rfac. The ports are unchanged.

Design
------

A five-transistor amplifier compares the replica node with the gate of ``Nbias`` and drives the
gates of two PMOS devices. ``Nreplica`` sources the replica current into ``Rreplica`` to ``vss``,
which closes the loop, and ``Nfeed`` sources twice that current into the diode ``Ndiode``. The gate
of ``Ndiode`` (``tailbias``) biases every tail. The loop holds the replica node at the diode's
gate-source voltage, so the tail currents scale as that voltage over ``28.3k*rfac``.

================  ====================================  ==========  ====  ==================
Device            Function                              Type        Fins  Current at typical
================  ====================================  ==========  ====  ==================
Nbias             input diode, amplifier reference      nmos_lvt    4     25 uA
Namptail          amplifier tail, mirrors Nbias         nmos_lvt    2     12.5 uA
Nampsense         amplifier input, replica node         nmos_slvt   2     6.25 uA
Nampref           amplifier input, Nbias gate           nmos_slvt   2     6.25 uA
Nmirror           amplifier load, diode side            pmos_lvt    2     6.25 uA
Nmirrorout        amplifier load, output side           pmos_lvt    2     6.25 uA
Nreplica          replica current into Rreplica         pmos_lvt    4     12.5 uA
Nfeed             copy of the replica current           pmos_lvt    8     25 uA
Ndiode            diode of every tail                   nmos_lvt    4     25 uA
Ntaili, Ntailq    input buffer tails                    nmos_lvt    40    250 uA each
Ndtail*, Netail*  current cells                         nmos_lvt    5     31.25 uA each
================  ====================================  ==========  ====  ==================

``Cdrive`` (1 pF to ``vdd``) on the amplifier output is the dominant pole. After a 2 uA step of
the reference current the tail bias settles within about 10 ns and without overshoot at typical,
slow and fast, and the replica node stays within 1 mV of the diode's gate. These checks were a
short transient of rx_bias and rx_pi on the schematic, which is not kept as a bench.

The target is the diode's gate-source voltage rather than a share of ``vdd``, because it rises a
little at the slow process and falls at the fast one (0.364 V at slow, 0.354 V at typical and
0.344 V at fast, in an operating point of the same two blocks). A share of ``vdd`` does the
opposite, and that costs either swing at slow or linearity at fast (see the attempts below).

The loads were raised because the slow corner no longer gains 15% of swing from rfac 1.15. The
input buffers carry 1.4 kohm (was 1.2 kohm) and the mixer outputs 690 ohm (was 600 ohm). The
capacitors are unchanged.

The amplifier, the replica and the feed add 50 uA by design, and the block's current at typical
rose from 1470 to 1499 uA. The current now follows 1/rfac, so it is highest at the fast corner
(1738 uA) and at the slow process with rfac 0.85 (1658 uA).

Bench
-----

The pi bench reports the least differential swing over every code window as ``swing_min_mvppd``.
It is the peak-to-peak value of ``dp - dn`` and ``ep - en`` at the rx_clkbuf inputs, with both clock
buffers and their 40 fF clock loads in place as in the lane, and the smaller slice is taken.

signoff refuses an ``at`` setting of ``rfac`` or ``cfac`` for a deck whose own text never names the
parameter, even though the cells use it. The deck therefore passes both to its control section and
echoes them to the log, which also shows the spread that each run was made at.

Cause and fix
-------------

The tails mirrored the fixed 25 uA, so the swings scaled with the load resistors. At the slow
process with rfac 0.85 and cfac 0.9 the output fell to 268 mVppd against the 300 mVppd target,
while the slow corner itself reached 316 mVppd only because its resistors are 15% high. The replica
bias removes the dependence, and the higher loads restore the swing at the slow corner.

Two attempts failed before this one. Both were run with the pi bench deck by hand on the schematic.

Target at a share of vdd
   The mixer tails alone were held by a replica at 0.43 ``vdd`` across ``9.6k*rfac``, with 720 ohm
   loads. The slow corner gave 314 mVppd, but the fast corner's INL rose to 8.4 degrees (7.4 before),
   with its output swing up from 454 to 530 mVppd. The same cell with 600 ohm loads gave 7.7 degrees.

Mixer tails only
   With the diode's gate-source voltage as the target and 690 ohm loads on the mixers alone, the fast
   corner gave 7.8 degrees and the slow corner 320 mVppd. The slow process with rfac 0.85 and cfac 0.9
   still gave 293 mVppd, because the input buffers' swing followed rfac and steered the mixer pairs
   only partly. Moving the buffer tails onto the replica, with 1.4 kohm loads, gave 345 mVppd.

Results
-------

Every figure is from the schematic, made by ``signoff sim signoff/rx.toml pi`` with the settings
below (bench pi, rx_bias, rx_pi and two rx_clkbuf). Current is the average drawn by rx_pi over the
code sweep.

=============  ==========================================================
Case           Settings
=============  ==========================================================
typical        ``--corner typical --at wire=1``
slow           ``--corner slow --at wire=1``
fast           ``--corner fast --at wire=1``
slow, wire 2   ``--corner slow --at wire=2``
slow cold      ``--corner slow --at temp=-40 --at wire=1``
fast hot       ``--corner fast --at temp=125 --at vdd=0.665 --at wire=1``
slow, low RC   ``--corner slow --at rfac=0.85 --at cfac=0.9 --at wire=1``
fast, high RC  ``--corner fast --at rfac=1.15 --at cfac=1.1 --at wire=1``
=============  ==========================================================

Before the change:

=============  ==========  ===========  ==============  ===========  ============
Case           INL (deg)   Steps not    Spacing (deg)   Swing        Current (uA)
                           positive                     (mVppd)
=============  ==========  ===========  ==============  ===========  ============
typical        4.26        0            90.3 to 91.5    424          1470
slow           3.70        0            90.9 to 92.2    316          1388
fast           7.40        0            90.3 to 91.7    454          1550
slow, wire 2   3.76        0            90.8 to 92.3    315          1388
slow cold      4.58        0            90.3 to 93.3    448          1345
fast hot       5.38        0            90.5 to 91.4    332          1551
slow, low RC   5.29        0            90.9 to 92.0    268          1412
fast, high RC  5.50        0            90.5 to 91.7    535          1529
=============  ==========  ===========  ==============  ===========  ============

After the change:

=============  ==========  ===========  ==============  ===========  ============
Case           INL (deg)   Steps not    Spacing (deg)   Swing        Current (uA)
                           positive                     (mVppd)
=============  ==========  ===========  ==============  ===========  ============
typical        3.91        0            90.4 to 91.4    465          1499
slow           3.47        0            90.9 to 92.2    322          1312
fast           6.96        0            90.3 to 91.8    547          1738
slow, wire 2   3.42        0            90.9 to 92.4    321          1313
slow cold      4.09        0            90.4 to 93.1    480          1351
fast hot       5.08        0            90.4 to 91.5    371          1598
slow, low RC   4.91        0            90.9 to 91.7    345          1658
fast, high RC  4.83        0            90.5 to 91.6    491          1324
=============  ==========  ===========  ==============  ===========  ============

Every case meets the 8-degree INL target, the 90 +- 5 degree spacing and 300 mVppd. The project's
configuration holds the crossed cases as rows (``pi_inl_*``, ``pi_monotonic_*`` and ``pi_swing_*``
with the settings above), and ``pi_swing`` and ``pi_swing_wire2x`` hold 300 mVppd at the slow
corner. ``signoff sim signoff/rx.toml pi`` met every row on the schematic. The swing still differs
between the two slow cases (322 and 345 mVppd) because the load and buffer time constants follow
rfac and cfac. The lane, the clock jitter from ``.noise`` and the doubled wire load at the crossed
cases were not run after the change.
