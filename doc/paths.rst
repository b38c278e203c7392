Path correlation
================

A path is a chain of 8 to 12 cells from the input port ``in`` to the output port ``out``, with wires and side loads on every net. HELVA times each path at tt, ss and ff, for a rising and a falling input edge, in four ways:

============================  ============================================================================================  ===========
Way                           How                                                                                           Role
============================  ============================================================================================  ===========
ngspice                       the whole path from the checked extracted netlists, with the same wires, loads and input ramp  reference
OpenSTA, HELVA's library      ``tcl/sta_paths.tcl`` with the corner's library, the netlist, its SDC and its SPEF             gate
OpenSTA, the kit's library    the same script with the kit's shipped library of that corner                                 finding
Effort model                  the sum over the stages of tau (g h + p)                                                      finding
============================  ============================================================================================  ===========

The arrival at ``out`` that OpenSTA gives with HELVA's library must lie within 10% of ngspice's on every case and input edge, at each corner. This is the accuracy gate over whole timed paths. The kit's library and the effort model are printed and written beside it, never gated.

You run the stage with ``make paths``, which first writes the effort table of the cells that the cases use (``helva effort``) and then runs ``helva paths`` on the cases of the sample. ``helva paths --case NAME --corner CORNER`` narrows a run. Each corner ends with a table of the cases, and ``build/paths/CORNER.csv`` holds every stage of every case and edge: the cell, arc, side state and output edge, the load, the delay and slew from ngspice and from both OpenSTA runs, and the effort model's delay.

Cases
-----

Each case is three files under ``tests/cases/paths/``: a structural Verilog netlist with the kit's cell and pin names (``NAME.v``), an SDC with the input transition and the output load (``NAME.sdc``), and a case file with the seed, the wire capacitance of every net and every tied input with its level (``NAME.toml``). The files are written by ``helva paths --generate`` and name it in their first line. Path stages are the instances ``p1`` to ``pN`` in path order, and side loads are ``s1`` upward, each with its output on a net of its own (``y_s1``).

The generator draws each case from its own seed over the cells that ``[paths]`` in ``kit/sky130hd.toml`` names for it:

==================  ========================================================
Setting             Value
==================  ========================================================
stages              8 to 12
side loads          0 to 3 on every net that a stage drives
wire                0.5 to 10 fF on every net, even in its logarithm
input transition    0.03 to 0.2 ns (20% to 80%), even in its logarithm
output load         2 to 20 fF, even in its logarithm
==================  ========================================================

The cases are drawn in the order of the kit file, and each stage takes a timing group that no earlier stage took while one is left. A side load is an input of a cell of the case, with its other inputs tied at random. Every tied input is a constant in the Verilog, a source in the ngspice deck and a ``set_case_analysis`` in OpenSTA, so all three time the same arc at every stage.

==========  ======  ==========  ==================================
Case        Stages  Side loads  Cells
==========  ======  ==========  ==================================
no_inv_2    8       9           the six but inv_2
no_nand3_1  8       8           the six but nand3_1
no_nor2_4   11      12          the six but nor2_4
no_a21oi_2  11      13          the six but a21oi_2
no_mux2i_1  11      23          the six but mux2i_1
no_xnor2_1  10      16          the six but xnor2_1
ci_a        10      20          inv_2, nand3_1
ci_b        10      14          inv_2, nand3_1
==========  ======  ==========  ==================================

The six ``no_`` cases take every one of the 17 timing groups of the six cells as a stage, both senses of xnor2_1 A and B and of mux2i_1 S included. Each of them leaves out one cell, a side load counting as use, so a corner that leaves a cell out of its library still times five cases. CI times ``ci_a`` and ``ci_b``, which use only inv_2 and nand3_1, the cells that CI's sample measures at every corner, and ``make signoff`` times all eight.

Side states
~~~~~~~~~~~

A timing group without ``when`` holds the slowest side state at every point, so a path stage through a group of several side states must take the state that gives the written value, or OpenSTA is slow on that stage. The generator reads each state's own table from ``build/nldm/tt/CELL.csv`` and takes the state whose delay tables lie nearest the written ones on both output edges, at the slew and load that HELVA's tables expect at that stage. ``helva paths`` then checks each such stage edge at the slew and load that OpenSTA reports, and the chosen state's own delay must lie within 1% of the written one.

