Crossed corners
===============

The three locked corners move process, supply, temperature and the passive spread together. The
specification's ranges also allow four crossed cases, each of which keeps a locked corner's process
and moves the rest:

=====================  =======  ================================
Case                   Corner   Set over the corner
=====================  =======  ================================
slow cold              slow     temp = -40
fast hot low           fast     temp = 125, vdd = 0.665
slow, passives low     slow     rfac = 0.85, cfac = 0.9
fast, passives high    fast     rfac = 1.15, cfac = 1.1
=====================  =======  ================================

``make crossed`` runs ``bench/crossed.py``, which runs every block's shortest bench at the three
locked corners and the four crossed cases, one ngspice at a time, and writes the table
``doc/crossed_corners.rst``. The term, headroom and pi decks run through ``signoff sim``, and the
plain block decks through ``bench/spice.py`` with ``--temp``, ``--vdd`` and ``--param``. A run that
fails, or a figure that is missing, is a failure in the table. ``--resume`` keeps every run that
finished before, and ``--from-logs`` makes the table again from the run folders.

Running the crossed cases
-------------------------

signoff refused --at for rfac and cfac
   ``signoff sim signoff/rx.toml term --corner slow --at rfac=0.85 --at cfac=0.9`` stops with
   ``the deck of bench term never uses {cfac}, which this row or its corners set``. signoff takes
   ``--at`` for a param only when the deck's own text uses it, and the term, headroom and pi decks
   reach rfac and cfac only through the cells. Repeated ``--at`` for temp and vdd works. The
   generator now writes a configuration that includes ``signoff/rx.toml`` and adds one corner for
   each case that moves the passives (``slow_passives_low``, ``fast_passives_high``), and runs those
   benches there. The same limit applies to a project row: a row with ``at = {cfac = ...}`` on the
   term or pi bench cannot run until the deck itself uses that param.

Results
-------

The table in ``doc/crossed_corners.rst`` holds every figure of the last run, made after the
demultiplexer, summer reference, interpolator bias and slicer latch changes. Every figure is from
the schematic. The crossed cases were run for every bench. At the locked corners, which
``signoff run`` also covers for the benches of ``signoff/rx.toml``, the runs that had not finished
when the table was made are marked not run. A run takes 3 to 28 s (term, headroom, ctle_ac), about a
minute (summer_tb), 2 to 5 minutes (pi, thdac_tb, slicer_tb, lamux_tb) and 5 to 10 minutes
(sumslice, crossing), so the whole table takes about 2 hours on one core.

Front end
   Headroom holds at every crossed case, at least 11.9 mV (fast at 125 C and 0.665 V with the
   resistors high, set by the CTLE). The summer pair, which failed by 19 mV before its reference
   followed Vt, keeps at least 20.6 mV.

rx_ctle
   Peaking at code 2 is 8.63 dB at slow cold and 8.93 dB at fast with passives high, and 5.55 dB at
   fast hot low and 5.33 dB at slow with passives low, against the budget of 6 to 8 dB. The DC gain
   at slow with passives low is -6.31 dB against -3 to -6 dB (``bench/ctle_ac.sp``). The peaking
   follows the degeneration's RC, and the 2-bit peaking code spans about 2.3 dB at each case, so
   these are left to the choice of code and the block is not changed.

rx_slicer, fast hot low
   The slicer deck's own check stops the run: 10 mV of delvtrand on the inp device moves the
   threshold by -11.33 mV, where the deck expects -10 +- 1 mV (``python3 bench/spice.py
   bench/slicer_tb.sp --corner fast --temp 125 --vdd 0.665``). The slicer decides in 24.9 ps at
   10 mV there. The offset bench measures each slicer's reach with its mismatch as the slicer sees
   it, so the larger sensitivity is carried into row offset_range at the locked corners. Not
   changed.

rx_thdac
   At fast hot low codes +127 and -127 reach 217.8 and -217.1 mV (LSB 1.71 mV), short of the 230 mV
   that the error slicer needs at 4 sigma of offset. The output common mode now stays within 9 mV of
   the summer output at every case run. At fast with passives high the DAC deck found no DC solution at 9 of its 255 codes, among them
   +127, so that case has no figure at +127 (-127 reaches -252.5 mV). Not changed.

Summer-and-slicer path
   Every loop closes at every case, the tap-1 loop with at least 11.7 ps at doubled wire loads (slow
   and slow with passives low). Select to out misses its 25 ps budget at slow cold (30.9 ps), fast
   hot low (27.1 ps) and slow with passives low (37.8 ps), and the mux's clock to out is 76.5 ps at
   slow with passives low and doubled wire loads against 70 ps (bench sumslice).

rx_pi and rx_clkbuf
   INL stays at or below 6.96 degrees with every step positive, and the swing at or above 320 mVppd,
   at every case (bench pi).

rx_demux
   The crossing bench keeps at least 75.1 ps of setup and 27.9 ps of hold with no word-order error
   at every case, at both wire loads.

rx_term holds its row at every crossed case, with 13.86 dB at fast with passives high as its least.
rx_clkbuf's slew budget of 15 ps into 40 fF is measured by no bench, so the table gives its shortest
half period and current from the pi bench instead.

The first run of the table, on the design before these changes, also found the summer pair at
-19.0 mV of headroom at fast with passives high and the interpolator swing at 267 mVppd at slow with
passives low. Both are mended (``doc/notes/headroom.rst`` and ``doc/notes/pi.rst``).

Runner fault found by the table
   The summer deck at slow cold stalled, and the rerun with a 2 ps step limit wrote the limit across
   the line after its ``tran 0.25p 300p``, so the deck failed with a bad variable name. The rerun
   now edits the tran line alone and adds the limit where the line has none.
