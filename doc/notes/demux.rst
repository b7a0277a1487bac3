Demultiplexer design notes
==========================

Each of the six rx_demux cells takes one path's mux output and delivers four bits at 1.25 GHz. The
path's own sampling clock closes the first latch (t1), and a latch that opens on ckdb (t3) hands the
bit on, so all six streams change together one latch delay after ckdb. Three latches on ck2 and ten
on ck4 then form the word, with no delay chain in any clock. Every latch is a transmission-gate latch
with clocked feedback, so no storage node floats when a clock stops. The cell has 134 FinFETs, the
six 804, against 888 before.

Failures met and mended
-----------------------

Edge-270 sampler stopped at slow with doubled wire loads
   The first cell sampled ck2 on each path's own clock and delayed that clock through ten 1-fin
   inverters, mostly wire load, to place the first stage. At slow with doubled wire loads the chain
   grew from 117 to 152 ps while ck2 moved only from 52 to 65 ps after ckd, so the edge-270 sampler
   closed inside ck2's edge and read the same level on both edges. The C2MOS stages behind it floated
   at mid-rail, and 19 edge bits mismatched in the lane. The delay chain and the ck2 sampler are
   gone. Each path is retimed into the data clock first, and every later stage runs from ck2 and
   ck4 of the data divider.

Mid-rail nodes at the logic inputs
   The C2MOS stages had no keepers, so a stopped or late clock, or start-up before the divider ran,
   left nodes near 0.5 V at the logic inputs. Every latch now has clocked feedback.

ck4 stage sampled a latch as it reopened
   The first version of the new cell took the older bit of each pair straight from p0, which is
   transparent while ck2 is high. p0 reopens on the rising edge of ck2, which is where ck4 samples, so
   the ck4 latches saw 5 ps of hold (crossing bench, typical). p2, transparent while ck2 is low,
   now carries p0's bit across that edge.

Even paths retimed by one phase came out late
   To save a latch, the even paths were first retimed by two latches that were both transparent
   while ckdb was high. Their output then followed ckdb by two latch delays, or the late edge-90
   input by the same, and reached ckd + 192 ps at slow with doubled wire loads, 60 ps before ck2.
   The ck4 latches, fed from the slower feedback node, saw 22 ps of setup and five edge-90 bits
   landed in the wrong word (crossing bench). The even paths now use a ckd flop (t1, t2) followed by
   the ckdb latch (t3), the odd paths' t1 and t2 are both transparent while ckd is high, and the ck4
   latches take the forward node. At slow with doubled wire loads all six streams then change at
   ckd + 137 to 151 ps, and ck2 at ckd + 52 to 61 ps.

An input buffer slipped edge 270 by a slot
   To give the error paths their hold (see below), two 1-fin lvt inverters were placed between d
   and t1 of every path. At fast the least hold rose from 13.4 to 23.8 ps with wire 1 and from 14.8
   to 27.8 ps with wire 2, but at slow edge 270 came out one slot late, with 21 and 32 order errors
   at wire 1 and 2, while t1 still showed 55.7 and 48.9 ps of setup. On the odd paths t1 and t2
   are transparent together while ckd is high and close on the same edge, so a bit must cross both
   before ckd falls, and the buffer's 26 to 33 ps at slow left too little for t1's own delay. The
   buffer was moved out of rx_demux onto the error paths alone (rx_holdbuf). The bench now also takes
   the odd paths' setup at t2's input, where the cell has 55.2 and 49.0 ps at slow.

Crossing waves with repeated times
   The error slicers' reset edges make ngspice cut its time step below 1e-20 s at two to six
   instants a run. With the ten digits that the start-up file sets, ``wrdata`` printed those points
   with equal times, and ``crossing_post.py`` refused the file. The deck sets ``numdgt`` to 16.

Timing
------

