Lane simulation cost
====================

The transistor lane (bench ``lane``) is one ngspice transient of about 2,500 FinFETs with the kit's
BSIM-CMG models through OSDI, the 5,166-element channel ladder and the bench sources. Loading the
devices takes 78 to 90% of its transient time, so the cost is the number of Newton iterations
times the cost of one iteration, which is 27 to 37 ms at typical on this machine. A time point
takes four to six iterations.

Every figure below is from the schematic. Each cost run is the first 2 ns (20 UI) of the lane deck at
typical, with the codes of ``python3 bench/lane.py --corner typical --codes-only``, one run at a
time with one thread. The lane driver writes such a run with
``python3 bench/lane.py --corner typical --folder FOLDER --short 2e-9`` after a ``--codes-only`` run
in the same folder. The diagnostic decks (blocks left out, other options) were edits of that deck
and are not kept in the repository.

Note that CPU time on the shared machine is not repeatable. The same deck took 86 s and 64 s of
transient time in two runs, so the iteration counts are the figures to compare, and CPU times
within about 25% of each other cannot be told apart.

Where the time goes
-------------------

==========================================================  ===========  ==========  ==============  =========
Deck (first 2 ns at typical)                                Time points  Iterations  Transient CPU   CPU a UI
==========================================================  ===========  ==========  ==============  =========
Sparse 1.3, PWL sources, 5 ps step (the lane as it was)     664          2,808       102 s           5.1 s
KLU, PWL sources                                            664          2,807       93 s            4.7 s
KLU, B sources                                              416          2,349       64 to 86 s      3.2 to 4.3 s
KLU, B sources, divider and demultiplexers left out         418          2,245       56 s            2.8 s
KLU, B sources, threshold DACs held by bench sources        416          2,360       85 s            4.3 s
KLU, B sources, ``reltol=2e-3``                             413          2,072       73 s            3.6 s
KLU, B sources, ``abstol=1e-9``                             416          2,329       91 s            4.5 s
KLU, B sources, ``bypass=1``                                416          2,349       69 s            3.5 s
KLU, PWL sources, 2 ps step (accuracy reference)            1,260        4,661       125 s           6.3 s
Channel ladder alone, B transmitter, 50 ohm loads           410          818         0.69 s          0.03 s
==========================================================  ===========  ==========  ==============  =========

The lane as it is now (KLU, B sources and IREF through 1 Mohm) took 52 s for the same 2 ns, or
2.6 s a UI, in a ``--short`` run.

The operating point before the transient took 61 s with Sparse 1.3 and 17 s with KLU. KLU gives
exactly the same waveforms as Sparse 1.3 (within 1 uV), so most of its gain is in the operating
point and the rest is in the factorization.

The time points were set by the source breakpoints, not by the truncation error. A PWL source puts a
breakpoint on every corner, and after each one ngspice cuts the step to a tenth of the gap to the
next breakpoint and doubles it back up to the 5 ps limit. The transmitter and the I clock have their
corners at 10 ps either side of each bit boundary and the Q clock 50 ps later, so every UI had four
breakpoints, spaced 20 and 30 ps, and 32 time points where the 5 ps limit alone gives 20. The same
corners as B sources (``v=pwl(time, ...)``) set no breakpoints. That removes 37% of the time points
but only 16% of the iterations, because a longer step needs more iterations to converge.

By device count the divider and demultiplexers are 954 of the lane's 2,509 FinFETs (38%), and
leaving them out removed 35% of the transient time. The threshold DACs of that lane were 220 FinFETs (9%) and the
static tap switches and their current sources 352 (14%). Holding the DAC outputs with bench sources
changed the transient time by less than the spread between repeated runs. The deck without the tap
switches found no operating point, so their share was not measured. The channel ladder costs about
0.85 ms an iteration on its own, which is 2 to 3% of the lane.

``reltol=2e-3`` saves 12% of the iterations, but it eases a tolerance, so it is not used.
``abstol`` and ``bypass`` left the iterations unchanged, and ``bypass`` gave identical waveforms,
so it does nothing for these models. A 10 ps or 20 ps step limit stalled in the first 100 ps (see
below), so the limit stays at 5 ps.

Accuracy
--------

The lane figures come from the summer outputs at the sampling clocks, the edge summers' crossings
and the supply current. The table compares those signals over the last 0.6 ns of the 2 ns runs,
where the start-up has settled. The 5 ps step itself is as far from the 2 ps reference as any of
the settings is from the 5 ps run, so a change smaller than that is within the noise of the figures.

