Logic flow
==========

The logic (``rtl/``, top rx_digital) is placed and routed by the stock OpenROAD flow scripts of the
machine (``$FLOW_HOME``) on their asap7 platform. ``flow/flow.py`` runs the flow from synthesis to
the final report in a folder of its own and prints the figures that the specification holds, each
read from the flow's own reports. It is the command of the ``flow`` bench of ``signoff/rx.toml``,
and ``make flow`` runs it into ``build/flow`` and draws the layout.

=====================  =====================================================================
File                   Contents
=====================  =====================================================================
``config.mk``          the design configuration: sources, corners, cells, floorplan, repair
``constraint.sdc``     clocks, derates, port delays and loads, in ps and fF
``repair.tcl``         the timing repair once the clock tree is built
``corners.tcl``        the worst slack of each corner and delay, written after the final report
``flow.py``            runs the flow and prints its figures
``layout_plot.py``     the layout picture from the final GDS, under the Python with klayout
=====================  =====================================================================

Corners and cells
-----------------

Synthesis maps to the slow (SS) Liberty of the kit's cells. Placement, repair and the final report
load both the slow (SS) and fast (FF) views as the corners ``slow`` and ``fast``, and every timing
figure is the worst over both corners of each kind of check. The cells are the super-low-threshold
(SLVT) set, because the edge LMS and the register read-back did not close at 625 MHz on the regular
cells (``doc/design_notes.rst``).

Timing repair runs once, after the clock tree (``repair.tcl``): setup with a margin of 50 ps, then
hold with a margin of 20 ps. The flow's own repair after global routing is skipped. With the margins
set after the clock tree, the routed logic keeps 55 ps of setup slack at slow and 16 ps of hold slack
at fast, and a run with the stock repair at both steps (no margin for setup) ended with 68 ps and
18 ps for about 3 CPU minutes more.

Constraints
-----------

=========================  ====================================================================
Item                       Constraint
=========================  ====================================================================
ck4                        800 ps, from rx_clkdiv
ck8                        1600 ps, 5 to 40 ps of source latency after ck4 (one divider stage)
uncertainty                20 ps setup, 10 ps hold, on both clocks
derate                     0.95 early and 1.05 late, on cells and nets
demux[23:0]                31 to 74 ps after the rising edge of ck4, from the least capture setup
                           (326 ps) and hold (431 ps) of the demultiplexer outputs at the falling
                           edge of ck4 that the crossing bench measures at slow and fast
addr, wdata, we            0 to 320 ps after ck8
rst_n                      at most 800 ps to every register, no hold check, because each clock
                           releases its reset through its own synchroniser
outputs                    0 to 800 ps before the next ck8, with 2 fF each, because the codes are
                           levels that the analog blocks take on the next word
inputs                     driven by the kit's BUFx2 cell
=========================  ====================================================================

The clock-as-data path from ck8 to the deserialiser's phase register is timed as a normal path: ck8
changes about 400 ps before the falling edge of ck4 that samples it.

Results
-------

From the flow bench of the clean-clone run of ``.ci/run`` on commit 2a73fa9, read from the flow's
reports after detailed routing and extraction:

=====================================  ==========  ==========
Figure                                 slow        fast
=====================================  ==========  ==========
Worst setup slack (ps)                 55.2        294.5
Worst hold slack (ps)                  39.5        16.4
Power, vectorless (mW)                 56.4        73.0
=====================================  ==========  ==========

The routed logic has 20,239 cells on 2,236 um^2 (49% of the core) and no routing violation. After the
clock tree, 89 endpoints missed setup against the 50 ps margin and 224 missed hold against the 20 ps
margin; the repair inserted 15 buffers for setup and 661 for hold. The register port's inputs may
change right at the ck8 edge while the clock tree delays the registers' clocks, so they need hold
delay by construction. A run with the hold pass left out (the ``hold_repair`` fault) must fail the
hold row at fast.

The run cost 153 CPU minutes and 51 minutes of wall time with eight threads on a loaded machine; the
detailed router takes about two thirds of it, and the pin access of global and detailed routing
most of the rest. Each run of ``signoff run`` makes the flow twice, once for the rows and once for the
fault.

A lower density does not make the router much cheaper. With ``CORE_UTILIZATION`` 30 and
``PLACE_DENSITY`` 0.45 (against 45 and 0.60), on four threads, global placement took 209 CPU s
against 552, global routing 650 against 890, and the clock tree 508 against 412, but the detailed
router's pin access still took 7 CPU minutes and its first pass 25 (3,265 violations, against 30
minutes and 3,612 violations at the present density). The run was stopped there, since the router's
time follows the cell count more than the density, and the configuration was left as it is.