On a21oi_2 B1 only A1 = 1, A2 = 0 gives the written table, on both edges and at every grid point of the three corners, so every B1 stage takes it and meets the check exactly. At the B1 stages of the cases, the other two states lie 5% to 31% below the written cell_rise. B1 is therefore timed in one side state only. A path whose B1 stage is tied otherwise is outside the gate, because OpenSTA is slow on that stage. One with A1 = A2 = 0 failed the 10% gate at ff.

mux2i_1 A0 and A1 cannot meet the check. Their written tables take rising outputs from one side state and falling outputs from the other (A0 from A1 = 1 and A1 = 0, A1 from A0 = 1 and A0 = 0), so no state gives a stage both written values. On the edge that the chosen state does not give, its own delay lies 4% to 12% below the written one, and OpenSTA is slow on that stage by as much. Each such arc and corner stands in ``signoff/pending`` as ``helva-paths:mux2i_1/ARC/CORNER`` with its worst ratio to the 1% limit, and ``helva paths`` fails on a miss that is not listed or on a listed arc that passes. Writing those groups with ``when`` would remove the miss.

Wires
-----

``helva paths`` writes each case's wires as ``build/paths/CASE.spef``. A net's wire sits on its driver's node (the port's node for ``in``), joined to every load pin by a 1 mohm ``*RES``, and the output port counts as a load pin. A side load's output net holds its wire on the driver's node alone. OpenSTA 3.1 reads a ``*D_NET`` with no ``*CAP``, or a ``*CAP`` with no ``*RES``, without a message and then loses the wire or the pins, so the resistors are needed. ``opensta_reads_each_wire_and_pin_from_the_spef`` in ``tests/paths_sta.rs`` reads ``report_net`` on ci_a with HELVA's tt library. On ``n1`` (0.969 fF of wire below 2.568 fF of pins) and on ``in`` (8.361 fF of wire above 4.706 fF of pins) the pins plus the wire agree with the case within 0.013 fF, where the test allows 0.1 fF. The same SPEF written without its ``*RES`` lines fails the test. No wire-load model is set, and OpenSTA applies none unless one is named, although the kit's libraries declare ``default_wire_load``.

ngspice
-------

``decks/path.sp`` holds one case at one corner: the corner's models, the checked C-only netlist of every cell that the case uses, the supply, a source on every tied input, every instance, a capacitor of the case's wire on every net and the output load on ``out``. The input ramp runs from rail to rail in the input transition over 0.6, so that its 20% to 80% time is the SDC's. Two transients follow, rising input then falling input, each from its own operating point. Each stage output's 50% crossing is measured in the edge that the stage must switch, with its 20% and 80% crossings, and a stage that does not switch that way leaves a measure missing, which fails the run. A settle flag requires every stage output within 2% of the supply from its rail at the end. Each transient lasts the ramp and twice the arrival that HELVA's tables expect, and its largest step is the fastest slew that they expect over 20.

``ci_b_at_tt_against_a_hand_deck`` in ``tests/paths_deck.rs`` compares the deck with a second simulation, ``tests/cases/paths/ci_b_tt.sp``, written directly as a plain deck with its own instances, sources and measures and a fixed 0.5 ps step. The arrivals agree within 0.012% on both edges, against the test's 1%:

==========  ============  ============  ==========
Input edge  Deck (ps)     Hand (ps)     Difference
==========  ============  ============  ==========
rising      1399.885      1400.006      -0.009%
falling     1532.333      1532.147      +0.012%
==========  ============  ============  ==========

The rising arrival against the hand deck's falling one is 8.6% off, and twice an arrival 100% off, so exchanged edges or a factor of 2 fail the test.

OpenSTA
-------

``tcl/sta_paths.tcl`` reads one library, the case's Verilog and SDC, and its SPEF, sets ``set_case_analysis`` on every tied input and reports the path from ``in`` to ``out`` for each input edge, with each stage's delay, slew and load.

