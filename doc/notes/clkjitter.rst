Clock-path random jitter
========================

ngspice's devices are silent in transient, so the random jitter of the sampling clocks is taken from
a noise analysis. At a crossing, a noise voltage v on a node moves the instant at which that node
passes its switching level by v over the node's slew. The clock-path bench, ``bench/clkjitter.sp``,
measures both for every stage of the four sampling clocks (``ckd``, ``ckdb``, ``cke``, ``ckeb``) at
codes 0 and 8, and ``bench/clkjitter_post.py`` divides one by the other.

Bench
-----

The deck is the pi bench's circuit with static codes: the bench I/Q clocks at 5 GHz through 50 ohm
per side, rx_bias, rx_pi with the code held on its 32 bits through 1k, both rx_clkbuf, and 40 fF on
each clock output. Code 0 puts all 16 cells of each slice on one axis. Code 8 puts half of them on the
next axis and is the middle of the first quadrant. Each code runs once with a transient (1.2 ns, 2 ps
largest step) for the slews, and once more with a noise analysis at every node of the four paths.

The noise analyses share one operating point. Every clock source sits at its common mode at time 0,
so the interpolator's inputs are balanced, and both outputs of each slice sit at the same level. Each
clock buffer's first inverter sits at the trip point of its replica, because its input is coupled
onto the replica's node through 20k.

Stages
------

The chain has a large gain at DC, so the output noise of a late node holds the noise of every earlier
stage, amplified by the linearised chain. Dividing that by the late node's slew would count the
early noise again, with a gain that a real edge never sees. Each stage is therefore referred on its
own. ngspice gives each device's share of a node's noise density, and each stage takes only the
shares of its own devices, at its own output, over the slew of that output at the edge that makes the
rising sampling clock. The stages of one clock are then summed in quadrature, because their devices
are independent.

=========  ==================================  =======================================  =======
Stage      Node (``ckd`` path)                 Own devices                              Edge
=========  ==================================  =======================================  =======
input      ``xbufd.xp``, first inverter input  rx_pi, rx_bias, ``Ntrip*``, ``Rbp/Rbn``  rising
inverter1  ``xbufd.yp``                        ``N1*``                                  falling
inverter2  ``xbufd.zp``                        ``N2*`` and the cross coupling ``Nx*``   rising
inverter3  ``xbufd.wp``                        ``N3*``                                  falling
output     ``ckd``                             ``N4*``                                  rising
=========  ==================================  =======================================  =======

The ``ckdb`` path takes the ``n`` nodes of the same buffer and the edge clocks take those of
``xbufe``. The shares of both halves of a buffer's stage count at that stage's node, so the noise of
``zn`` that the cross coupling carries onto ``zp`` is in inverter2. The interpolator's share is the
node's total less every listed buffer device and bench resistor, so it holds rx_bias too. The bench resistors (the 50 ohm
clock sources, the code drivers and the bias stand-ins) stand for the clock source and the logic, and
are printed as ``worst_source_ps`` but left out of the sum.

The slew is the slope at the half-swing level of each node, from a cubic through the two samples on
either side of each crossing, averaged over the edges after 0.6 ns. The post fails if the edges differ
by more than 10%.

Note that ngspice 45 prints wrong integrated totals for some OSDI devices in the ``noise2`` plot (the
trip replica's total is 11 times the sum of its own sources). The densities of the ``noise1`` plot
agree with their sources, and the post integrates those.

Bandwidth
---------

The densities are integrated from 10 MHz to 1 THz. Every edge samples the noise voltage at one
instant, so the variance of one edge is the whole integral of the density, and noise far above the
clock rate counts as much as noise below it. The top is set well past every stage's roll-off. The post
estimates what lies beyond 1 THz from the density there, assuming it falls as 1/f^2, and fails if that
is more than 5% of a stage's power (1.7% at most at typical, at inverter2). The bottom leaves out
wander that moves every edge of many clock periods alike, which the model does not treat as random
jitter. The decade from 10 to 100 MHz holds less than 2.5% of any stage's power at typical, so moving
the bottom changes the figure little.

Because the chain is linearised at a point, the integral over the whole band is an upper bound for the
inverters. Their outputs sit at a rail between edges and only gather noise during an edge of 10 to
30 ps, while the first inverter's own density at ``yp`` is flat to a few hundred MHz, so at the
operating point it gathers noise over a far longer time. The analysis also holds
inverter3 and the output inverter away from their crossings (``wp`` at 0.39 V and ``ckd`` at 0.08 V at
typical), because the replica matches the first inverter and not the later ones. Their own shares are
small (0.03 ps and 0.01 ps) next to the interpolator and the first inverter.

Results
-------

The figures below are from ``signoff sim signoff/rx.toml clkjitter`` on the schematic, one run at each
corner, and each is the worst of the four clocks in ps rms. The run costs 45 to 60 CPU seconds.

=========================  =======  =====  =====
Figure                     typical  slow   fast
=========================  =======  =====  =====
rms_ps, code 8             0.501    0.695  0.398
code 0, worst clock        0.406    0.688  0.269
data_ps                    0.500    0.695  0.398
edge_ps                    0.501    0.695  0.398
interpolator               0.328    0.405  0.285
input bias network         0.151    0.217  0.119
inverter1                  0.343    0.515  0.249
inverter2                  0.037    0.064  0.023
inverter3                  0.028    0.039  0.021
output                     0.009    0.017  0.005
bench sources, not summed  0.036    0.032  0.041
=========================  =======  =====  =====

The clock path misses the 0.3 ps rms that the architecture sets (Clocks and interpolator) at every
corner. At code 8 the first inverter's
input slews at 3.3 mV/ps against 4.3 mV/ps at code 0 at typical, with the same 1.2 mV rms of noise on
it, which is why the middle of a quadrant is worse. Of the noise power at that input, the largest
shares at typical are the bias resistor ``Rbp`` (16%), the interpolator's tail bias diode ``Ndiode``
and its feed ``Nfeed`` (15% and 14%), the input buffer pairs (15%), the mixer pairs (12%) and the
mixer and buffer loads (9% each). The first inverter's own devices give 6.4 mV rms at ``yp`` against a
slew of 19 to 21 mV/ps.

The model takes the worst figure as ``jitter_s`` of the block parameters (``bench/blocks.py``), and
applies it to every sampling edge.
