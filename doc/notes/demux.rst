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

Timing
------

The crossing bench (``bench/crossing.sp``, with ``bench/crossing_post.py``) runs rx_clkdiv and the six
demultiplexers as in the lane, with each input changing a mux delay after its own clock through
200 ohm. It measures setup and hold wherever a bit passes from one clock to another: the input latch
t1 against the path's sampling clock, p0 and p1 against ck2, and the ck4 latches against ck4. A
latch closes when the later of its clock and its local complement turns its gate off, so setup is
taken to the earlier crossing and hold from the later one. The handoffs between latches on one
clock pair (t2 to t3 on the even paths, p0 to p2, h to m) are master to slave transfers with one
latch delay of hold, as inside any flip-flop, and are not reported. Every word is checked against
the planned order, in which slot j holds bit j of every path.

=====================  ==========  ==========  ==========  ==========
Figure (ps)            slow        slow        fast        fast
                       wire 1      wire 2      wire 1      wire 2
=====================  ==========  ==========  ==========  ==========
retime setup           82.0        82.0        122.1       122.1
retime hold            67.9        67.9        27.9        27.9
ck2 setup              102.6       101.6       103.3       104.4
ck2 hold               73.9        58.9        86.6        82.8
ck4 setup              82.0        75.1        93.5        91.6
ck4 hold               206.4       211.9       203.4       206.5
order errors (bits)    0           0           0           0
word delay after ck4   57.6        65.4        31.5        35.3
latency                1111        1129        1063        1071
=====================  ==========  ==========  ==========  ==========

These are schematic figures from ``signoff sim signoff/rx.toml crossing`` at each corner, with
342 to 354 bits compared in each run. At the fast corner at 125 C and 0.665 V the least setup
was 82.0 ps and the least hold 67.9 ps, with no order error, at both wire loads. The bench takes the
slow mux delay there, because it sets the delay from the supply. At the slow corner at -40 C with
wire 1 the least setup was 82.0 ps and the least hold 67.9 ps, with no order error. The typical
corner was not run.

The bench's mux delay is 70 ps at slow and 30 ps at fast, while the mux bench measured 81.2 ps and
46.1 ps. The slow setup of the two edge paths in the lane is therefore about 11 ps less than the
bench reports, and the fast hold of the data paths about 16 ps more. The error paths take the error
slicers' outputs directly, and the slicer bench gave 24.1 ps of clock to Q at fast with 10 mV of
input, so their fast hold in the lane is about 6 ps less than the bench reports, or less still
with a larger input.

Lane
----

The slow lane with doubled wire loads (``signoff run``, bench lane, transistors) compared 144 bits
with no data or edge error, where the first cell lost 19 edge bits. Its eye was 191 mV high and
its crossing spread 0.113 UI.