===================================  ===============  ================  ===========  ==========
Runs compared                        Summer outputs   Summers at their  Clock edges  Supply
                                                      sampling clock                 current
===================================  ===============  ================  ===========  ==========
Sparse against KLU                   1 uV             1 uV              0.001 ps     0.0001%
B against PWL sources                0.9 mV           0.57 mV           0.23 ps      0.004%
``reltol=2e-3`` against default      0.37 mV          0.15 mV           0.22 ps      0.1%
PWL, 5 ps against 2 ps step          2.6 mV           1.6 mV            0.71 ps      0.3%
B, 5 ps against PWL, 2 ps step       3.4 mV           2.2 mV            0.59 ps      0.3%
===================================  ===============  ================  ===========  ==========

Every run took the same sign at every sampling clock as the reference.

Settings of the lane decks
--------------------------

``bench/spice.py`` adds ``.options klu`` to every deck that runs a transient, unless the deck names
its own solver or runs ``.noise``, which KLU breaks. Operating-point decks (the tap gain) keep
Sparse 1.3, because an operating point can fail under KLU. The lane's transmitter and quadrature
clocks are B sources of time with the same corners as before. The maximum step is 4 ps (it was
5 ps until the step trials at the fast corner below). The
lane prints ``cpu_s_per_ui``, the transient CPU seconds that ngspice reports (``rusage trantime``)
over the UI simulated. Its log also holds the transient's Newton iterations and time points
(``rusage traniter tranpoints``).

