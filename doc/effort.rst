Effort model
============

The effort model describes each timing arc by the delay

.. math::

   d = \tau \, (g h + p)

where h is the electrical effort, g the logical effort, p the parasitic delay and tau the process time constant. ``helva effort`` measures the delay of every arc of the six extracted cells at fanouts 1 to 6 and 8, fits g and p of each arc and output edge to fanouts 1, 2, 4 and 6, and plays the fit back against the direct runs at fanouts 3, 5 and 8. inv_2 defines g = 1, so its slope is tau and its intercept over its slope is p_inv. Every figure comes from ngspice runs of the capacitance-only netlists in ``build/extracted/``, read through their ``CELL.checked`` stamps.

The chain
---------

An arc is an input pin, an output edge and a side state, for example a21oi_2 B1 to Y with A1 = 0 and A2 = 1. The arcs are listed once, in ``kit/sky130hd.toml``, with the sense of each (``negative_unate`` or ``positive_unate``) and the level of every other input. ``tests/verilog.rs`` checks each sense and side state against the cell's function in the kit's Verilog, and also that every sensitising state of every pin is listed. The six cells have 21 arcs:

==========  ====  ===============================================================
Cell        Arcs  Pins and side states
==========  ====  ===============================================================
inv_2       1     A
nand3_1     3     A, B and C, the other two at 1
nor2_4      2     A and B, the other at 0
a21oi_2     5     A1 and A2 (the other at 1, B1 at 0), B1 with A1 A2 at 00, 01, 10
mux2i_1     6     A0 and A1 (S selecting them) with the other data input at 0 and 1,
                  S with A0 A1 at 01 and 10
xnor2_1     4     A and B with the other input at 0 and at 1
==========  ====  ===============================================================

Three of these arcs do not invert: xnor2_1 A with B = 1, xnor2_1 B with A = 1, and mux2i_1 S with A0 = 1 and A1 = 0.

Each deck holds one arc at one corner. An ideal ramp (20 ps rise and fall, from 50 ps) drives a shaping inv_2, which drives a lead stage, a driving stage and the measured stage in turn. The lead, driving and measured stages are all the cell under test, switching through the same arc, so a non-inverting arc is measured in a chain of its own cell. Each of them drives h copies of the arc's input pin, the next stage among them, so all run at the same stage effort. Every side input of every stage and copy is tied to its rail as the arc's state requires.

The lead stage is there because the shaping inverter drives a single input, so its edges are fast. Without it the driving stage's output, which is the measured stage's input, was too fast as well. In the run of commit 2c47649, which had no lead stage, inv_2 at tt and h = 8 saw an input fall slew of 86.8 ps against its own output fall slew of 130.2 ps, and rising delays at h = 8 came out 5 to 7% low. With the lead stage the measured stage's input slew matches its own output slew of the same edge within 4.3% at h = 8 on every arc and corner. A run with two lead stages (``lead_stages = 2`` in the kit file) moved tau by less than 0.01%, so one is kept. At h = 1 the two still differ by up to 19.5% (mux2i_1 A1 with A0 = 0, ss, rising), because the load copies' outputs are unloaded, so their inputs carry more Miller capacitance than the measured stage's loaded output gives its own input. The table gives this difference for every arc and edge as ``input_slew_error_pct``, the worst over the fanouts.

The loads are real subcircuit copies, never one copy with a multiplier. In ngspice 45 ``m`` does not scale the parasitic capacitors of an extracted cell. ``tests/effort.rs`` runs inv_2 at tt with every stage but the measured one at fanout 1. Four real copies on the measured stage give 91.46 ps rising and 48.43 ps falling, and one copy given ``m=4`` gives 44.69 ps and 30.34 ps. The test fails if the single copy with ``m=4`` is not at least 10% faster on both edges.

Copies 2 to 8 on the output of each stage hang on 1 Gohm resistors. The control block switches the first h of them in (1 ohm) with ``alter`` before each fanout's transient, so the model library is loaded once per deck for all seven fanouts. A copy that is switched out stays at its DC level, because 1 Gohm against a few fF is microseconds.

Delay is timed from the measured stage's input to its output, and slew on its output, at the delay and slew thresholds of the kit's tt Liberty header (``sky130_fd_sc_hd__tt_025C_1v80.lib``): 50% for both input and output, and 20% to 80% for slew, on both edges. ``src/kit/header.rs`` reads only these eight attributes and stops at the first cell. A missing or garbled one is an error that names it. The same levels serve all three corners.

Both output edges come from one transient. The ramp rises, is held, then falls and is held again. The measured stage's input slew on both edges is kept as well (``CORNER.points.csv``).

