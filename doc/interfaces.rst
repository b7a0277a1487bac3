Block interfaces
================

Every analog block is one subcircuit in ``analog/NAME.sp`` on a 0.7 V supply (``vdd``, ``vss``).
The levels below are what each block must accept at its inputs and deliver at its outputs, at every
corner, with its real next stage as the load.

Netlist rules
-------------

Every FinFET is ``N<name> d g s b <type> l=20n nfin=<n>`` with junction geometry from its fin count::

    asej={n*fin_area} adej={n*fin_area} psej={n*fin_perim+end_perim} pdej={n*fin_perim+end_perim}

where ``n`` is the device's fin count written as a number and the three params come from
``analog/junction.sp``. Bulks go to ``vss`` (NMOS) and ``vdd`` (PMOS). Every internal net of a
subcircuit carries ``C<n> net vss {0.15f*wire}``. Resistors are ``{R*rfac}`` and capacitors
``{C*cfac}``. No ideal source, switch, controlled source or behavioural element sits inside a block.

Signal levels
-------------

=========================  ================  ============================================================================
Net                        Driven by         Level
=========================  ================  ============================================================================
padp, padn                 channel           common mode ``vcm`` (0.39 to 0.47 V), at most +-150 mV each
vcm                        rx_bias           replica of the CTLE pair, decoupled by 5 pF
CTLE outp, outn            rx_ctle           common mode about vdd - 110 mV
summer outp, outn          rx_sum_*          common mode about vdd - 155 mV from a main-pair replica, linear to 340 mVppd
refp, refn                 rx_thdac          summer output common mode +-20 mV, refp - refn = threshold
slicer qp, qn              rx_slicer         CMOS, complementary, held while the clock is low
dp/dn, r1p/r1n, r2p/r2n    rx_lamux          CMOS, complementary
PI dp/dn, ep/en            rx_pi             CML, at least 300 mVppd differential at slow
ck, ckb                    rx_clkbuf         CMOS rail to rail, 5 GHz, complementary
ck2, ck4, ck8              rx_clkdiv         CMOS, 2.5 GHz, 1.25 GHz and 625 MHz
ip, in, qp, qn             bench             5 GHz, 400 mVppd differential trapezoids with 20 ps edges about 0.45 V, from
                                             50 ohm per side
code bits                  logic (static)    0 or vdd
=========================  ================  ============================================================================

A positive decision is ``qp`` (and ``dp``) high. A slicer decides
``(inp - inn) - (refp - refn) > 0``.

Bias
----

Each ``ibias`` port is the gate and drain of a diode-connected NMOS inside its block, fed with a
current sourced by rx_bias from ``vdd``. Blocks of one kind share one bias net, and their equal
diodes split its current.

==========  ======================================  ==========
rx_bias     Feeds                                   Current
==========  ======================================  ==========
ibctle      rx_ctle                                 25 uA
ibsum       rx_sum_data x2, rx_sum_edge x2          100 uA
ibdac       rx_thdac x10                            250 uA
ibpi        rx_pi                                   25 uA
==========  ======================================  ==========

Codes
-----

Tap codes ``h2``, ``h3``, ``g2`` and ``g3`` are sign and magnitude: bit 5 set makes the tap
add ``h d(n-k)`` to the summer output, and clear makes it subtract, so a positive post-cursor is
cancelled with bit 5 clear. Bits 4 to 0 are the magnitude. Threshold codes ``t[7:0]`` are sign
and magnitude too, bit 7 set for a negative threshold, bits 6 to 0 in steps of 2 mV.

The interpolator code k (0 to 63) puts ``k mod 16`` cells on axis ``(k div 16 + 1) mod 4`` and
the rest on axis ``k div 16``. The axes are +I, +Q, -I, -Q in that order, and cell i is steered by
the Gray state ``c[2i+1:2i]``: 00 for +I, 01 for +Q, 11 for -I and 10 for -Q. The cells that move
first are the lowest numbered, so one code step moves one cell and toggles one bit. Q lags I by
90 degrees, so a larger code is a later clock. The edge slice sees I and Q rotated by 90 degrees
and runs 90 degrees (half a UI) after the data slice.