The script also disables, with ``set_disable_timing``, each stage's timing edge of the other sense. xnor2_1 A and B and mux2i_1 S have a group of each sense, and OpenSTA 3.1 drops the delay of the group that the tied input turns off but still passes on the greater of both groups' output slews. On an xnor2_1 stage with B high at tt (28.65 ps in, 7.82 fF) it gave 77.60 ps where the positive-unate group gives 73.96 ps, and on no_nor2_4 at ss it gave 667.6 ps where the stage's own group gives 306.2 ps, so that the next stage came out 50% slow. The kit's library is read the same way, because its groups have the same form. ``helva paths`` checks every stage that OpenSTA times with HELVA's library: its load must be the net's wire, pins and port load within 0.1 fF, and its output slew the stage's own transition table at OpenSTA's input slew and load within 0.1%. ``opensta_takes_each_binate_stage_slew_from_its_own_group`` in ``tests/paths.rs`` runs a short case through xnor2_1 and a21oi_2 B1 at tt, which CI's library holds, and shows that the check fails without the disabled edges. At tt, HELVA's library is the signed one, ``build/lib/tt/helva_tt.lib``. ss and ff are left out of the signed library for their kit medians, so there OpenSTA reads the library that ``make lib`` writes from the same tables under ``build/paths/lib/CORNER/``. ``helva paths`` first checks that HELVA's library holds exactly the tables of ``build/nldm/CORNER/``, and refuses one from an earlier run. Any line that OpenSTA prints outside its reports, a report with no path, an unparsed line and a stage missing or out of order fail the run. OpenSTA must also switch every stage the way ngspice does, with both libraries.

Effort model
------------

The effort model's delay of a stage is tau (g h + p), with g and p of the stage's arc and output edge and tau of that edge from ``build/effort/CORNER.csv``. The electrical effort h is the stage's output load (its wire, the pins on its net and, on ``out``, the output load) over its own input pin, each pin at its mean capacitance from ``build/nldm/CORNER/CELL.csv``, because the effort sweeps load a stage with copies of its own pin. A stage whose arc edge stands in ``signoff/pending`` as an effort miss at that corner is not predicted, and the case's effort figure is printed as held back with that row. The model has no input slew, so it is accurate only inside its own domain, the equal-effort chain that its hold-out bound gates.

The prediction of ``ci_b`` at tt was worked out by hand from the effort table that ``helva effort`` wrote at ec2de82 (tau 25.8119 ps rising and 17.4917 ps falling) and the pin capacitances of the tt tables (inv_2 A 4.706 fF, nand3_1 A, B and C 2.494, 2.568 and 2.448 fF). For the rising input, the stages fall and rise in turn:

=====  =======  ===  ======  ==========  ========  =======  ======  ======  ==========
Stage  Cell     Pin  Output  Load (fF)   Cin (fF)  h        g       p       Delay (ps)
=====  =======  ===  ======  ==========  ========  =======  ======  ======  ==========
p1     nand3_1  A    fall    3.957       2.494     1.5867   1.5857  2.1001  80.74
p2     nand3_1  A    rise    10.431      2.494     4.1827   1.3911  1.5982  191.44
p3     inv_2    A    fall    4.922       4.706     1.0459   1       0.5516  27.94
p4     nand3_1  B    rise    8.871       2.568     3.4539   1.4052  2.0765  178.87
p5     inv_2    A    fall    12.890      4.706     2.7388   1       0.5516  57.55
p6     nand3_1  C    rise    21.295      2.448     8.7001   1.3574  2.3731  366.08
p7     nand3_1  B    fall    8.886       2.568     3.4597   1.5294  2.6819  139.46
p8     nand3_1  C    rise    7.852       2.448     3.2082   1.3574  2.3731  173.66
p9     inv_2    A    fall    17.080      4.706     3.6291   1       0.5516  73.13
p10    nand3_1  C    rise    26.122      2.448     10.6725  1.3574  2.3731  435.19
=====  =======  ===  ======  ==========  ========  =======  ======  ======  ==========