Window and time step
--------------------

The expected slews of each fanout set its transient. A first run at fanout 1 with 4 ns levels and a 20 ps largest step measures both edges' slews at the measured stage's input and output. Each later fanout expects the slews of the run before it, scaled by the ratio of the fanouts. Each level then lasts 8 times the slowest expected slew plus 100 ps, and the largest time step is one twentieth of the fastest. After each transient the deck checks that both stages' outputs lie within 2% of the supply from a rail at the end of each level. A fanout that has not settled fails the arc with that reason, and is never given a value.

The step follows the fastest slew because a step set by the slowest leaves the fast edge with few points. In the review of this stage, one twentieth of the slowest slew moved nor2_4 B falling at ff by 0.5 ps against one hundredth of it. At ss and h = 8 the slews reach 1.17 ns (xnor2_1 A with B = 0, rising) and 1.35 ns (mux2i_1 S with A0 = 0 and A1 = 1, rising), so one fixed window would be either long for the fast arcs or short for these. The step was checked by halving it (``steps_per_slew = 40``) for inv_2, nor2_4 and a21oi_2 at ff, where the tightest cases are: no held-out ratio moved by more than 0.015, and inv_2 falling went from 0.962 to 0.965.

The second simulation in ``tests/effort.rs`` checks one point of the chain. A plain deck of inv_2 at fanout 2 at tt, written by hand with a fixed 1 ps step and no switched loads, gives 63.670 ps rising and 44.578 ps falling, and the chain 63.688 ps and 44.570 ps. The test allows 0.3 ps.

The fit
-------

For each arc and output edge a straight line is fitted through the delays at fanouts 1, 2, 4 and 6 by linear least squares (nalgebra, by singular value decomposition). For inv_2 the slope is tau of that edge and the intercept over the slope is p_inv. For every other arc g is the slope over tau and p the intercept over tau, each against the tau of the same output edge.

The line is then played back at fanouts 3, 5 and 8, which the fit never saw. The bound at each point is the larger of 5% of the measured delay and 2 ps. The figure of an arc and edge is its worst error over the bound, so 1 is the limit. An edge whose figure exceeds 1 is a miss: it is left out of the written effort table, written to ``CORNER.misses.csv``, and the summary names the key under which it must be listed in ``signoff/pending``, for example ``helva-effort:nor2_4/B/fall/ff``.

The fit was compared with a hand calculation in ``tests/effort.rs`` at tt. tau and p_inv from the normal equations over inv_2's four fitted delays agree with the fit within 0.1% (25.812 ps and 0.4832 rising). g of nand3_1 A rising, taken from two of its delays (fanouts 1 and 6) over that tau, must agree with the fit within 1%. With the falling edge's tau instead, g comes out 47% off, with the falling delays 23% off, and with twice the delay 100% off, and the test requires each of these to be more than 1% off. The held-out ratio of inv_2 falling at h = 8 by hand is 0.1939, equal to the fit's.

Running it
----------

.. code-block:: sh

   make effort                                              # the six cells at tt, ss and ff
   target/release/helva effort --corner ff --cell nor2_4    # one cell at one corner

inv_2 always runs, because tau comes from it. ``--jobs N`` sets how many decks run in parallel. Each corner writes to ``build/effort/``, and a run of some cells keeps the other cells' rows from the earlier files:

========================  ==================================================================================
File                      Contents
========================  ==================================================================================
``CORNER.csv``            the effort table: g, p, slope, intercept, tau and p_inv of the edge, the error at
                          each held-out fanout, and the worst with its bound and ratio, for every arc and
                          edge within the bound
``CORNER.misses.csv``     the same for every arc and edge past the bound
``CORNER.points.csv``     delays, output slews and input slews at every fanout
``CORNER.log``            every deck with its file, its cache entry, and whether it was fitted or failed and why
``decks/NAME.sp``         the rendered decks, which ngspice runs as they are
========================  ==================================================================================

A deck that fails (ngspice error, a missing measure, a window too short) is reported with its deck and log and leaves the other arcs, and the command exits non-zero. A miss is a measured result, and exits 0. The command also compares its misses with ``signoff/pending`` and names each miss that is not listed, each listed edge that now meets the bound, and each listed ratio that is not the one measured.

g and p of an edge are left empty where inv_2's own fit of that edge misses the bound at that corner, because all of them would rest on that tau.

Sign-off
--------

