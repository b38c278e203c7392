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

Each output edge comes from a transient of its own, which starts from the operating point with the ideal input at its starting level and switches it once. A Liberty table and a path stage both mean a single edge from a settled state, and an edge that follows an earlier one in the same transient finds charge left on the inner nodes of a stacked cell. Until commit 932ae89 both edges came from one transient, the second after the first had settled. That second edge was the falling output of every inverting arc and the rising output of the three that do not invert, whose stacks then started from what the first edge had left. ``tests/effort.rs`` times two arcs at tt and h = 4 against plain chains under ``tests/cases/effort/``, each of which switches the edge from rest in one chain and after the opposite edge in a second chain:

=====================  ===========  =================  ===================
Arc and output edge    HELVA chain  Plain chain, rest  Plain chain, after
=====================  ===========  =================  ===================
nor2_4 A, rising       226.10 ps    226.02 ps          222.54 ps (-1.5%)
nand3_1 C, falling     144.71 ps    144.67 ps          141.65 ps (-2.1%)
=====================  ===========  =================  ===================

The nor2_4 figure comes from the chain's deck with fanout 4 alone, as the test runs it, and the full sweep gave 226.03 ps. The test requires the chain within 1% of the plain chain from rest, and the nand3_1 edge after the opposite one more than 1% away, so that it tells the two timings apart. The rising output of nor2_4 A came first in the one-transient chain and was already timed from rest there, and its g and p did not move. The measured stage's input slew on both edges is kept as well (``CORNER.points.csv``).

Window and time step
--------------------

The expected slews of each fanout set its two transients. A first pair at fanout 1 with a 4 ns level and a 20 ps largest step measures both edges' slews at the measured stage's input and output. Each later fanout expects the slews of the pair before it, scaled by the ratio of the fanouts. Each transient then lasts 8 times the slowest expected slew plus 100 ps after the input ramp, and the largest time step is one twentieth of the fastest. After each transient the deck checks that both stages' outputs lie within 2% of the supply from a rail at the end of the level. A fanout that has not settled in either transient fails the arc with that reason, and is never given a value.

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

Sign-off runs one bench per cell, ``effort_CELL``, at each corner. It hands the bench its header and ``$SIGNOFF_NETLIST``, a file that includes HELVA's own ``build/extracted/CELL.spice``, which the ``[[cell]]`` entries of the sample files of ``signoff/helva.toml`` name. The bench refuses a netlist that does not include a checked extraction of the cell. It copies the header's text into each deck, so the benches of one corner share cache entries for inv_2. It prints, for every arc and edge, ``holdout_ARC_EDGE`` with ``g_`` and ``p_`` (and ``tau_ps_EDGE`` and ``p_inv_EDGE`` for inv_2), and ``worst``, the largest figure over the edges that ``signoff/pending`` does not list. The row ``effort_holdout_CELL`` holds ``worst`` to at most 1 at each corner. CI fails when that row stands on the pending list.

A listed miss gives its measured ratio first::

   helva-effort:nor2_4/B/fall/ff  ratio 1.368; 7.16 ps at h=8 against a bound of 5.24 ps

The bench fails, and so the row fails, when a listed edge meets the bound again (its row must then be removed), when the run measures another ratio than the row gives (beyond 1% and 0.005), when a row names a cell, arc or corner that the kit does not have, and when every edge of the cell is listed, because the gate never passes on nothing. The header's process is checked as well: ``SIGNOFF_PROCESS`` and any ``corners/`` model file that the header includes must name the corner's process.

``make test`` extracts the cells before it runs sign-off. The extract bench writes ``build/extracted`` again while the effort benches run, so every reader holds a shared lock on ``build/extracted/.lock`` while it reads the netlists and their stamps.

Results
-------

The tables below come from ``helva effort`` at commit 932ae89, the first with each edge in a transient of its own, run on five cores (``taskset -c 0-4 ... --jobs 5``) while other runs shared the machine, and were written by ``doc/effort_tables.py`` from its ``build/effort`` files. The 66 decks took 15 min 42 s of wall time.

Tau and p_inv:

======  ===========  ========  ======
Corner  Output edge  tau (ps)  p_inv
======  ===========  ========  ======
tt      rise         25.8119   0.4832
tt      fall         17.4917   0.5516
ss      rise         35.5858   0.5846
ss      fall         27.6772   0.5397
ff      rise         24.0022   0.3383
ff      fall         11.3424   0.7131
======  ===========  ========  ======

g, p and the worst error at fanouts 3, 5 and 8 (ps, with its ratio to the bound and its fanout); "miss" marks an edge left out of the effort table and listed:

=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
Cell     Arc           Edge  g tt    p tt    worst tt            g ss    p ss    worst ss            g ff    p ff    worst ff
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
inv_2    A             rise  1.0000  0.4832  -3.16 (0.28, h=8)   1.0000  0.5846  -2.45 (0.16, h=8)   1.0000  0.3383  -5.59 (0.54, h=8)
inv_2    A             fall  1.0000  0.5516  +1.44 (0.19, h=8)   1.0000  0.5397  +0.29 (0.06, h=3)   1.0000  0.7131  +4.54 (0.96, h=8)
nand3_1  A             rise  1.3911  1.5982  -2.82 (0.17, h=8)   1.5509  1.9060  -3.85 (0.15, h=8)   1.1509  1.2609  -2.20 (0.17, h=8)
nand3_1  A             fall  1.5857  2.1001  -2.06 (0.16, h=8)   1.6202  2.3475  -3.00 (0.14, h=8)   1.7285  2.0018  +0.88 (0.22, h=3)
nand3_1  B             rise  1.4052  2.0765  -3.56 (0.20, h=8)   1.5648  2.4078  -4.80 (0.18, h=8)   1.1725  1.6847  -2.90 (0.22, h=8)
nand3_1  B             fall  1.5294  2.6819  -2.51 (0.19, h=8)   1.5746  3.0137  -3.67 (0.17, h=8)   1.6657  2.6012  -1.69 (0.18, h=8)
nand3_1  C             rise  1.3574  2.3731  -2.70 (0.16, h=8)   1.4960  2.7042  -4.57 (0.17, h=8)   1.1145  2.0376  -2.97 (0.22, h=8)
nand3_1  C             fall  1.3119  3.0290  -1.21 (0.10, h=8)   1.4117  3.3748  -0.37 (0.04, h=3)   1.4167  2.8294  +0.63 (0.16, h=3)
nor2_4   A             rise  1.6801  2.0714  -3.08 (0.15, h=8)   1.6916  2.4145  -2.75 (0.10, h=8)   1.5692  1.6498  -9.62 (0.55, h=8)
nor2_4   A             fall  1.3849  1.3711  +0.26 (0.05, h=3)   1.4527  1.3975  +1.38 (0.17, h=3)   1.3224  1.4685  +5.60 (0.85, h=8)
nor2_4   B             rise  1.8180  1.1254  -12.78 (0.61, h=8)  1.7746  1.4325  -6.61 (0.23, h=8)   1.8078  0.7095  +3.44 (0.48, h=3)
nor2_4   B             fall  1.3747  1.0129  +7.80 (0.77, h=8)   1.5152  0.9749  +0.61 (0.08, h=3)   1.0630  1.3592  +7.16 (1.37, h=8) miss
a21oi_2  A1            rise  1.7640  2.5146  -3.08 (0.14, h=8)   1.8450  2.9342  -2.13 (0.07, h=8)   1.5669  2.0068  -3.31 (0.19, h=8)
a21oi_2  A1            fall  1.6788  1.9874  +0.68 (0.11, h=3)   1.7321  2.1459  +1.52 (0.15, h=3)   1.7227  1.9492  +0.31 (0.08, h=3)
a21oi_2  A2            rise  1.9120  3.3720  -2.71 (0.11, h=8)   2.0013  3.8068  -3.87 (0.11, h=8)   1.6934  2.7760  -2.20 (0.11, h=8)
a21oi_2  A2            fall  1.6177  2.3685  +0.50 (0.08, h=3)   1.6949  2.5680  +0.32 (0.03, h=3)   1.6783  2.3557  -0.16 (0.04, h=3)
a21oi_2  B1.A1=0.A2=0  rise  1.3951  0.9115  -5.26 (0.33, h=8)   1.4000  1.1101  -4.29 (0.19, h=8)   1.3519  0.6294  -7.46 (0.53, h=8)
a21oi_2  B1.A1=0.A2=0  fall  1.2247  0.8520  +2.38 (0.26, h=8)   1.2811  0.8625  +0.59 (0.09, h=3)   1.1146  1.0436  +5.80 (1.08, h=8) miss
a21oi_2  B1.A1=0.A2=1  rise  1.8391  1.0579  -10.85 (0.52, h=8)  1.8099  1.3434  -5.94 (0.21, h=8)   1.8025  0.6738  +3.02 (0.42, h=3)
a21oi_2  B1.A1=0.A2=1  fall  1.3781  1.0066  +6.65 (0.65, h=8)   1.5105  0.9869  +1.08 (0.06, h=8)   1.1025  1.2991  +6.49 (1.20, h=8) miss
a21oi_2  B1.A1=1.A2=0  rise  1.8408  2.1976  -8.70 (0.39, h=8)   1.8162  2.5448  -4.41 (0.14, h=8)   1.7009  1.8118  -0.83 (0.04, h=8)
a21oi_2  B1.A1=1.A2=0  fall  1.3394  1.1032  +5.02 (0.50, h=8)   1.4771  1.0913  +0.89 (0.12, h=3)   1.2078  1.1078  -1.08 (0.18, h=8)
mux2i_1  A0.A1=0.S=0   rise  1.9166  1.6878  +1.60 (0.17, h=3)   2.0050  2.0329  -5.37 (0.17, h=8)   1.6775  1.2894  -4.16 (0.23, h=8)
mux2i_1  A0.A1=0.S=0   fall  1.7883  2.7351  -0.82 (0.05, h=8)   1.8655  3.0292  +0.81 (0.07, h=3)   1.8149  2.6015  +0.34 (0.07, h=3)
mux2i_1  A0.A1=1.S=0   rise  1.9706  3.2567  -3.75 (0.15, h=8)   2.0531  3.7531  -3.25 (0.09, h=8)   1.7719  2.5100  +1.55 (0.17, h=3)
mux2i_1  A0.A1=1.S=0   fall  1.6894  1.6646  +1.09 (0.19, h=3)   1.7807  1.8230  +1.78 (0.18, h=3)   1.6135  1.7112  -0.32 (0.06, h=5)
mux2i_1  A1.A0=0.S=1   rise  2.0652  1.8657  -5.35 (0.22, h=8)   2.1576  2.2486  -7.51 (0.21, h=8)   1.8222  1.3975  -6.74 (0.35, h=8)
mux2i_1  A1.A0=0.S=1   fall  2.0492  2.9872  +0.18 (0.02, h=3)   2.1425  3.3416  +0.50 (0.04, h=3)   2.0645  2.8408  +1.91 (0.18, h=8)
mux2i_1  A1.A0=1.S=1   rise  2.1158  3.3216  -6.06 (0.23, h=8)   2.1978  3.8333  -4.19 (0.11, h=8)   1.9263  2.5357  +2.10 (0.21, h=3)
mux2i_1  A1.A0=1.S=1   fall  1.8603  1.6232  +1.22 (0.19, h=3)   1.9671  1.7639  +2.35 (0.22, h=3)   1.7418  1.7335  -0.41 (0.10, h=3)
mux2i_1  S.A0=0.A1=1   rise  3.8604  3.4258  -12.74 (0.28, h=8)  3.9538  4.0322  -11.79 (0.18, h=8)  3.5176  2.6900  -14.92 (0.40, h=8)
mux2i_1  S.A0=0.A1=1   fall  3.2466  2.7321  +7.37 (0.30, h=8)   3.4807  2.8135  +3.46 (0.08, h=8)   3.1251  3.0237  +10.93 (0.71, h=8)
mux2i_1  S.A0=1.A1=0   rise  3.2260  5.5783  +12.05 (0.30, h=8)  3.5544  6.2450  +18.51 (0.30, h=8)  2.6975  4.4670  +6.73 (0.22, h=8)
mux2i_1  S.A0=1.A1=0   fall  2.1099  5.8049  +6.59 (0.34, h=8)   2.2236  5.9091  +11.66 (0.36, h=8)  2.1053  6.5516  +3.82 (0.29, h=8)
xnor2_1  A.B=0         rise  3.5103  3.5076  -2.90 (0.07, h=8)   3.6468  3.9736  -5.39 (0.09, h=8)   3.0806  2.9439  -1.16 (0.04, h=8)
xnor2_1  A.B=0         fall  2.7609  2.9505  +0.51 (0.02, h=8)   2.9402  3.1644  +2.49 (0.07, h=8)   2.8509  2.8357  +0.33 (0.05, h=3)
xnor2_1  A.B=1         rise  1.7163  3.3833  +8.04 (0.37, h=8)   1.7925  4.0020  +9.89 (0.31, h=8)   1.5726  2.6127  +7.69 (0.43, h=8)
xnor2_1  A.B=1         fall  2.1310  5.7252  +7.25 (0.37, h=8)   2.2409  5.6233  +12.66 (0.40, h=8)  2.1181  6.8008  +4.30 (0.32, h=8)
xnor2_1  B.A=0         rise  3.8054  2.7577  +2.02 (0.11, h=3)   3.9669  3.2050  -5.63 (0.09, h=8)   3.2997  2.2997  -5.39 (0.16, h=8)
xnor2_1  B.A=0         fall  2.6660  2.4045  -0.83 (0.09, h=3)   2.8994  2.5276  +1.86 (0.05, h=8)   2.6772  2.2806  +3.77 (0.28, h=8)
xnor2_1  B.A=1         rise  1.6268  3.4263  +8.27 (0.40, h=8)   1.7305  4.0364  +11.23 (0.36, h=8)  1.4689  2.6059  +6.74 (0.40, h=8)
xnor2_1  B.A=1         fall  2.2479  5.7081  +6.80 (0.33, h=8)   2.3808  5.7295  +12.11 (0.36, h=8)  2.2189  6.5730  +3.74 (0.28, h=8)
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================