The crossing bench (``bench/crossing.sp``, with ``bench/crossing_post.py``) runs rx_clkdiv and the six
demultiplexers as in the lane. The data and edge inputs change a mux delay after their own clock
through 200 ohm. The error inputs come from two rx_slicer instances clocked on ckd and ckdb, each
fed 340 mVppd against a zero threshold through 200 ohm, so they resolve as fast as the error slicers
can in the lane. The bench measures setup and hold wherever a bit passes from one clock to another:
the input latch t1 against the path's sampling clock, t2 of the odd paths against the falling edge
of ckd, p0 and p1 against ck2, the ck4 latches against ck4, and the logic's capture against the
falling edge of ck4. A latch closes when the later of its clock and its local complement turns its
gate off, so setup is taken to the earlier crossing and hold from the later one. On the odd paths t1
and t2 are transparent together, so t2 closes on the same edge as t1 and a bit must cross both. The
other handoffs between latches on one clock pair (t1 to t2 and t2 to t3 on the even paths, t2 to t3
on the odd ones, p0 to p2, h to m) are master to slave transfers with one latch delay of hold, as
inside any flip-flop, and are not reported. Every word is read at the falling crossing of ck4 and
checked against the planned order, in which slot j holds bit j of every path.

=====================  ==========  ==========  ==========  ==========
Figure (ps)            slow        slow        fast        fast
                       wire 1      wire 2      wire 1      wire 2
=====================  ==========  ==========  ==========  ==========
retime setup           55.2        49.0        79.5        75.6
retime hold            43.2        51.2        23.8        27.7
ck2 setup              102.6       101.7       103.3       104.4
ck2 hold               73.9        59.0        86.6        82.8
ck4 setup              82.0        75.1        93.5        91.6
ck4 hold               206.5       211.9       203.4       206.6
capture setup          335.9       326.4       366.1       361.9
capture hold           461.0       470.9       430.8       435.0
order errors (bits)    0           0           0           0
word delay after ck4   57.6        65.4        31.5        35.3
latency                1111        1129        1063        1072
=====================  ==========  ==========  ==========  ==========

These are schematic figures from ``signoff sim signoff/rx.toml crossing`` at each corner, with
342 to 354 bits compared in each run, on the error paths with rx_holdbuf as in the lane. The least
retime setup is at t2 of the odd paths (edge 270 at slow), and the least retime hold at t1 of the
two error paths. The earlier bench launched the error streams at the mux delay and took the odd
paths' setup at t1 alone. It gave 82.0 ps of setup at slow and 27.9 ps of hold at fast, and at the
fast corner at 125 C and 0.665 V, and at the slow corner at -40 C with wire 1, 82.0 ps of setup and
67.9 ps of hold with no order error. The crossed cases have not been run with the present bench.

The bench's mux delay is 70 ps at slow and 30 ps at fast, while the mux bench measured 81.2 ps and
46.1 ps. The slow setup of the two edge paths in the lane is therefore about 11 ps less than the
bench reports, and the fast hold of the data paths about 16 ps more. The error slicers change
13.5 ps after their clock at fast and 23.8 ps at slow with the bench's input. A smaller input makes
them later, which costs setup, and at slow their clock to Q at 10 mV is 33.9 ps (slicer bench),
still inside the 70 ps of the data streams.

Error path hold
---------------

The error slicers drive their demultiplexers from their SR latches, with no hold latch behind them
as in rx_lamux, so an error bit changes one slicer delay after the edge that closes t1. Straight
from the slicers, the error paths' t1 had 13.4 ps of hold at fast with wire 1 and 14.8 ps with
wire 2, against the 20 ps of ``demux_hold``. A delay inside rx_demux reaches every path and costs
the edge-270 setup at slow (see above), so the delay sits on the error paths alone: rx_holdbuf, two
1-fin lvt inverters, between each error slicer and its demultiplexer in rx_lane. The crossing deck
carries the same cell, and the table above is taken with it.

Capture into the logic
----------------------

rx_deser2 takes every word on the falling edge of ck4, half a period from the output change. The
bench measures every change of q0 to q3 against the falling crossing of ck4 at vdd/2 on the net
that the logic's clock inputs load, and the outputs keep at least 326.4 ps of setup (slow, wire 2)
and 430.8 ps of hold (fast, wire 1) there. These two figures set the input delays of the logic's
timing constraints. A clock tree in the logic delays its capture edge, which adds the tree's
insertion delay to the setup and takes it from the hold.

Lane
----

The slow lane with doubled wire loads (``signoff run``, bench lane, transistors) compared 144 bits
with no data or edge error, where the first cell lost 19 edge bits. Its eye was 191 mV high and
its crossing spread 0.113 UI.