Clock phases
------------

=========  ===============================  ====================================================
Clock      Source                           Samples
=========  ===============================  ====================================================
ckd        data rx_clkbuf ck                even data bits: S+, S-, E of the even path
ckdb       data rx_clkbuf ckb               odd data bits
cke        edge rx_clkbuf ck                edges (n, n+1) for even n
ckeb       edge rx_clkbuf ckb               edges (n, n+1) for odd n
=========  ===============================  ====================================================

The StrongARM slicers evaluate while their clock is high.

Look-ahead taps
---------------

For data bit n on one path, the other path's decision d(n-1) selects S+ or S-. The summer taps take
d(n-2) from the path's own mux output and d(n-3) from the other path's r2. For edge (n, n+1), the
data decision d(n) of the same parity selects X+ or X-, g2 takes d(n-1) from the other data path's
mux, and g3 takes d(n-2) from the same data path's r1.

=============  ===========  ===========  ==============  =====================
Path           mux select   tap 2 input  tap 3 input     clock
=============  ===========  ===========  ==============  =====================
data even      odd d        even d       odd r2          ckd
data odd       even d       odd d        even r2         ckdb
edge 90        even d       odd d        even r1         cke
edge 270       odd d        even d       odd r1          ckeb
=============  ===========  ===========  ==============  =====================

Demultiplexers
--------------

Each rx_demux takes one path's decisions and delivers them four at a time, as CMOS levels that
change together shortly after the rising edge of ``ck4`` and stay for one ``ck4`` period. The input
is first caught on the path's own sampling clock and handed to a latch that opens on ``ckdb``, so
the six streams change together, clear of both edges of ``ck2``. The later stages run from ``ck2``
and ``ck4`` of rx_clkdiv. Every latch is static.

==========  ====================================================================================
Port        Connection
==========  ====================================================================================
d           the path's mux output (``dep``, ``dop``, ``xep``, ``xop``), or the error slicer's ``qp``
            through rx_holdbuf
ck, ckb     the path's sampling clock and its complement: ``ckd ckdb`` for even data, even error
            and edge 90, ``ckdb ckd`` for odd data, odd error and edge 270
ckd, ckdb   the data clock, from the data rx_clkbuf
ck2, ck4    rx_clkdiv
q0 to q3    the logic, q0 the oldest bit
==========  ====================================================================================

The error slicers have no hold latch behind them, so each reaches its demultiplexer through
rx_holdbuf (ports ``d q vdd vss``), two inverters that hold the bit back by about 12 ps at fast,
which keeps the first latch's hold at the error paths above 20 ps.

The edge demultiplexers are clocked by the data clock, not by ``cke`` or ``ckeb``. Edge 90 is caught
on the rising edge of ``ckd``, 150 ps after its own clock, and edge 270 on the rising edge of
``ckdb``, 150 ps after its own.

In one word, with d(m) the even data bit in q0, the 24 bits are:

=================  ==========  ============  ============  ============  ============
Path               Outputs     q0            q1            q2            q3
=================  ==========  ============  ============  ============  ============
data even          de0..de3    d(m)          d(m+2)        d(m+4)        d(m+6)
data odd           do0..do3    d(m+1)        d(m+3)        d(m+5)        d(m+7)
edge 90            xe0..xe3    x(m, m+1)     x(m+2, m+3)   x(m+4, m+5)   x(m+6, m+7)
edge 270           xo0..xo3    x(m+1, m+2)   x(m+3, m+4)   x(m+5, m+6)   x(m+7, m+8)
error even         ee0..ee3    e(m)          e(m+2)        e(m+4)        e(m+6)
error odd          eo0..eo3    e(m+1)        e(m+3)        e(m+5)        e(m+7)
=================  ==========  ============  ============  ============  ============