The deck benches that signoff runs directly (``bench/*.sp``) are not written by the lane driver and
are unchanged.

Transient stalls
----------------

Lane and calibration transients stopped in their first 0.3 ns with "timestep too small", with the
step cut to 1e-23 s. The runs below were made to find the cause.

=========================================================  =======  =================================
Deck                                                       Corner   Result
=========================================================  =======  =================================
Lane, Sparse 1.3, PWL sources, ideal IREF                  fast     stalled at 252 ps, node iref
Lane, KLU, B sources, ideal IREF                           fast     ran to 0.5 ns
Lane, Sparse 1.3, PWL sources, IREF with 1 Mohm            fast     stalled at 17.5 ps, node iref
Lane, KLU, B sources, 10 ps step, ideal IREF               typical  stalled at 10 ps, node iref
Lane, KLU, B sources, 10 ps step, IREF with 1 Mohm         typical  stalled at 76 ps, node iref
Lane, KLU, B sources, 20 ps step, IREF with 1 Mohm         typical  stalled at 26 ps, node iref
Lane, KLU, B sources, gear, 5 ps step                      typical  stalled at 25 ps, a channel node
Offset search (steps 4 and 7), Sparse 1.3, ideal IREF      typical  stalled at 34 ps, nodes iref and ckd
The same with KLU, or with IREF through 1 Mohm             typical  ran to 0.9 ns
Offset search (step 0), KLU, IREF with 1 Mohm              fast     stalled at 54 ps, node iref
The same with ``rshunt=1e9``                               fast     ran to 0.9 ns
The same with ``rshunt=1e10``, ``1e11`` or ``gmin=1e-9``   fast     stalled at 54 to 273 ps
The same with a ``.nodeset`` of every slicer output        fast     stalled at 54 ps
Offset search (step 0), KLU, IREF with 1 Mohm              typical  stalled at 34 ps
The same with a ``.nodeset`` of every slicer output        typical  ran to 0.9 ns
Lane as it is now (``--short 2e-9``, typical codes)        fast     stalled at 14.5 ps, node iref
=========================================================  =======  =================================

The stall is not caused by the ideal reference current. ngspice reports the first node that fails
its convergence test, and iref is the first free node of every deck, so the report names iref
in most runs wherever the trouble starts. The stalling time and node change with any change of
solver, source or step, and none of the changes tried removes it everywhere. Every one of these
decks found its operating point only by gmin stepping, after singular-matrix warnings at internal
nodes of FinFETs (the ``#t`` and ``#di`` nodes of the OSDI instances). In the typical offset deck
that operating point left the slicers' NAND latches at their metastable point, with both outputs
at vdd/2, and they resolve together about 30 ps later. A ``.nodeset`` that starts every latch
decided removed the typical stall but not the fast one, and a 1 Gohm resistor from every node to
ground removed the fast one while weaker ones did not. The cause was not found further then; the
step trials at the fast corner below found it in the 5 ps step limit.

Those internal nodes are the drain and source behind the model's series resistance. The kit's cards
set ``rdsmod = 0`` with zero sheet resistance, so every FinFET carries two extra nodes tied to its
terminals through a resistance of the order of a milliohm. In a one-device operating point at fast
(drain at vdd, source at ground) the node that ngspice names ``#t`` sat at vdd and the one it names
``#di`` at 6.5 nV, so the names do not follow the nodes' roles. The nodes are the kit's and are left
as they are.

The reference current is now a current source with 1 Mohm across it, trimmed so that it gives
exactly 25 uA at 0.355 V, the typical operating point of iref. The node sits between 0.315 V (fast,
125 C, 0.665 V) and 0.386 V (slow, -40 C), where the current is within 0.04 uA of 25 uA. This gives
the bench a real source impedance but does not remove the stall.

A transient that stalls is run once more with gear integration and a 2 ps step limit, now by
``bench/spice.py`` for every deck, and a rerun that stalls again fails. A transient whose operating
point fails under KLU (gmin and source stepping both fail) is first run once more with Sparse 1.3.
Three of the eight threshold gain decks of the fast lane run need this. Their operating point
failed under KLU and was found by Sparse 1.3 with dynamic gmin stepping. The gear rerun alone does
not help, because it changes only the transient. The KLU log is kept as ``NAME_klu.log``. The stalled log is kept
beside the deck as ``NAME_stalled.log``. In the typical lane run below, the pulse deck and three
of the eight offset decks stalled at 34 ps and completed on the rerun, and the lane transient
itself did not stall. The first 2 ns of the lane deck at fast stalled and completed on the
rerun in 104 s of CPU, 5.2 s a UI, so a fast lane that stalls costs about twice as much.

Step limit and integration
--------------------------

These runs are the first 2 ns of the lane deck at typical with the 134-FinFET demultiplexer, the
summer reference that tracks Vt and the replica-biased interpolator, all from the schematic. They
use the codes of a ``--codes-only`` run made before those blocks were merged, which is enough for a
cost and accuracy comparison. Each was an edit of the deck that ``bench/lane.py --short 2e-9``
writes, with KLU and B sources, run one at a time.

=====================================  ========  ========  ==========  ===========  =============  ==================================
Deck (first 2 ns at typical)           Accepted  Rejected  Iterations  Iterations   Transient CPU  Result
                                       points    points                a point
=====================================  ========  ========  ==========  ===========  =============  ==================================
5 ps step (the lane as it is)          413       0         2,003       4.85         48 s           ran to 2 ns
2 ps step (accuracy reference)         1,012     0         3,704       3.66         118 s          ran to 2 ns
6 ps step                              349       1         2,562       7.34         57 s           ran to 2 ns
7 ps step                              159       17        6,934       43.6         141 s          stalled at 0.97 ns, node xch.p750
8 ps step                              13        14        2,896       223          52 s           stalled at 18 ps, node xch.p753
Gear, ``maxord=2``, 5 ps step          430       10        2,958       6.88         66 s           ran to 2 ns
Trapezoidal, ``xmu=0.3``, 5 ps step    423       5         2,744       6.49         62 s           ran to 2 ns
=====================================  ========  ========  ==========  ===========  =============  ==================================

The completed runs were compared with the 2 ps reference over the last 0.6 ns, as in the accuracy
table above. The decisions are the 48 demultiplexer outputs sampled at the ck4 words.

===============================  ==============  ================  ===========  =======  =========
Run against the 2 ps reference   Summer outputs  Summers at their  Clock edges  Supply   Decisions
                                                 sampling clock                 current  differing
===============================  ==============  ================  ===========  =======  =========
5 ps step                        3.2 mV          2.1 mV            0.81 ps      0.3%     0
6 ps step                        4.0 mV          3.0 mV            1.48 ps      0.2%     0
Gear, 5 ps step                  6.9 mV          5.7 mV            0.48 ps      0.3%     0
``xmu=0.3``, 5 ps step           23 mV           21 mV             2.1 ps       0.5%     0
===============================  ==============  ================  ===========  =======  =========

A longer step gives fewer points, but each needs more Newton iterations. The 6 ps step saves 15% of
the points and costs 28% more iterations, and it moves the clock edges by 1.5 ps, about twice the
5 ps step's own error. The 7 and 8 ps steps stalled at nodes of the channel ladder. Each ladder cell
is 155 pH and 40 fF, a delay of 2.5 ps, so the ladder's highest modes have periods below 8 ps, which
the trapezoidal rule does not damp. This is the likely reason why the step cannot grow past 5 ps
with this ladder, but a ladder with longer cells was not tried.

Gear integration and ``xmu=0.3`` each raise the iterations by 37 to 48% and move the summer outputs
by more than the 5 ps step's own error (with ``xmu=0.3``, one edge summer took the other sign at its
clock). The lane therefore keeps trapezoidal integration and the 5 ps step.

Start-up stall trials
---------------------

The trials used the first 2 ns of the lane at fast, where the stall is most frequent, with the codes
of a fast ``--codes-only`` run made before the merge. Each deck was run once without the gear rerun.
The latch nodes were set to 0 on one node of each latch pair, in one consistent decided state: the
slicer output qn, and in each mux the outputs dn, r1n and r2n and the internal nodes holdp, copy1p
and copy2p. The divider and demultiplexers were not set, because they sit on vddd, which is 0 at the
operating point and rises over the first 100 ps.

======================================================  ========  ========  ==========  ================================
Deck (first 2 ns at fast)                               Accepted  Rejected  Iterations  Result
                                                        points    points
======================================================  ========  ========  ==========  ================================
The lane as it is                                       229       16        3,920       stalled at 1.05 ns, node iref
``.nodeset`` at 0 on one node of every latch            13        14        138         stalled at 15 ps, node iref
I and Q clocks held at their common mode to 40 ps       96        16        1,598       stalled at 390 ps, node xch.p755
Both of the above                                       103       19        2,456       stalled at 392 ps, node iref
``.ic`` without ``uic`` on the same latch nodes         90        17        1,776       stalled at 349 ps, node iref
``.options rshunt=1e9``                                 183       19        3,482       stalled at 791 ps, node iref
======================================================  ========  ========  ==========  ================================

Every fast deck that ran past 0.3 ns took 17 to 24 iterations for each accepted point, against 4.85
at typical, and every fast deck stalled within its first 1.1 ns. The fast stall is therefore not a start-up event of
balanced latches, and none of these changes removes it. At typical the same ``.nodeset`` lines gave
exactly the point and iteration counts of the deck without them, and the same waveforms within
0.1 uV, so the typical operating point did not change either. None of the changes is kept, and the
gear rerun in ``bench/spice.py`` stays. The slow corner and the pulse and offset decks were not
tried on their own.

Full lane runs
--------------

The lane was run at typical and fast with the settings above and the merged blocks, one corner at a
time (``signoff sim signoff/rx.toml lane --corner CORNER --at wire=1 -j 1``). Every figure is from
the schematic. The earlier typical run was made before the merge, and its figures were computed
afterwards from its waveforms by the lane driver's own ``lane_figures``, because the run stopped at
the eye plot.

===============================  ============  ============  =====================
Figure                           Typical       Fast          Typical, before merge
===============================  ============  ============  =====================
Bit errors, data and edge        0             0             0
Bits compared                    144           144           152
Data eye height                  183.5 mV      146.7 mV      185.7 mV
Crossing spread                  0.1240 UI     0.1531 UI     0.1247 UI
Energy                           0.708 pJ/bit  0.945 pJ/bit  0.707 pJ/bit
Codes at full scale              0             0             0
Transient simulated              19.16 ns      19.16 ns      19.76 ns
Transient CPU                    533 s         1,197 s       542 s
Newton iterations                19,598        38,477        not recorded
Time points                      3,855         9,592         not recorded
CPU a UI (``cpu_s_per_ui``)      2.78 s        6.25 s        2.74 s
===============================  ============  ============  =====================

At fast the lane transient stalled at 255 ps (node iref, after 82 time points, 1,244 iterations
and 39 s) and completed on the gear rerun with the 2 ps step, whose counts and CPU time are those in
the table. ``cpu_s_per_ui`` counts the rerun only. Every offset deck of that run stalled at 53 to
57 ps, during the first edge of the bench slicer clocks, and so did two threshold gain decks. All
completed on the rerun. Three threshold gain decks found no operating point under KLU and found one
with Sparse 1.3. signoff reported the fast figures as not measured, because the rerun notice quoted
ngspice's "Timestep too small" line, which signoff takes for a failed run. The notice now quotes no
failure text, and the figures above are those the lane printed in that run. The fast lane was not
run again after the change.

The slow lane was not run. The 2 s a UI is not met at typical or fast.

Step limit at the fast corner
-----------------------------

These runs are edits of the decks that the lane driver wrote on the design as it is in the
repository: the first 1 ns of the lane deck at fast and the first 2 ns at typical, each with the codes
of a ``--codes-only`` run at its own corner, and the threshold-search deck that stalled first in the
fast ``--codes-only`` run (step 0 of the offset search, 0.9 ns, front end, summers, ten DACs and ten
slicers, no channel and no clock path). Every run used KLU and trapezoidal integration, one at a
time per core, with up to eight runs on the machine at once, so only the counts are compared.

========================================  =====================  ======================  ============================
Step limit or setting                     Lane, fast, 1 ns       Lane, typical, 2 ns     Offset search deck, fast
                                          (points, iterations)   (points, iterations)    (points, iterations)
========================================  =====================  ======================  ============================
5 ps (the lane as it was)                 233, 1,992             423, 2,445              stalled at 472.5 ps, 4,716
4 ps                                      269, 1,608             513, 2,258              358, 1,761
3 ps                                      346, 1,482             679, 2,744              417, 1,477
2.5 ps                                    412, 1,626             812, 3,135              not run
2 ps                                      512, 1,915             not run                 544, 1,847
5 ps, ``trtol=3``                         stalled at 504 ps      453, 2,453              not run
5 ps, ``trtol=1``                         stalled at 15 ps       726, 2,902              not run
5 ps, vddd at full supply from the start  no operating point     no operating point      not run
========================================  =====================  ======================  ============================

At fast the 5 ps step took 8.5 iterations a point against 5.8 at typical, and the offset search
deck stalled with it as it did in the ``--codes-only`` run; at 4 ps the fast lane took 6.0
iterations a point and 19% fewer in all, and the same search deck and the three others of that run
that had stalled (steps 2, 6 and 7) ran to the end. The same edits with behavioural slicers in place
of the transistor ones (``--stand-in rx_slicer``, 5 ps) took the fast lane from 1,992 to 1,084
iterations, and behavioural divider and demultiplexers only to 1,687. The slicers are therefore
the cause at fast: at -40 C and fast transistors their two latches regenerate in a small part of a
5 ps step, and Newton has to find the decided state from the state of the last point. A shorter
step follows the regeneration, so each point converges in fewer iterations. At typical the slicers'
share was 239 iterations (2,206 with behavioural slicers), the divider and demultiplexers' none
(2,454), and the interpolator and clock buffers' 607 (1,838). The vddd ramp of the first 100 ps stays,
because the operating point with the divider and demultiplexers powered from the start was not found.

The step limit of the lane driver's pulse, offset search, threshold gain and lane decks and of the
offset bench is now 4 ps; the interpolator deck keeps its 3 ps. In these short runs it takes fewer
iterations than 5 ps at both corners. The waveforms were not compared with the 2 ps reference again;
against the clean-clone ``signoff run`` at 5 ps on the same design, the lane figures of the 4 ps
``signoff run`` moved by at most 4.9 mV of eye height (slow with doubled wire loads, 191 to 196 mV)
and 0.007 UI of crossing spread, with no bit error at either. 3 ps is cheaper still at fast but
dearer at typical, and one limit for every corner was kept. The gear rerun in ``bench/spice.py``
stays for a transient that still stalls.

The whole lane driver was then run at 4 ps at typical, slow and fast (``python3 bench/lane.py
--corner CORNER``, three runs on the machine at once, schematic, 144 compared bits a lane):

=================================  ============  ============  ============
Figure                             Typical       Slow          Fast
=================================  ============  ============  ============
Bit errors, data and edge          0             0             0
Data eye height                    180.3 mV      190.5 mV      149.9 mV
Crossing spread                    0.1205 UI     0.1174 UI     0.1517 UI
Energy                             0.709 pJ/bit  0.525 pJ/bit  0.949 pJ/bit
Newton iterations                  22,262        20,304        30,188
Time points                        4,804         4,805         4,924
Transient CPU                      657 s         610 s         839 s
CPU a UI (``cpu_s_per_ui``)        3.43 s        3.18 s        4.38 s
Decks that stalled                 none          none          none
=================================  ============  ============  ============

No deck of the three runs stalled, so none needed the gear rerun. At fast the pulse deck and one
offset deck found no operating point under KLU and found it with Sparse 1.3. The fast lane took
30,188 iterations against 39,721 for the stalled attempt at 5 ps and its gear rerun at 2 ps, and
4.38 s a UI against 6.25. At typical the whole lane took 14% more iterations than the 5 ps run above
(19,598), so in the steady state after the first 2 ns the 4 ps limit costs more there; the limit
was kept for every corner because the 5 ps decks at typical also stalled in the pulse and offset
decks. The 2 s a UI is still not met at any corner.

Channel
-------

The channel ladder is 2 to 3% of the lane's time, so it is kept as it is, and the vector fit with a
T line was not tried. Its 2.5 ps cells bound the step limit at about 6 ps, as described under the
step limit trials above, but the slicers now bound it at 4 ps, so a ladder with fewer and longer
cells would not allow a longer step. That ladder was not generated.

What is left
------------

At 4 ps the lane takes 4.2 to 6.1 iterations a time point and 28 to 30 ms an iteration (three runs
on the machine at once), about 105 to 160 iterations a UI, and loading the BSIM-CMG instances is
78 to 90% of each iteration. Reaching 2 s a UI at typical needs about a third fewer iterations or device evaluations. The divider and
demultiplexers are 35% of the transient time through their device count, and the interpolator and
clock buffers 25% of the iterations at typical; neither can be left out of the lane, and a redesign
of either for simulation cost was not made. ``reltol=2e-3`` would save 12% and is not used.

Solver settings without reruns
------------------------------

``bench/spice.py`` no longer runs a stalled deck again with gear integration, nor a deck without
an operating point again with Sparse 1.3. With the design at b607f7a, the fast lane transient
then stopped at 13.46 ns and the offset deck of search step 3 at fast found no operating point.
The runs below look for one setting for each deck kind, fixed before the run, with which every
deck of the fast lane driver runs to its end. Every figure is from the schematic with the
threshold DAC as it was before its redesign (``analog/rx_thdac.sp`` at b607f7a). Each setting was
an edit of the decks that the lane driver wrote (the ``.options`` line and the step limit of the
``tran`` line), and each deck was run once, one thread a run, with up to three of these runs and
other work on the machine at once. The 2 ns and 3 ns lane runs of one table were started together,
so their CPU times can be compared with each other.

The fast lane runs are ``python3 bench/lane.py --corner fast --blocks B --codes C`` on the block
parameters and codes of a fast ``--codes-only`` run (interpolator code 63), which are the codes of
the 13.46 ns stall.

===============================  ===========================  ===========  ==========  =============  ========
Fast lane, 19.16 ns              Result                       Time points  Iterations  Transient CPU  CPU a UI
===============================  ===========================  ===========  ==========  =============  ========
KLU, trapezoidal, 4 ps (today)   stalled at 13.457 ns         3,441        20,674      772 s
KLU, trapezoidal, 3 ps           stalled at 18.507 ns         6,195        28,221      969 s
KLU, trapezoidal, 2 ps           ran to the end               9,590        37,952      1,297 s        6.77 s
KLU, gear, 4 ps                  stalled at 13 ps, xch.p755   27           1,449       28 s
KLU, gear, 2 ps                  ran to the end               9,592        38,686      1,452 s        7.58 s
Sparse 1.3, trapezoidal, 4 ps    ran to the end               4,887        29,928      1,426 s        7.44 s
===============================  ===========================  ===========  ==========  =============  ========

Note that ngspice adds the transient of a stalled run twice to ``rusage trantime`` and
``traniter``. The stalled rows give half of the printed values, which is what the total analysis
time and iterations less the operating point come to. The trapezoidal stall at 3 ps came on a rising
edge of cke, as the 4 ps stalls came on edges of ckd or cke. Gear stalled in the channel ladder in
its first 13 ps, as it did at typical with a 5 ps step.

Sparse 1.3 reported no singular matrix in any lane or block deck, where KLU reports six during the
gmin stepping of every lane operating point, at typical as at fast. Up to 13.46 ns its waveforms
are those of the KLU run within 1 uV, so it removes the stall without moving a figure.

Both settings that finished were then run side by side on the codes of the earlier 5 ps trials with
interpolator code 24 (block codes, not trained at fast), whose first 2 ns had stalled at 15 ps with
a 5 ps step.

===============================  ==============  ===========  ==========  =============  ========
Fast lane, code 24, 19.16 ns     Result          Time points  Iterations  Transient CPU  CPU a UI
===============================  ==============  ===========  ==========  =============  ========
KLU, trapezoidal, 2 ps           ran to the end  9,590        38,053      1,348 s        7.04 s
Sparse 1.3, trapezoidal, 4 ps    ran to the end  4,837        26,477      1,181 s        6.17 s
===============================  ==============  ===========  ==========  =============  ========

Their operating points took 17 s with KLU and 71 s with Sparse 1.3, so on the same load Sparse 1.3
at 4 ps cost 8% less CPU in all than KLU at 2 ps. The eye heights were 104.8 and 103.1 mV and the
crossing spreads 0.1507 and 0.1626 UI, with no bit error.

The lane figures over the part that every run reached (the first 13.45 ns, 88 bits) and over the
whole run (144 bits) are below. No run had a bit error.

===============================  ==================  ==================  ==================  ==================
Fast lane                        Eye height,         Crossing spread,    Eye height,         Crossing spread,
                                 13.45 ns            13.45 ns            whole run           whole run
===============================  ==================  ==================  ==================  ==================
KLU, trapezoidal, 4 ps (today)   146.2 mV            0.1713 UI
KLU, trapezoidal, 2 ps           151.0 mV            0.1626 UI           145.1 mV            0.1626 UI
KLU, gear, 2 ps                  146.8 mV            0.1733 UI           142.3 mV            0.1733 UI
Sparse 1.3, trapezoidal, 4 ps    146.2 mV            0.1713 UI           141.0 mV            0.1713 UI
===============================  ==================  ==================  ==================  ==================

The 2 ps step moves the fast eye by 4.7 mV and the crossing spread by 0.87 ps against today's 4 ps
step over the same bits, which is the error of the 4 ps step itself. The clock edges of the two
runs are 0.84 ps apart and the summer outputs at their clocks up to 7.4 mV. Gear at 2 ps keeps the
clock edges of trapezoidal 2 ps within 0.02 ps, but its summer outputs at their clocks are 6.8 mV
away.

The block decks were run in a fast ``--codes-only`` run with Sparse 1.3 in the offset and threshold
gain decks, and its 8 offset and 8 gain decks were then run again with KLU, as today, and with KLU
and a ``.nodeset`` that starts every slicer latch decided (qp at 0 and qn at vdd). The offset deck
of search step 3 was also run with KLU and ``.options noopiter`` and with ``.options gminsteps=10``.

============================  ==================  ================  ======================  =====================
Fast block decks              Offset decks run    Gain decks run    Offset operating point  Gain operating point
                              to their end        to their end      (mean CPU, iterations)  (mean CPU, iterations)
============================  ==================  ================  ======================  =====================
KLU (today)                   7 of 8              8 of 8            8.2 s, 679              1.1 s, 692
KLU, ``noopiter``             step 3 failed       not run
KLU, ``gminsteps=10``         step 3 failed       not run
KLU, latch ``.nodeset``       8 of 8              7 of 8            7.9 s, 597              1.0 s, 613
Sparse 1.3                    8 of 8              8 of 8            11.3 s, 857             0.9 s, 754
============================  ==================  ================  ======================  =====================

Without an operating point, the step 3 deck spent 46 s and 4,905 iterations in dynamic gmin, true
gmin and source stepping and the transient operating point, all of which failed. ``noopiter`` only
saves the 100 plain Newton iterations, and the fixed gmin ladder failed as well. The ``.nodeset``
found the step 3 operating point but lost the one of gain step 1. With Sparse 1.3 the transients
of both kinds took as many iterations and as much CPU time as with KLU (23.5 s and 1.2 to 1.7 s a
deck), so the solver adds about 3 s of operating point to each offset deck and nothing to a gain
deck. The block parameters and codes of the run equal those of an earlier fast run that took KLU for
every deck but step 3, except for summer offsets that differ by less than 1 nV.

The pulse deck found its operating point with KLU at fast, but at typical only by source stepping
after both gmin methods had failed, and at fast in the earlier whole-lane run at 4 ps not at all.

=======================  ======================  =====================  ======================
Pulse deck               Operating point         Transient              Total
=======================  ======================  =====================  ======================
Fast, KLU                11.6 s, 1,106 it.       243 s, 20,407 it.      255 s
Fast, Sparse 1.3         13.0 s, 875 it.         251 s, 20,176 it.      264 s
Typical, KLU             42.7 s, 3,304 it.       271 s, 19,037 it.      314 s
Typical, Sparse 1.3      5.9 s, 621 it.          296 s, 19,071 it.      302 s
=======================  ======================  =====================  ======================

The cost at typical and the cost of each lane setting on a common load come from short lane runs,
``--short 3e-9`` at typical and ``--short 2e-9`` at fast after a ``--codes-only`` run at each
corner, three at a time. The typical ``--codes-only`` run with today's settings ran every deck to
its end.

=================================  ===========  ==========  =============  ===============  ========
Lane deck (first part)             Time points  Iterations  Transient CPU  Operating point  CPU a UI
=================================  ===========  ==========  =============  ===============  ========
Typical, 3 ns, KLU, 4 ps (today)   763          3,366       136 s          15.6 s           4.54 s
Typical, 3 ns, Sparse 1.3, 4 ps    763          3,366       166 s          40.4 s           5.55 s
Typical, 3 ns, KLU, 2 ps           1,512        5,604       208 s          19.6 s           6.94 s
Fast, 2 ns, KLU, 4 ps (today)      513          2,759       112 s          21.8 s           5.59 s
Fast, 2 ns, Sparse 1.3, 4 ps       513          2,765       136 s          70.9 s           6.81 s
Fast, 2 ns, KLU, 2 ps              1,012        3,827       163 s          24.8 s           8.17 s
=================================  ===========  ==========  =============  ===============  ========

The typical 2 ps run was started after the other two. On the lane deck Sparse 1.3 costs 22% more
a Newton iteration than KLU and 25 to 50 s more operating point. At typical its waveforms over the
first 3 ns equal those of KLU within 1 uV, and the 2 ps step moves the summer outputs at their clocks
by up to 7.8 mV and the clock edges by 0.41 ps. The typical offset deck of search step 3 took 28.6 s
with KLU (8.0 s operating point) and 27.7 s with Sparse 1.3 (9.4 s).

From these trials Sparse 1.3 at 4 ps was first taken for the fast lane, at the lowest cost, and for
the block decks at every corner. Taken at every corner, Sparse 1.3 would cost the typical lane 22%
more transient time and about 25 s more operating point (5.55 against 4.54 s a UI over the first
3 ns). The first clean-clone run with those settings, on the redrawn threshold DAC, stalled the fast
lane again with Sparse 1.3 at 4 ps, at 7.91 of 19.16 ns ("timestep too small", reported at iref).
So the fast lane takes gear integration and a 2 ps step with KLU, the setting with which every fast
deck that stalled has run to its end, the two code sets above among them (1,452 s, 7.58 s a UI). On the
stalling codes it moved the fast eye by 0.6 mV over the first 13.45 ns and the crossing spread by
0.2 ps against the 4 ps runs, and the whole lane's eye by 1.3 mV against Sparse 1.3 at 4 ps. The settings are a fixed rule of the corner and the deck kind.
With them, single-bench runs (``signoff sim signoff/rx.toml lane --at wire=1``) on the redrawn DAC ran
the typical, slow and fast lanes once to their ends, at 4.06, 3.62 and 6.5 CPU s a UI; the fast one
took 9,592 time points and 38,794 iterations. The 4 ps step at fast stays out of reach until the
slicers' regeneration inside one step is dealt with.

=========================  ==================================  ============================================
Deck                       Setting                             Reason
=========================  ==================================  ============================================
Lane                       KLU, gear at 2 ps at fast,          The only setting tried that every stalled
                           trapezoidal at 4 ps elsewhere       fast deck finished with; a third cheaper
                                                               at the other corners
Pulse, offset and          Sparse 1.3 at every corner,         Every operating point found by dynamic gmin
threshold gain             trapezoidal, 4 ps                   stepping, where KLU lost or nearly lost them
Interpolator law           KLU, trapezoidal, 3 ps (unchanged)  Holds no latch and never failed
(``pi`` and ``law``)
=========================  ==================================  ============================================

A trapezoidal 2 ps step at fast also finished both code sets. It moves the fast eye by 4.7 mV and
the crossing spread by 0.87 ps against the 4 ps runs, and taken at every corner it would cost the
typical lane 66% more iterations (6.94 against 4.54 s a UI). A step between 2 and 3 ps was not
tried.
