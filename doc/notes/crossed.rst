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
plain block decks through ``model/spice.py`` with ``--temp``, ``--vdd`` and ``--param``. A run that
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

The table in ``doc/crossed_corners.rst`` holds every figure. The first run covered every bench at
every crossed case and at typical and slow, and at the fast corner the term, headroom, ctle_ac,
summer_tb and pi benches. thdac_tb, slicer_tb, lamux_tb and demux_tb at fast and demux_tb at slow
were not run, for time. A run takes 3 to 28 s (term, headroom, ctle_ac), 32 to 91 s (summer_tb),
2 to 5 minutes (pi at two wire loads, thdac_tb, slicer_tb, lamux_tb) and 5 to 8 minutes
(demux_tb), about 2 hours for the whole table on one core. The failures and missed budgets are listed below with the run that showed them. Every
figure is from the schematic.

rx_slicer, fast hot low
   The slicer deck's own check stops the run: 10 mV of delvtrand on the inp device moves the
   threshold by -8.25 mV, where the deck expects -10 +- 1 mV, and the same on the refp device moves
   it by +11.28 mV (``python3 model/spice.py bench/slicer_tb.sp --corner fast --temp 125 --vdd 0.665``).
   The slicer still decides in 31.6 ps at 10 mV, with a threshold gain of 1.008 and 0.42 mV of
   offset, but the threshold bow is 2.2 mV against 0.22 mV at typical. At slow cold the two moves
   are -10.01 and +10.16 mV. The cause has not been found, and the slicer is not changed.

Front end, fast with passives high
   The headroom row fails: at 125 C the summer main pair has -18.98 mV of saturation margin (5.83 mV
   at -40 C), while the CTLE keeps 41.5 mV (``signoff sim``, bench headroom, corner
   ``fast_passives_high``). The summer pair's drain voltage is the difference of two resistor drops,
   which grows short as rfac rises, and its Vt is lowest at the fast process and 125 C. A summer
   reference set from a replica of the summer input pair, so that the gap follows Vt, is planned for
   this case and is not in this design yet. Every other crossed case keeps at least 18.8 mV (fast hot
   low).

rx_ctle
   Peaking at code 2 is 8.65 dB at slow cold and 8.93 dB at fast with passives high, and 5.56 dB at
   fast hot low and 5.35 dB at slow with passives low, against the budget of 6 to 8 dB. The DC gain
   at slow with passives low is -6.32 dB against -3 to -6 dB (``bench/ctle_ac.sp``).

rx_thdac
   At fast hot low codes +127 and -127 reach only 220.5 and -219.9 mV, short of the 230 mV that the
   error slicer needs, and the output common mode sits up to 24.6 mV above the summer output. At slow
   cold it sits 20.3 mV below (``bench/thdac_tb.sp``).

rx_lamux
   Select to out misses its 25 ps budget at typical (26.0 ps, 28.8 ps at 125 C), at slow cold
   (28.9 ps, and 35.3 ps in the deck's own rerun at 125 C), at fast hot low (26.2 ps) and at slow
   with passives low (35.3 ps). Clock to out reaches 81.2 ps against 70 ps wherever the slow process
   runs at 125 C, the slow corner's known miss. The mux deck has no resistor, so slow with passives
   low repeats the slow corner (``bench/lamux_tb.sp``).

rx_pi
   The output swing at slow with passives low is 267 mVppd against the 300 mVppd budget, because it
   follows the load resistors. INL (5.3 degrees) and monotonicity hold there, and INL stays at or
   below 5.5 degrees at every crossed case (``signoff sim``, bench pi, wire 1 and 2).

rx_sum_data and rx_sum_edge
   At the locked slow corner the input step's time constant is 12.2 ps (data) and 16.7 ps (edge)
   against the 10 ps budget (``bench/summer_tb.sp``). At every crossed case the summers' time
   constants stay at or below 8.1 ps.

rx_term holds its row at every crossed case, with 13.86 dB at fast with passives high as its least. rx_clkbuf's slew budget of 15 ps into 40 fF is
measured by no bench, so the table gives its shortest half period and current from the pi bench
instead. No block was changed for a crossed case.
