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

The lead stage is there because the shaping inverter drives a single input, so its edges are fast. Without it the driving stage's output, which is the measured stage's input, was too fast as well. In the run of commit 2c47649, which had no lead stage, inv_2 at tt and h = 8 saw an input fall slew of 86.8 ps against its own output fall slew of 130.2 ps, and rising delays at h = 8 came out 5 to 7% low. With the lead stage the measured stage's input slew matches its own output slew of the same edge within 4.3% at h = 8 on every arc and corner. A second lead stage moved tau by less than 0.01%. At h = 1 the two still differ by up to 19.5% (mux2i_1 A1 with A0 = 0, ss, rising), because the load copies' outputs are unloaded, so their inputs carry more Miller capacitance than the measured stage's loaded output gives its own input. The table gives this difference for every arc and edge as ``input_slew_error_pct``, the worst over the fanouts.

The loads are real subcircuit copies, never one copy with a multiplier. In ngspice 45 ``m`` does not scale the parasitic capacitors of an extracted cell. ``tests/effort.rs`` runs inv_2 at tt with every stage but the measured one at fanout 1. Four real copies on the measured stage give 91.46 ps rising and 48.43 ps falling, and one copy given ``m=4`` gives 44.69 ps and 30.34 ps. The test fails if the single copy with ``m=4`` is not at least 10% faster on both edges.

Copies 2 to 8 on the output of each stage hang on 1 Gohm resistors. The control block switches the first h of them in (1 ohm) with ``alter`` before each fanout's transient, so the model library is loaded once per deck for all seven fanouts. A copy that is switched out stays at its DC level, because 1 Gohm against a few fF is microseconds.

Delay is timed from the measured stage's input to its output, and slew on its output, at the delay and slew thresholds of the kit's tt Liberty header (``sky130_fd_sc_hd__tt_025C_1v80.lib``): 50% for both input and output, and 20% to 80% for slew, on both edges. ``src/liberty/header.rs`` reads only these eight attributes and stops at the first cell. A missing or garbled one is an error that names it. The same levels serve all three corners.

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

   helva-effort:nor2_4/B/fall/ff  ratio 1.363; 7.14 ps at h=8 against a bound of 5.24 ps

The bench fails, and so the row fails, when a listed edge meets the bound again (its row must then be removed), when the run measures another ratio than the row gives (beyond 1% and 0.005), when a row names a cell, arc or corner that the kit does not have, and when every edge of the cell is listed, because the gate never passes on nothing. The header's process is checked as well: ``SIGNOFF_PROCESS`` and any ``corners/`` model file that the header includes must name the corner's process.

``make test`` extracts the cells before it runs sign-off. The extract bench writes ``build/extracted`` again while the effort benches run, so every reader holds a shared lock on ``build/extracted/.lock`` while it reads the netlists and their stamps.

Results
-------

The tables below come from ``helva effort`` at commit f3c7465 with an empty cache, run on two cores (``taskset -c 2,3 ... --jobs 2``), and were written by ``doc/effort_tables.py`` from its ``build/effort`` files. The 66 decks took 5 min 37 s of wall time and 10 min 9 s of CPU time. Sign-off's benches printed the same figures.

Tau and p_inv:

======  ===========  ========  ======
Corner  Output edge  tau (ps)  p_inv
======  ===========  ========  ======
tt      rise         24.1766   0.5820
tt      fall         17.4824   0.5520
ss      rise         33.5678   0.6726
ss      fall         27.6398   0.5403
ff      rise         22.3855   0.4371
ff      fall         11.3499   0.7130
======  ===========  ========  ======

g, p and the worst error at fanouts 3, 5 and 8 (ps, with its ratio to the bound and its fanout); "miss" marks an edge left out of the effort table and listed:

=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
Cell     Arc           Edge  g tt    p tt    worst tt            g ss    p ss    worst ss            g ff    p ff    worst ff
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================
inv_2    A             rise  1.0000  0.5820  -3.48 (0.33, h=8)   1.0000  0.6726  -2.98 (0.20, h=8)   1.0000  0.4371  -5.31 (0.55, h=8)
inv_2    A             fall  1.0000  0.5520  +1.41 (0.19, h=8)   1.0000  0.5403  +0.32 (0.07, h=3)   1.0000  0.7130  +4.45 (0.94, h=8)
nand3_1  A             rise  1.4580  1.7023  -3.40 (0.21, h=8)   1.6243  2.0123  -4.77 (0.19, h=8)   1.1985  1.3540  -2.57 (0.21, h=8)
nand3_1  A             fall  1.5525  2.0629  +1.24 (0.21, h=3)   1.5663  2.2961  -4.31 (0.21, h=8)   1.7137  1.9815  +1.00 (0.25, h=3)
nand3_1  B             rise  1.4724  2.2062  -3.95 (0.23, h=8)   1.6389  2.5394  -5.52 (0.21, h=8)   1.2253  1.7971  -2.91 (0.22, h=8)
nand3_1  B             fall  1.4971  2.6622  -3.15 (0.24, h=8)   1.5185  2.9925  -4.90 (0.23, h=8)   1.6551  2.5844  +0.85 (0.20, h=3)
nand3_1  C             rise  1.4211  2.5350  -2.56 (0.15, h=8)   1.5706  2.8595  -4.59 (0.18, h=8)   1.1795  2.1482  -3.14 (0.24, h=8)
nand3_1  C             fall  1.2922  3.0207  -1.04 (0.09, h=8)   1.3701  3.3670  -0.86 (0.04, h=8)   1.4000  2.8427  +0.64 (0.16, h=3)
nor2_4   A             rise  1.6604  2.1654  -3.32 (0.18, h=8)   1.6642  2.4447  -2.74 (0.10, h=8)   1.5628  1.7738  -9.48 (0.58, h=8)
nor2_4   A             fall  1.3858  1.3653  +0.25 (0.05, h=3)   1.4539  1.3964  +1.43 (0.18, h=3)   1.3157  1.4687  +5.85 (0.90, h=8)
nor2_4   B             rise  1.8039  1.2901  -11.56 (0.59, h=8)  1.7444  1.5903  -7.08 (0.27, h=8)   1.8073  0.8736  +3.19 (0.46, h=3)
nor2_4   B             fall  1.3711  1.0165  +7.50 (0.74, h=8)   1.5156  0.9777  +0.67 (0.09, h=3)   1.0637  1.3536  +6.69 (1.27, h=8) miss
a21oi_2  A1            rise  1.7922  2.4859  -2.72 (0.13, h=8)   1.8741  2.8157  -2.06 (0.07, h=8)   1.5913  2.0392  -3.09 (0.19, h=8)
a21oi_2  A1            fall  1.6789  1.9787  +0.80 (0.13, h=3)   1.7320  2.1358  +1.65 (0.16, h=3)   1.7207  1.9422  +0.32 (0.08, h=3)
a21oi_2  A2            rise  1.9460  3.4023  -3.36 (0.15, h=8)   2.0338  3.7536  -2.73 (0.08, h=8)   1.7285  2.8501  -2.69 (0.14, h=8)
a21oi_2  A2            fall  1.6177  2.3638  +0.50 (0.08, h=3)   1.6948  2.5616  -1.01 (0.05, h=8)   1.6788  2.3427  +0.34 (0.04, h=8)
a21oi_2  B1.A1=0.A2=0  rise  1.3836  1.0099  -5.45 (0.37, h=8)   1.3821  1.1957  -4.69 (0.23, h=8)   1.3457  0.7339  -6.97 (0.53, h=8)
a21oi_2  B1.A1=0.A2=0  fall  1.2250  0.8502  +2.48 (0.27, h=8)   1.2820  0.8609  +0.66 (0.10, h=3)   1.1144  1.0401  +5.72 (1.07, h=8) miss
a21oi_2  B1.A1=0.A2=1  rise  1.8220  1.1669  -10.49 (0.54, h=8)  1.7807  1.4372  -6.85 (0.26, h=8)   1.8007  0.7845  +2.88 (0.42, h=3)
a21oi_2  B1.A1=0.A2=1  fall  1.3783  1.0005  +6.89 (0.68, h=8)   1.5108  0.9827  +1.30 (0.07, h=8)   1.1025  1.2907  +6.04 (1.11, h=8) miss
a21oi_2  B1.A1=1.A2=0  rise  1.8205  2.2738  -8.97 (0.43, h=8)   1.7817  2.5951  -6.26 (0.22, h=8)   1.6984  1.8930  -2.72 (0.16, h=8)
a21oi_2  B1.A1=1.A2=0  fall  1.3383  1.1101  +4.60 (0.46, h=8)   1.4766  1.0962  +0.99 (0.13, h=3)   1.2048  1.1288  +0.15 (0.02, h=8)
mux2i_1  A0.A1=0.S=0   rise  1.9307  1.7494  -4.30 (0.20, h=8)   2.0209  2.0669  -6.04 (0.20, h=8)   1.6891  1.3605  -4.62 (0.27, h=8)
mux2i_1  A0.A1=0.S=0   fall  1.7873  2.7067  +0.81 (0.12, h=3)   1.8554  3.0133  +1.51 (0.13, h=3)   1.8088  2.5843  +0.27 (0.06, h=3)
mux2i_1  A0.A1=1.S=0   rise  1.9892  3.2946  -5.30 (0.23, h=8)   2.0679  3.7490  -5.19 (0.15, h=8)   1.7841  2.5967  +1.79 (0.20, h=3)
mux2i_1  A0.A1=1.S=0   fall  1.6866  1.6743  +1.10 (0.19, h=3)   1.7784  1.8189  +2.20 (0.22, h=3)   1.6261  1.7030  +0.10 (0.03, h=3)
mux2i_1  A1.A0=0.S=1   rise  2.0621  1.9039  -6.06 (0.27, h=8)   2.1620  2.2301  -8.19 (0.25, h=8)   1.8162  1.4740  -6.63 (0.36, h=8)
mux2i_1  A1.A0=0.S=1   fall  2.0411  2.9597  +0.71 (0.09, h=3)   2.1261  3.3170  +1.40 (0.10, h=3)   2.0590  2.8159  +1.98 (0.18, h=8)
mux2i_1  A1.A0=1.S=1   rise  2.1352  3.3695  -7.21 (0.29, h=8)   2.2117  3.8425  -6.30 (0.17, h=8)   1.9356  2.6357  +2.29 (0.24, h=3)
mux2i_1  A1.A0=1.S=1   fall  1.8581  1.6290  +1.29 (0.21, h=3)   1.9658  1.7528  +2.71 (0.26, h=3)   1.7569  1.7202  -0.25 (0.06, h=3)
mux2i_1  S.A0=0.A1=1   rise  3.9600  3.3876  -12.59 (0.29, h=8)  4.0493  3.9086  -9.98 (0.16, h=8)   3.6206  2.6747  -16.86 (0.46, h=8)
mux2i_1  S.A0=0.A1=1   fall  3.2470  2.7243  +7.30 (0.30, h=8)   3.4832  2.8009  +3.03 (0.07, h=8)   3.1222  3.0057  +11.93 (0.78, h=8)
mux2i_1  S.A0=1.A1=0   rise  3.4420  5.8634  +11.74 (0.30, h=8)  3.7677  6.4887  +18.92 (0.31, h=8)  2.8945  4.7278  +7.03 (0.23, h=8)
mux2i_1  S.A0=1.A1=0   fall  2.1299  5.8004  +7.82 (0.40, h=8)   2.2481  5.9001  +12.95 (0.40, h=8)  2.1254  6.5426  +3.94 (0.30, h=8)
xnor2_1  A.B=0         rise  3.5908  3.6833  -2.30 (0.06, h=8)   3.7255  4.1178  -3.43 (0.06, h=8)   3.1531  3.1066  -1.93 (0.06, h=8)
xnor2_1  A.B=0         fall  2.7616  2.9517  +0.56 (0.03, h=8)   2.9452  3.1577  +2.23 (0.06, h=8)   2.8474  2.8325  +0.23 (0.04, h=3)
xnor2_1  A.B=1         rise  1.8196  3.5751  +7.92 (0.37, h=8)   1.8849  4.1824  +9.79 (0.31, h=8)   1.6772  2.7817  +7.54 (0.42, h=8)
xnor2_1  A.B=1         fall  2.1323  5.7246  +7.16 (0.37, h=8)   2.2440  5.6270  +12.62 (0.40, h=8)  2.1199  6.7903  +4.46 (0.34, h=8)
xnor2_1  B.A=0         rise  3.9113  2.9346  +1.54 (0.09, h=3)   4.0679  3.3567  -5.43 (0.09, h=8)   3.3928  2.4505  -6.10 (0.18, h=8)
xnor2_1  B.A=0         fall  2.6719  2.3907  +2.11 (0.10, h=8)   2.9005  2.5264  +2.14 (0.06, h=8)   2.6668  2.2961  +3.01 (0.23, h=8)
xnor2_1  B.A=1         rise  1.7423  3.6647  +8.30 (0.40, h=8)   1.8412  4.2865  +11.09 (0.35, h=8)  1.5808  2.7992  +6.81 (0.40, h=8)
xnor2_1  B.A=1         fall  2.2489  5.7068  +6.73 (0.33, h=8)   2.3841  5.7324  +12.09 (0.36, h=8)  2.2198  6.5621  +3.77 (0.28, h=8)
=======  ============  ====  ======  ======  ==================  ======  ======  ==================  ======  ======  ======================