Against the run of the one-transient chain, ``helva effort`` at commit 1cca97e on the same machine (which printed the same figures as the run at commit 16c288e that this guide gave before), 95 of the 126 rows moved at the table's rounding. ``doc/effort_tables.py build --before OLD_BUILD`` lists them all. The parasitic delay of the second edge grew by up to 10.9% (xnor2_1 B with A = 0, falling, ss), and the logical effort moved by at most 1.3%. tau moved by at most 0.0003 ps, because inv_2 has no stack. The twelve rows with the largest change of p:

=======  ============  ====  ======  ========  =======  ========  =======  ==========  ============  ===========
Cell     Arc           Edge  Corner  g before  g after  p before  p after  p change %  ratio before  ratio after
=======  ============  ====  ======  ========  =======  ========  =======  ==========  ============  ===========
xnor2_1  A.B=0         fall  ss      2.9255    2.9402   2.9095    3.1644   +8.76       0.009         0.068
nand3_1  C             fall  ss      1.4030    1.4117   3.1208    3.3748   +8.14       0.024         0.035
xnor2_1  B.A=0         fall  ss      2.8967    2.8994   2.2795    2.5276   +10.88      0.026         0.052
xnor2_1  B.A=0         fall  tt      2.6935    2.6660   2.1808    2.4045   +10.26      0.054         0.091
mux2i_1  S.A0=0.A1=1   fall  ss      3.4740    3.4807   2.6106    2.8135   +7.77       0.029         0.082
nand3_1  C             fall  tt      1.3205    1.3119   2.8265    3.0290   +7.16       0.119         0.102
xnor2_1  A.B=0         fall  tt      2.7732    2.7609   2.7523    2.9505   +7.20       0.023         0.023
mux2i_1  S.A0=0.A1=1   fall  tt      3.2681    3.2466   2.5502    2.7321   +7.13       0.281         0.298
mux2i_1  A1.A0=0.S=1   fall  ss      2.1147    2.1425   3.1999    3.3416   +4.43       0.082         0.037
xnor2_1  B.A=0         fall  ff      2.7063    2.6772   2.1456    2.2806   +6.29       0.311         0.284
nand3_1  B             fall  ss      1.5655    1.5746   2.8795    3.0137   +4.66       0.180         0.169
mux2i_1  S.A0=1.A1=0   rise  ss      3.5509    3.5544   6.1156    6.2450   +2.12       0.305         0.304
=======  ============  ====  ======  ========  =======  ========  =======  ==========  ============  ===========

