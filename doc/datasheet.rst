tinyedge-receiver datasheet
===========================

tinyedge-receiver is a 10 Gb/s NRZ receiver lane for chip-to-chip links over FR4 traces, on the ASAP7
predictive FinFET kit at 0.7 V. The pads are terminated at 100 ohm differential to a common mode set by
a replica of the CTLE pair. One source-degenerated CTLE stage feeds four current-mode summers, two for
the even and odd data paths and two for the edge paths at 90 and 270 degrees. Data tap 1 is unrolled
into two StrongARM slicers per path whose thresholds sit at plus and minus the first post-cursor, and a
look-ahead mux picks one with the previous decision. Taps 2 and 3 are fed back as currents from the
mux output and its retimed copy. The edge summers carry their own taps on d(n-1) and d(n-2), and the tap
on d(n) is unrolled into the X+ and X- edge slicers. That tap is derived from the other two so that one
reference transition never moves, which leaves the CDR's lock point in place while the other
transitions are moved onto it. A phase interpolator with 64 codes a period makes the data and edge
clocks from quadrature clocks at 5 GHz, and six 1:4 demultiplexers deliver 24 bits at 1.25 GHz.

The design follows K.-L. J. Wong, E.-H. Chen and C.-K. K. Yang, "Edge and Data Adaptive
Equalization of Serial-Link Transceivers", IEEE Journal of Solid-State Circuits, vol. 43, no. 9,
September 2008.

Changes from the published design
---------------------------------

=============================  ==============================  =====================================================
Item                           Published                       This design, and why
=============================  ==============================  =====================================================
Process                        0.18 um CMOS, CML               ASAP7 FinFET models, for a current processor or switch
                                                               I/O macro
Supply                         1.8 V class                     0.7 V, the FinFET core supply, so every block is
                                                               budgeted for headroom
Rate                           3.6 Gb/s                        10 Gb/s, half-rate with a 5 GHz interpolated clock
CTLE                           none                            one source-degenerated stage, because a 14 dB channel
                                                               leaves more ISI than three taps remove
Adaptation                     off-chip, from stored samples   on-chip logic (sign-sign LMS for the data taps and
                                                               levels, constrained LMS for the edge taps); not built
                                                               yet
Threshold DACs                 7-bit                           signed 8-bit at 2 mV, for the error level and the
                                                               offsets at 4 sigma
=============================  ==============================  =====================================================

The published receiver draws 14.87 mW at 3.6 Gb/s with its eye monitor, of which the edge
equalization takes about 3 mW (Section IV-B). It reduces edge ISI at the CDR input by 20 to 30% and
the recovered-clock jitter from 31.1 to 28.9 ps peak to peak (Section IV-B), on test channels of 8.5,
16.5 and 24 dB at about 2 GHz.

Block results
-------------

Every figure below is from the schematic: an ngspice run of the transistor netlist with the kit's
BSIM-CMG models, estimated wire loads and junction areas. The deck named in each row made it.

====================================  ========  ========  ========  ==================================
Figure                                typical   slow      fast      deck
====================================  ========  ========  ========  ==================================
Return loss, 100 MHz to 5 GHz (dB)    15.80     13.95     16.07     bench/term.sp
Headroom, worse temperature end (mV)  11.05     5.91      1.72      bench/headroom.sp
CTLE current (mA)                     1.00      1.00      1.03      bench/ctle_ac.sp
CTLE DC gain (dB)                     -5.19     -5.41     -5.04     bench/ctle_ac.sp
CTLE peaking at 5 GHz, code 2 (dB)    7.23      7.79      6.07      bench/ctle_ac.sp
Summer current, data (mA)             1.41      1.07      1.85      bench/summer_tb.sp
Summer tap LSB, h2 and h3 (mV)        1.88      2.29      1.54      bench/summer_tb.sp
Slicer clock to Q at 10 mV (ps)       31.1      42.2      24.1      bench/slicer_tb.sp
Mux clock to out, td (ps)             59.6      81.2      46.1      bench/lamux_tb.sp
Mux select to out (ps)                26.0      35.3      20.5      bench/lamux_tb.sp
Interpolator INL (degrees)            4.26      3.70      7.40      bench/pi.sp
Interpolator steps not positive       0         0         0         bench/pi.sp
Data to edge spacing (degrees)        90.3-91.5 90.9-92.2 90.3-91.7 bench/pi.sp
Interpolator output swing (mVppd)     424       317       454       bench/pi.sp
Six demultiplexers (uA)               244       233       269       bench/demux_tb.sp
====================================  ========  ========  ========  ==================================

The summer's slow and fast figures were taken before its main pair moved from slvt to lvt for
headroom, and its typical figures after. The slow-corner mux misses its 70 ps budget for td and its 25 ps budget for select to out, which
leaves 19 ps of setup in the tap-1 loop against the 30 ps planned.

Lane results
------------

The whole lane carries PRBS7 from the bench transmitter through the 14 dB channel to the demultiplexer
outputs, with every block of the data path and the clock path as transistors and the named mismatch
seed (delvtrand of 10 mV sigma on one device of every input pair). Its codes come from transistor runs
of the same corner in the same command: the interpolator code at the widest data eye of the fitted
pulse response, h2 and h3 from the data pulse, the slicer thresholds from each slicer's measured
offset plus the first post-cursor or the error level, g2 and g3 from the edge pulse, and g1 from them
by the constraint of the reference transition (rho_1, rho_2) = (+1, +1). The logic and the model do not
exist yet, so no code was trained. These are schematic figures from ``signoff run`` (bench lane), each
over 152 compared bits, the alignment bits included.

=====================================  ===========  ========  ========  ========  =============
Figure                                 limit        typical   slow      fast      slow, 2x wire
=====================================  ===========  ========  ========  ========  =============
PRBS7 bit errors (data and edge)       0            0         0         0         19
Data eye height (mV)                   at least 50  186       212       142       210
Crossing spread (UI)                   at most 0.2  0.122     0.119     0.149     0.120
Energy (pJ/bit)                        at most 3.0  0.71      0.55      0.89      0.56
Codes at full scale                    0            0         0         0         0
Interpolator code                                   58        53        63        52
Main cursor p0 at the summer (mV)                   114       131       89        131
=====================================  ===========  ========  ========  ========  =============

The lane's codes at typical were h2 = h3 = 3, g2 = 3 and g3 = 2, data tap-1 thresholds of 5 and -3
(even path) and 9 and 2 (odd path), and error levels of 64 and 48, none at full scale. Every data bit and every edge bit between two equal data bits matched what was sent, except at slow
with doubled wire loads, where the edge-270 path's demultiplexed bits stay at one after start-up and
19 edge bits mismatch. Its data bits are error-free there. The cause has not been found yet.
