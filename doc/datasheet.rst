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
CTLE current (mA)                     1.00      1.00      1.03      bench/ctle_ac.sp
CTLE DC gain (dB)                     -5.19     -5.41     -5.04     bench/ctle_ac.sp
CTLE peaking at 5 GHz, code 2 (dB)    7.23      7.79      6.07      bench/ctle_ac.sp
Summer current, data (mA)             1.45      1.07      1.85      bench/summer_tb.sp
Summer tap LSB, h2 and h3 (mV)        1.90      2.29      1.54      bench/summer_tb.sp
Slicer clock to Q at 10 mV (ps)       31.1      42.2      24.1      bench/slicer_tb.sp
Mux clock to out, td (ps)             59.6      81.2      46.1      bench/lamux_tb.sp
Mux select to out (ps)                26.0      35.3      20.5      bench/lamux_tb.sp
Interpolator INL (degrees)            4.28      3.70      7.41      bench/pi.sp
Interpolator steps not positive       0         0         0         bench/pi.sp
Data to edge spacing (degrees)        90.3-91.5 90.9-92.2 90.3-91.7 bench/pi.sp
Interpolator output swing (mVppd)     424       317       454       bench/pi.sp
Six demultiplexers (uA)               244       233       269       bench/demux_tb.sp
====================================  ========  ========  ========  ==================================

The slow-corner mux misses its 70 ps budget for td and its 25 ps budget for select to out, which
leaves 19 ps of setup in the tap-1 loop against the 30 ps planned.
