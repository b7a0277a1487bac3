Design notes
============

Each failure met while designing the lane, with its cause and fix.

Lane and simulation
-------------------

Lane ports lost past about 95 nodes
   The lane hierarchy first took every register bit as a port, 198 in all. With any ``.param`` in
   the deck, ngspice mapped the ports of so long a subcircuit wrongly, and the lane's ``vdd`` came
   out as a floating node named ``{vdd}``. The register bits are now global nets (``reg_*``) that
   the deck drives, so the lane has 35 ports.

Behavioural demultiplexer dropped every other bit
   The first stand-in sampled the 5 Gb/s path with one flip-flop on ck2, which runs at half that
   rate. It now takes both edges of ck2. The odd path's first stage still changed on the same
   edges of the data clock that move ck2, so even and odd bits swapped places in a word. This is
   the alignment hazard of the edge and odd paths, which rx_demux must close at the transistor
   level.

Behavioural stand-ins inverted the signal
   Current sources drawn from vdd into the load raised the output with the input, so the summer and
   CTLE stand-ins inverted. The tap gain run caught it by the sign of a tap at full scale. The
   sources now draw from the output node.

Channel
-------

Per-section loss networks cost too much in transient
   One skin and dielectric network on every 3.9 ps section made 26,000 elements and 25 ms a time
   point. One loss network per 30 ps section of twelve 2.5 ps LC cells keeps R and G within 4%
   of the model with 5,200 elements and 2.4 ms a time point.

Coarse LC cells were too dispersive
   Cells of 3.9 ps moved p(-1) by 2.6% and p1 by 1.4% of the main cursor against the analytic S21.
   Cells of 2.5 ps leave at most 1.6%.

Fixed branch corners fitted poorly
   Four R-L pairs at evenly spaced corners missed R by 10 to 15% and the loss at 5 GHz by 1 dB.
   The corners are now fitted by least squares.

ac lin 2 returns one point
   ngspice returned a single point for a two-point linear sweep. The sweep takes three points and
   keeps the ends.

The analytic S21 overflowed
   cosh of the long lossy line overflows above about 100 GHz and Z0 divides by zero at DC. The
   transfer is set to zero above 80 GHz, where the loss exceeds 100 dB, and evaluated at 1 Hz in
   place of DC.

Front end
---------

No CTLE headroom window at ss and 125 C
   With the CTLE outputs 140 mV below vdd, the pair margin at the top of the swing plus the tail
   margin at the bottom came to -23 mV, so no VCM fitted. The load drop is now about 110 mV, the
   pair runs in weak inversion (256 fins), and the DC gain is -5.2 dB.

Bias currents up to 16% high at fast and 125 C
   DIBL in single 20 nm mirror devices at unequal drain voltages moved the ratios. Every mirror
   device in rx_bias is now a stack of two, within -3 to +5%.

Replica VCM moved the wrong way with rfac
   A fixed current through a resistor offset raised VCM at slow, where the pair's limit falls. The
   replica now takes half a replica drain voltage, a resistor ratio, above an input device at the
   pair's current density.

False operating point with no error
   At fast and -40 C ngspice returned sources near 6e20 V and zero current without an error. The
   headroom deck checks the pad levels, the CTLE current and the rails before it prints its figure.

A control-language string test took the else branch
   ``if $polarity eq positive`` silently took the else branch, so both polarities ran the same.
   The pad-level check caught it, and the deck loops over numbers.

Analysis vectors vanish after the next analysis
   ``let`` vectors belong to one analysis, so a running worst was lost at the next ``op``. Running
   results are kept in ``set`` variables.