Here x(n, n+1) is the edge sample between data bits n and n+1, and e(n) the error slicer's decision
on bit n. The outputs of a word change at most 31.5 ps after the rising edge of ``ck4`` at fast and
65.4 ps at slow with doubled wire loads, and a bit reaches them at most 1.13 ns after the clock edge
that sampled it. The logic takes each word on the falling edge of ``ck4``, and at that edge every
output keeps at least 326.4 ps of setup and 430.8 ps of hold (crossing bench, slow and fast with
wire 1 and 2, schematic). The lane reads its words at the same edge, the falling crossing of
``ck4`` at vdd/2, and allows 1.4 ns of latency.

Logic
-----

The logic in ``rtl/`` (top ``rx_digital``) turns the demultiplexer words into data, clock and
threshold codes. Only ``rx_deser2`` runs on ``ck4``, and only on its falling edge, half a period from
the demultiplexers' output change. It pairs two consecutive demultiplexer outputs into one 48-bit
word, and every other module runs on ``ck8``, one word per cycle. Each word is
processed one cycle after it arrives, when the first bit of the next word is known. The
interpolator code moves on the second ``ck8`` edge after a word is taken from ``rx_deser2``, which is
3.5 words after the demultiplexers presented the word's older half.

======================================  ===  ========  ==========================================================
Port                                    Dir  Width     Meaning
======================================  ===  ========  ==========================================================
ck4                                     in   1         1.25 GHz from rx_clkdiv, demux taken on its falling edge
ck8                                     in   1         625 MHz word clock, rising with every other ck4 edge
rst_n                                   in   1         reset, active low
demux                                   in   24        ``demux[4p + j]`` is qj of path p (de, do, xe, xo, ee, eo)
addr, wdata, we                         in   6, 16, 1  register port, sampled on the rising edge of ck8
rdata                                   out  16        register read, one ck8 cycle after ``addr``
data                                    out  16        received bits, ``data[0]`` the oldest
pk                                      out  2         CTLE peaking code {pk1, pk0}
cal                                     out  1         summer main pairs off
he2, he3, ho2, ho3, ge2, ge3, go2, go3  out  6         tap codes, sign and magnitude
tspe, tsme, tee, tspo, tsmo, teo        out  8         data and error threshold codes, sign and magnitude
txpe, txme, txpo, txmo                  out  8         edge threshold codes, sign and magnitude
pi_cells                                out  32        interpolator cells ``c[31:0]``
locked                                  out  1         training done and the CDR in lock
======================================  ===  ========  ==========================================================

``rst_n`` is asserted asynchronously and released through two flops in each clock domain. Every
output is 0 during reset except ``pk`` (``10``), and stays known after the release, whatever the
demultiplexer and register inputs carried during reset. Codes and ``data`` change on the
rising edge of ``ck8``.

Word order
~~~~~~~~~~

``rx_deser2`` takes the demultiplexer outputs on every falling edge of ``ck4``. On the falling edge
where ``ck8`` is high, the word is closed with them as its newer half, and on the other falling edge
they are kept as the older half. ``ck8`` toggles on every rising edge of ``ck4``, so it is high at a
falling edge exactly when it was low at the one before. It enters the logic as data through a single
flop on the falling edge of ``ck4``, which holds that earlier level. In a word, bit i is d(m + i)
with i = 0 the oldest, and half h of the word (h = 0 older) fills bits 8h to 8h + 7:

===========  ======================  ==============================
Path         Output qj of half h     Word bit
===========  ======================  ==============================
data even    de_j                    ``data[8h + 2j]``
data odd     do_j                    ``data[8h + 2j + 1]``
edge 90      xe_j                    edge ``8h + 2j``
edge 270     xo_j                    edge ``8h + 2j + 1``
error even   ee_j                    error ``8h + 2j``
error odd    eo_j                    error ``8h + 2j + 1``
===========  ======================  ==============================

Edge bit i is x(m + i, m + i + 1) and error bit i is e(m + i). Bit 15 of ``data`` is the newest bit.

Training
~~~~~~~~

Training starts from reset when the enable bit is set, which is its reset value, and again on a
write of the restart bit. Each step has a budget in words of ``ck8``. A step ends early only when it
can show that it converged, and at the end of its budget a failed test stops the sequence in FAIL
with a status code. In FAIL every code holds inside its range and the CDR keeps running if it had
started.