Three falling edges at ff miss the bound, all at h = 8, and are listed: nor2_4 B (6.69 ps against 5.26 ps) and a21oi_2 B1 with A1 = 0 (5.72 ps against 5.36 ps with A2 = 0, 6.04 ps against 5.44 ps with A2 = 1). Every other arc, edge and corner passes, the next closest being inv_2 falling at ff.

That inv_2 case is the tightest in the plan's trial: at ff, falling output, h = 8 the fit predicts 4.45 ps more than the direct run, against a bound of 4.72 ps (ratio 0.94). Falling delays at ff curve down at large fanouts because the driving stage's rise, which sets the measured stage's input slew, is about twice as slow as its fall there (tau 22.4 ps rising against 11.3 ps falling). Rising delays curve up, because each real copy loads more as the edge slows. Both curvatures grow with h, so fanout 8, past the fitted range, is where every one of the worst errors sits.

Limits
------

* The load copies' outputs are left unloaded, so their Miller capacitance is that of a fast output edge. In the review of this stage, before the lead stage was added, 20 fF on each load output moved inv_2's rising delay at tt and h = 4 by 1.9%.
* tau and p_inv come from inv_2 only, and g = 1 is its definition, not a measurement.
* The fit is per corner. How much of tau's change between corners the probe's Vth and specific current explain is the next step.