The sum is 1724.07 ps. The falling input takes the other edge of each arc, with the same h, and gives 1475.26 ps. ``effort_prediction_of_ci_b_at_tt_against_the_guide`` in ``tests/paths.rs`` holds ``helva paths``'s prediction within 0.05% of both, and shows that the exchanged edges (14.4% and 16.9% off) and twice the delay fail. When the effort table or the tt tables change, this calculation must be made again. Against ngspice the rising input is 23.2% slow, mostly at p6 and p10, whose h of 8.7 and 10.7 lie past the fanouts that the model was fitted on (1 to 6) and checked at (up to 8).

Gate
----

``signoff/helva.toml`` holds a row per corner, ``paths_tt``, ``paths_ss`` and ``paths_ff``, on the ``paths`` bench of each sample file, which runs ``helva paths`` with the sample's cases at the sign-off corner. The bench prints ``worst``, the greatest error of OpenSTA with HELVA's library against ngspice over every case and input edge, over 10%, and each row holds it to at most 1 at its corner. A case whose path takes an arc that the pending list leaves out at a corner (a ``helva-nldm`` or ``helva-unseen`` row) is held back there and printed with that row, and a corner at which no case is timed fails. No arc is left out now, so every case is timed at every corner.

The gate's own tests are in ``src/paths/gate.rs``: the gate just inside and just past 10% at each corner, the worst error picked in either order over cases and over edges, a corner with every case held back, a missing or garbled arrival, and a stage that OpenSTA switches otherwise than ngspice. The deck reader, the OpenSTA parser and the effort table reader refuse a missing or garbled measure, report or row (``src/paths/deck.rs``, ``src/paths/sta.rs``, ``src/paths/effort.rs``), and an OpenSTA warning fails the run.

Results
-------

Every case meets the gate at every corner. The worst error of each way, over the eight cases and both input edges, from ``make signoff`` at 191194b (``helva paths`` at ec72974 gave the same figures):

======  ==============================  ===============================  ===============================
Corner  HELVA's library                 Kit's library                    Effort model
======  ==============================  ===============================  ===============================
tt      -3.79% (ci_a, fall)             -16.52% (ci_a, fall)             +29.41% (no_inv_2, rise)
ss      -4.99% (ci_a, fall)             +23.04% (no_a21oi_2, fall)       +34.93% (no_inv_2, rise)
ff      +5.04% (no_a21oi_2, fall)       -28.89% (ci_b, rise)             +20.87% (no_inv_2, rise)
======  ==============================  ===============================  ===============================

The gate's figures are 0.379, 0.499 and 0.504 of the bound, which sign-off's ``paths_tt``, ``paths_ss`` and ``paths_ff`` rows passed in that run (its ``report.json``; ``doc/results/signoff.txt`` prints failed items alone). CI times ci_a and ci_b alone, whose worst figures are 0.379, 0.499 and 0.258. Before the path script disabled the edges of the other sense, the same cases gave 0.561, 0.645 and 0.697, because OpenSTA passed on the slower slew at xnor2_1 and mux2i_1 S stages. The kit's library is slow at ss and fast at ff on every case, as its tables are against HELVA's in the corner study. At ff the effort model is held back on four case edges by ``helva-effort:nor2_4/B/fall/ff``. ``doc/results/paths.rst`` gives every case and one stage table.

The stage table of no_a21oi_2 with a falling input at ff, the worst case of HELVA's library, shows where the path error comes from. Most stages agree within 10 ps. At p8 (mux2i_1 A1 with A0 = 0, rising output) OpenSTA is 54 ps (17%) slow, and 6.4% of it is the written table's own, which holds the other side state (a listed side-state miss).

The gate judges arrivals, and a chain of inverting stages alternates output edges, so an error of rising outputs can cancel one of falling outputs. A library with rise and fall exchanged in every table came within 9.9% of ngspice at tt in a trial of the review, with the path script of the time. Such a library never reaches the gate, because ``helva paths`` refuses a library whose tables are not those of ``build/nldm``, the tables are held to ngspice at the unseen-point lattice, and sign-off's arcs check reruns the signed library. Each stage's delay from both libraries stands in ``build/paths/CORNER.csv`` beside ngspice's.