==========  =====  ======  ===============================================================================
Step        Code   Words   Action and test at the end
==========  =====  ======  ===============================================================================
IDLE        0      -       training disabled, codes held, CDR stopped
OFFSET_CAL  1      1875    cal = 1, each threshold moves to its 50% point, fails if a code sits at +-127
TAP_SCALE   2      625     cal = 1, ge2 = go2 = +31, the four tap-1 thresholds at -127 and +127 by turns
                           of 16 words (all ones, then all zeros), X+ and X- searched, fails at +-127 or
                           with a distance under 4 codes
CDR_ACQ     3      1250    CDR and X offset loop run, ends after at least 512 words once the lock test
                           passes, fails if it never does
DATA_LMS    4      6250    error levels, h2 and h3 adapt, fails if an error level sits at +-127
EDGE_LMS    5      6250    constrained edge LMS, fails if an X threshold sits at +-127 or the lock test fails
LOCKED      6      -       ``locked`` follows the lock test, adaptation goes on at a quarter of the step
FAIL        7      -       codes held, see the status code
==========  =====  ======  ===============================================================================

The first 8 words of each step are not used for adaptation, because they were decided with the codes
of the step before. The error slicer's target changes every 64 words in the order (+, +), (+, -),
(-, -), and again the first 8 words after a change are skipped. Thresholds and levels move by 1/4
code per vote in the first half of OFFSET_CAL and the first three quarters of TAP_SCALE, and by
1/16 code after that. Taps move by 1/64 code per vote. Every code saturates at its range.

The CDR's phase accumulator holds the 6-bit code over 10 fraction bits. Each word it moves by
3/16 code during CDR_ACQ, and by 1/16 code from DATA_LMS on, in the direction of the word's majority
vote (early makes the code larger) plus the integral register, which moves by 1/1024 code per word with each vote and is limited to +-0.5 code
per word. The code thus moves by at most one step a word. The lock test counts early and late votes
over 256 words and passes when there are at least 256 votes and their difference is at most a quarter
of their sum.

=====  =======================================================================
Code   Failure
=====  =======================================================================
1      OFFSET_CAL, a calibrated threshold at +-127
2      TAP_SCALE, a searched X threshold at +-127
3      TAP_SCALE, the X thresholds moved by less than 4 codes in all
4      CDR_ACQ, no lock within the budget
5      DATA_LMS, an error level at +-127
6      EDGE_LMS, an X threshold at +-127
7      EDGE_LMS, lock test failed at the end of the step
=====  =======================================================================

Registers
~~~~~~~~~

A write takes effect on the ``ck8`` edge where ``we`` is high, and ``rdata`` shows the register at
``addr`` one cycle later. Writes to read-only addresses are ignored, and unused addresses read 0.
Codes are read as 16-bit two's complement.

=========  ===========  ======  =======  ==================================================================
Address    Name         Access  Reset    Contents
=========  ===========  ======  =======  ==================================================================
0x00       CONTROL      rw      0x0201   bit 0 training enable, bit 1 restart (reads 0), bit 2 edge taps
                                         held at zero, bit 3 PRBS31 (0 for PRBS7), bit 4 freeze adaptation,
                                         bit 5 clear the PRBS error counter (reads 0), bits 9:8 pk
0x01       STATUS       r       0        bits 2:0 step, bit 3 locked, bit 4 a code at full scale, bit 5
                                         lock test, bits 11:8 status code, bits 14:12 failed step