Sign-off's effort benches in ``make signoff`` at 16b88de printed the same worst ratio per cell as these tables, from 0.223 (nand3_1) to 0.962 (inv_2), with the listed misses left out. No listed miss passes and no new one appears. The three misses moved by at most 0.0005 of the bound, a21oi_2 B1 with A1 = A2 = 0 from 1.0812 to 1.0817.

Three falling edges at ff miss the bound, all at h = 8, and are listed: nor2_4 B (7.16 ps against 5.24 ps) and a21oi_2 B1 with A1 = 0 (5.80 ps against 5.36 ps with A2 = 0, 6.49 ps against 5.41 ps with A2 = 1). Every other arc, edge and corner passes, the next closest being inv_2 falling at ff.

That inv_2 case is the tightest one in the plan's trial, which gave 4.60 ps against 4.67 ps. Here, at ff, falling output, h = 8, the fit predicts 4.53 ps more than the direct run, against a bound of 4.71 ps (ratio 0.962). Falling delays at ff curve down at large fanouts because the driving stage's rise, which sets the measured stage's input slew, is about twice as slow as its fall there (tau 24.0 ps rising against 11.3 ps falling). Rising delays curve up, because each real copy loads more as the edge slows. Both curvatures grow with h, so fanout 8, past the fitted range, is where every one of the worst errors sits.

Limits
------

* The load copies' outputs are left unloaded, so their Miller capacitance is that of a fast output edge. In the review of this stage, before the lead stage was added, 20 fF on each load output moved inv_2's rising delay at tt and h = 4 by 1.9%.
* tau and p_inv come from inv_2 only, and g = 1 is its definition, not a measurement.
* The fit is per corner. How much of tau's change between corners the probe's Vth and specific current explain is the next step.