Sign-off runs one bench per cell, ``effort_CELL``, at each corner. It hands the bench its header and ``$SIGNOFF_NETLIST``, a file that includes HELVA's own ``build/extracted/CELL.spice``, which the ``[[cell]]`` entries of ``signoff/helva.toml`` name. The bench refuses a netlist that does not include a checked extraction of the cell. It copies the header's text into each deck, so the benches of one corner share cache entries for inv_2. It prints, for every arc and edge, ``holdout_ARC_EDGE`` with ``g_`` and ``p_`` (and ``tau_ps_EDGE`` and ``p_inv_EDGE`` for inv_2), and ``worst``, the largest figure over the edges that ``signoff/pending`` does not list. The row ``effort_holdout_CELL`` holds ``worst`` to at most 1 at each corner. CI fails when that row stands on the pending list.

A listed miss gives its measured ratio first::

   helva-effort:nor2_4/B/fall/ff  ratio 1.368; 7.16 ps at h=8 against a bound of 5.24 ps

The bench fails, and so the row fails, when a listed edge meets the bound again (its row must then be removed), when the run measures another ratio than the row gives (beyond 1% and 0.005), when a row names a cell, arc or corner that the kit does not have, and when every edge of the cell is listed, because the gate never passes on nothing. The header's process is checked as well: ``SIGNOFF_PROCESS`` and any ``corners/`` model file that the header includes must name the corner's process.

``make test`` extracts the cells before it runs sign-off. The extract bench writes ``build/extracted`` again while the effort benches run, so every reader holds a shared lock on ``build/extracted/.lock`` while it reads the netlists and their stamps.

Results
-------

The tables below come from ``helva effort`` at commit 16c288e with an empty cache, run on six cores (``taskset -c 2-7 ... --jobs 6``), and were written by ``doc/effort_tables.py`` from its ``build/effort`` files. The 66 decks took 3 min 52 s of wall time and 19 min 22 s of CPU time. ``signoff run signoff/helva.toml`` at the same commit printed the same 126 held-out ratios and every g and p, within the table's rounding (5e-5). Its worst figures per cell and corner lie between 0.16 (inv_2, ss) and 0.96 (inv_2, ff).

Tau and p_inv:

======  ===========  ========  ======
Corner  Output edge  tau (ps)  p_inv
======  ===========  ========  ======
tt      rise         25.8119   0.4832
tt      fall         17.4915   0.5515
ss      rise         35.5858   0.5846
ss      fall         27.6769   0.5395
ff      rise         24.0022   0.3383
ff      fall         11.3424   0.7130
======  ===========  ========  ======

g, p and the worst error at fanouts 3, 5 and 8 (ps, with its ratio to the bound and its fanout); "miss" marks an edge left out of the effort table and listed:

=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
Cell     Arc           Edge  g tt    p tt    worst tt            g ss    p ss    worst ss            g ff    p ff    worst ff
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
inv_2    A             rise  1.0000  0.4832  -3.16 (0.28, h=8)   1.0000  0.5846  -2.45 (0.16, h=8)   1.0000  0.3383  -5.59 (0.54, h=8)
inv_2    A             fall  1.0000  0.5515  +1.44 (0.19, h=8)   1.0000  0.5395  +0.29 (0.06, h=3)   1.0000  0.7130  +4.53 (0.96, h=8)
nand3_1  A             rise  1.3911  1.5982  -2.82 (0.17, h=8)   1.5509  1.9060  -3.85 (0.15, h=8)   1.1509  1.2609  -2.20 (0.17, h=8)
nand3_1  A             fall  1.5857  2.0991  -2.07 (0.16, h=8)   1.6203  2.3457  -3.04 (0.14, h=8)   1.7285  2.0010  +0.87 (0.22, h=3)
nand3_1  B             rise  1.4052  2.0765  -3.56 (0.20, h=8)   1.5648  2.4078  -4.80 (0.18, h=8)   1.1725  1.6847  -2.90 (0.22, h=8)
nand3_1  B             fall  1.5274  2.5807  -2.62 (0.20, h=8)   1.5655  2.8795  -3.88 (0.18, h=8)   1.6685  2.5307  -1.77 (0.19, h=8)
nand3_1  C             rise  1.3574  2.3731  -2.70 (0.16, h=8)   1.4960  2.7042  -4.57 (0.17, h=8)   1.1146  2.0375  -2.97 (0.22, h=8)
nand3_1  C             fall  1.3205  2.8265  -1.40 (0.12, h=8)   1.4030  3.1208  -0.24 (0.02, h=3)   1.4104  2.7301  +0.31 (0.08, h=3)
nor2_4   A             rise  1.6799  2.0716  -3.08 (0.15, h=8)   1.6919  2.4137  -2.69 (0.09, h=8)   1.5696  1.6491  -9.64 (0.55, h=8)
nor2_4   A             fall  1.3846  1.3715  +0.24 (0.05, h=3)   1.4530  1.3978  +1.39 (0.18, h=3)   1.3191  1.4696  +5.61 (0.86, h=8)
nor2_4   B             rise  1.8180  1.1254  -12.78 (0.61, h=8)  1.7746  1.4325  -6.61 (0.23, h=8)   1.8078  0.7095  +3.44 (0.48, h=3)
nor2_4   B             fall  1.3747  1.0127  +7.80 (0.77, h=8)   1.5152  0.9746  +0.61 (0.08, h=3)   1.0630  1.3591  +7.16 (1.37, h=8) miss
a21oi_2  A1            rise  1.7641  2.5147  -3.06 (0.14, h=8)   1.8450  2.9342  -2.14 (0.07, h=8)   1.5668  2.0069  -3.32 (0.19, h=8)
a21oi_2  A1            fall  1.6781  1.9868  +0.68 (0.11, h=3)   1.7318  2.1455  +1.53 (0.15, h=3)   1.7185  1.9489  +0.31 (0.08, h=3)
a21oi_2  A2            rise  1.9121  3.3719  -2.69 (0.11, h=8)   2.0013  3.8068  -3.83 (0.11, h=8)   1.6935  2.7756  -2.17 (0.11, h=8)
a21oi_2  A2            fall  1.6230  2.2813  +0.53 (0.09, h=3)   1.6807  2.4639  -1.89 (0.09, h=8)   1.6768  2.3188  -0.12 (0.03, h=3)
a21oi_2  B1.A1=0.A2=0  rise  1.3951  0.9116  -5.26 (0.33, h=8)   1.4000  1.1101  -4.29 (0.19, h=8)   1.3519  0.6294  -7.46 (0.53, h=8)
a21oi_2  B1.A1=0.A2=0  fall  1.2247  0.8517  +2.37 (0.26, h=8)   1.2811  0.8621  +0.60 (0.09, h=3)   1.1146  1.0434  +5.79 (1.08, h=8) miss
a21oi_2  B1.A1=0.A2=1  rise  1.8391  1.0579  -10.85 (0.52, h=8)  1.8099  1.3434  -5.94 (0.21, h=8)   1.8025  0.6738  +3.02 (0.42, h=3)
a21oi_2  B1.A1=0.A2=1  fall  1.3781  1.0062  +6.64 (0.65, h=8)   1.5105  0.9863  +1.05 (0.06, h=8)   1.1025  1.2988  +6.49 (1.20, h=8) miss
a21oi_2  B1.A1=1.A2=0  rise  1.8407  2.1977  -8.69 (0.39, h=8)   1.8162  2.5446  -4.41 (0.14, h=8)   1.7012  1.8112  -0.68 (0.04, h=8)
a21oi_2  B1.A1=1.A2=0  fall  1.3430  1.0960  +5.32 (0.53, h=8)   1.4819  1.0814  +0.79 (0.10, h=3)   1.2023  1.1123  +0.36 (0.09, h=5)
mux2i_1  A0.A1=0.S=0   rise  1.9168  1.6873  +1.61 (0.17, h=3)   2.0050  2.0325  -5.38 (0.17, h=8)   1.6776  1.2894  -4.16 (0.23, h=8)
mux2i_1  A0.A1=0.S=0   fall  1.7818  2.6531  -1.19 (0.08, h=8)   1.8560  2.9175  +1.06 (0.09, h=3)   1.8103  2.5382  +0.41 (0.09, h=3)
mux2i_1  A0.A1=1.S=0   rise  1.9705  3.2574  -3.76 (0.15, h=8)   2.0531  3.7532  -3.27 (0.09, h=8)   1.7712  2.5116  +1.54 (0.17, h=3)
mux2i_1  A0.A1=1.S=0   fall  1.6973  1.6477  +1.00 (0.17, h=3)   1.7900  1.8012  +1.69 (0.17, h=3)   1.6181  1.6935  +0.85 (0.10, h=8)
mux2i_1  A1.A0=0.S=1   rise  2.0649  1.8669  -5.37 (0.22, h=8)   2.1572  2.2493  -7.59 (0.22, h=8)   1.8222  1.3973  -6.74 (0.35, h=8)
mux2i_1  A1.A0=0.S=1   fall  2.0307  2.8832  +0.44 (0.06, h=3)   2.1147  3.1999  +1.08 (0.08, h=3)   2.0551  2.7526  +1.66 (0.15, h=8)
mux2i_1  A1.A0=1.S=1   rise  2.1162  3.3205  -6.12 (0.23, h=8)   2.1978  3.8331  -4.16 (0.11, h=8)   1.9268  2.5350  +2.13 (0.22, h=3)
mux2i_1  A1.A0=1.S=1   fall  1.8669  1.6084  +1.09 (0.17, h=3)   1.9751  1.7456  +2.16 (0.21, h=3)   1.7407  1.7290  -0.56 (0.14, h=3)
mux2i_1  S.A0=0.A1=1   rise  3.8604  3.4259  -12.74 (0.28, h=8)  3.9538  4.0322  -11.79 (0.18, h=8)  3.5175  2.6902  -14.93 (0.40, h=8)
mux2i_1  S.A0=0.A1=1   fall  3.2681  2.5502  +6.97 (0.28, h=8)   3.4740  2.6106  +1.21 (0.03, h=8)   3.1278  2.9448  +12.14 (0.80, h=8)
mux2i_1  S.A0=1.A1=0   rise  3.2224  5.4850  +12.02 (0.30, h=8)  3.5509  6.1156  +18.45 (0.30, h=8)  2.6949  4.4053  +6.78 (0.22, h=8)
mux2i_1  S.A0=1.A1=0   fall  2.1100  5.8050  +6.59 (0.34, h=8)   2.2236  5.9092  +11.66 (0.36, h=8)  2.1053  6.5516  +3.82 (0.29, h=8)
xnor2_1  A.B=0         rise  3.5103  3.5076  -2.90 (0.07, h=8)   3.6468  3.9736  -5.39 (0.09, h=8)   3.0806  2.9439  -1.16 (0.04, h=8)
xnor2_1  A.B=0         fall  2.7732  2.7523  +0.50 (0.02, h=8)   2.9255  2.9095  +0.15 (0.01, h=3)   2.8574  2.7376  +0.26 (0.04, h=3)
xnor2_1  A.B=1         rise  1.7040  3.3492  +7.92 (0.37, h=8)   1.7774  3.9472  +9.62 (0.30, h=8)   1.5634  2.5948  +7.63 (0.43, h=8)
xnor2_1  A.B=1         fall  2.1310  5.7253  +7.25 (0.37, h=8)   2.2409  5.6233  +12.66 (0.40, h=8)  2.1182  6.8008  +4.30 (0.32, h=8)
xnor2_1  B.A=0         rise  3.8054  2.7577  +2.02 (0.11, h=3)   3.9669  3.2050  -5.63 (0.09, h=8)   3.2997  2.2997  -5.39 (0.16, h=8)
xnor2_1  B.A=0         fall  2.6935  2.1808  -0.49 (0.05, h=3)   2.8967  2.2795  +0.40 (0.03, h=3)   2.7063  2.1456  +4.13 (0.31, h=8)
xnor2_1  B.A=1         rise  1.6318  3.4368  +8.38 (0.40, h=8)   1.7377  4.0480  +11.50 (0.37, h=8)  1.4718  2.6144  +6.75 (0.40, h=8)
xnor2_1  B.A=1         fall  2.2479  5.7082  +6.80 (0.33, h=8)   2.3808  5.7295  +12.11 (0.36, h=8)  2.2189  6.5730  +3.74 (0.28, h=8)
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================