0x02       THRESH_FULL  r       0        bit k set when threshold k is at +-127
0x03       TAP_FULL     r       0        bit k set when tap k is at +-31
0x04       REFERENCE    rw      0x0001   bit 0 r1, bit 1 r2, each set for -1; reset (-1, +1)
0x05       TRIM         rw      2        g0 in threshold codes, two's complement in bits 7:0
0x06       PHASE        r       0        bits 15:10 interpolator code, bits 9:0 fraction
0x07       INTEGRAL     r       0        integral register in 1/1024 code per word
0x08       PRBS_ERRORS  r       0        bit errors counted while in sync, saturating at 0xffff
0x09       PRBS_SYNC    r       0        bit 0 checker in sync
0x0a       LOCK_WORDS   r       0        words from the release of reset or a restart to the first lock, saturating
0x10-0x19  THRESHOLD    r       0        threshold k, including level, tap-1 and trim terms
0x1a-0x21  TAP          r       0        tap k
0x22-0x2b  CALIBRATED   r       0        calibrated code c of threshold k
0x2c-0x2e  LEVEL_EVEN   r       0        L(+, +), L(+, -), L(-, -) of the even path, relative to c(E)
0x2f-0x31  LEVEL_ODD    r       0        the same for the odd path
0x32-0x33  X_OFFSET     r       0        common X offset ox of edge 90 and edge 270
0x34-0x35  G1           r       0        derived g1 of edge 90 and edge 270, in threshold codes
0x36-0x37  SCALE        r       0        tap LSB over threshold LSB of edge 90 and edge 270, 5 fraction bits
=========  ===========  ======  =======  ==================================================================

Threshold k counts in port order (tspe, tsme, tee, tspo, tsmo, teo, txpe, txme, txpo, txmo) and
tap k in the order he2, he3, ho2, ho3, ge2, ge3, go2, go3.

Freeze stops every adaptation loop and the step counter, while the CDR and the PRBS checker go on.
With the edge taps held at zero, g2 and g3 stay at 0, so g1 is g0 and both X thresholds keep their
offset loop. The PRBS checker loads its reference from the received bits until it predicts 4 words
in a row, then runs on its own and counts every bit that differs. Four words in a row with 4 or more
errors, or a change of pattern, send it back to loading.

Block parameters
----------------

``bench/blocks.py`` measures the lane's blocks at one corner and writes ``blocks.json`` in its run
folder. The lane derives its codes from it, and the bit-by-bit model takes its pulse, gains, offsets
and interpolator law from it. Times are in seconds and levels in volts, differential at the summer
outputs.

=======================  ==========================================================================================
Key                      Contents
=======================  ==========================================================================================
corner, vdd, ui_s        the corner's name, its supply and the UI
transmitter_start_s      start of the first bit at the transmitter in every deck with a transmitter
clock_origin_s           I rises through its common mode at this time and every 200 ps after, in the lane
pulse                    p(t) at the data summer (``data_v``) and at the edge summer (``edge_v``) on a grid of
                         ``step_s`` from ``first_s`` after a bit's start at the transmitter, taps at zero
tap_lsb_v                volts per tap code of the data and edge summers, from tap 2 at full scale
threshold_lsb_v          volts at the slicer input per threshold code
offset_codes             each slicer's 50% threshold code with the lane at rest, cal = 0 and the mismatch seed
summer_offsets_v         each summer's differential output at rest
law_s                    delay from I's rising crossing to the rising edge of ckd (``data``) and cke (``edge``),
                         modulo 200 ps, for codes 0 to 63
mismatch_seed            the name hashed to the mismatch seed
=======================  ==========================================================================================

The pulse is fitted by least squares at every 1 ps phase of the UI from 100 bits of PRBS7 through the
channel, the front end and the four summers, loaded by their ten slicers. The four sampling clocks
run during the fit, so the slicers' kickback onto the summer outputs is in the pulse, as it is in the
lane. The data clock rises within 15 ps (modulo a UI) of the widest eye of the fitted pulse, and the
deck is run once more with the clock moved there when it does not. The law comes from
``bench/pi.sp``, whose code steps once a period as the logic's would, with 40 fF on every clock
output. The lane's own deck at its static code, with the lane's clock loads, agrees with it within
the figure ``law_difference_ps`` that the lane prints (0.26 ps at code 56 at typical).

At typical the block decks take 13 CPU minutes, one thread: the pulse deck 5.3 (its slicers
regenerate on every clock), the pi bench 2.6, the offset search 4.1, the threshold gain 0.4 and the
tap gains 0.2.
