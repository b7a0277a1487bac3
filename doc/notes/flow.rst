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

Timing repair runs once, after the clock tree: setup with a margin of 50 ps, then hold with a margin
of 20 ps. The flow's repair after global routing is skipped, because the routed slack kept most of
those margins and the repair after global routing cost about 6 CPU minutes for 0.7 ps.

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