Three falling edges at ff miss the bound, all at h = 8, and are listed: nor2_4 B (7.16 ps against 5.24 ps) and a21oi_2 B1 with A1 = 0 (5.79 ps against 5.36 ps with A2 = 0, 6.49 ps against 5.41 ps with A2 = 1). Every other arc, edge and corner passes, the next closest being inv_2 falling at ff.

That inv_2 case is the tightest one in the plan's trial, which gave 4.60 ps against 4.67 ps. Here, at ff, falling output, h = 8, the fit predicts 4.53 ps more than the direct run, against a bound of 4.71 ps (ratio 0.962). Falling delays at ff curve down at large fanouts because the driving stage's rise, which sets the measured stage's input slew, is about twice as slow as its fall there (tau 24.0 ps rising against 11.3 ps falling). Rising delays curve up, because each real copy loads more as the edge slows. Both curvatures grow with h, so fanout 8, past the fitted range, is where every one of the worst errors sits.

Limits
------

* The load copies' outputs are left unloaded, so their Miller capacitance is that of a fast output edge. In the review of this stage, before the lead stage was added, 20 fF on each load output moved inv_2's rising delay at tt and h = 4 by 1.9%.
* tau and p_inv come from inv_2 only, and g = 1 is its definition, not a measurement.
* The fit is per corner. How much of tau's change between corners the probe's Vth and specific current explain is the next step.
