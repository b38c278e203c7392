NLDM tables
===========

``helva nldm`` measures the delay and slew tables of every timing group of a cell, and its pin capacitances, directly in ngspice. A timing group is one related pin and one timing sense, as in the kit's own Liberty files. It covers one or more arcs (side states), and its four tables are cell_rise, cell_fall, rise_transition and fall_transition over input_net_transition (the first index) and total_output_net_capacitance (the second). Every point comes from a transient of HELVA's checked capacitance-only extraction of the cell (``build/extracted/CELL.spice``, read through its ``CELL.checked`` stamp), with the combined model library loaded once per deck. The tables are kept as CSV under ``build/nldm/CORNER/`` at every corner, whether or not a corner is later written as Liberty.

The six cells and their timing groups are:

==========  ======================================================================
Cell        Timing groups and their side states
==========  ======================================================================
inv_2       A negative_unate
nand3_1     A, B and C negative_unate, the other two inputs at 1
nor2_4      A and B negative_unate, the other input at 0
a21oi_2     A1 negative_unate with A2 = 1 and B1 = 0, A2 with A1 = 1 and B1 = 0,
            and B1 negative_unate with A1 A2 at 00, 01 and 10
mux2i_1     A0 negative_unate with S = 0 and A1 at 0 or 1, A1 with S = 1 and A0
            at 0 or 1, and S negative_unate with A0 = 0 and A1 = 1 and
            positive_unate with A0 = 1 and A1 = 0
xnor2_1     A and B negative_unate with the other input at 0, and positive_unate
            with it at 1
==========  ======================================================================

Side states
-----------

A timing group has no ``when``, as in the kit's files, so a tool reads one delay for every side state that the group covers. Sign-off requires that delay to be the slowest side state's. Each value of a group's four tables is therefore the greatest over its side states, taken at each point and in each table on its own, because a side state can be the slowest in one table, or in one region of a table, and not in another. Refinement judges the table as written: at each point between grid points, the greatest over the side states is compared with the interpolation of the written table. A value added to a group's grid is simulated for every side state. Each side state's own values stay in ``build/nldm/CORNER/CELL.csv`` as ``point`` records.

The side states of a21oi_2 B1 and of mux2i_1 A0 and A1 do not cross at any grid point of the measured tables. The table under "Results" counts, for each grid point, which side state gives the written value. mux2i_1 A0 takes its cell_rise and fall_transition from A1 = 1 and its cell_fall and rise_transition from A1 = 0, at every point and corner, so the rule per table matters there. ``greatest_is_taken_point_by_point_and_table_by_table`` and ``group_tables_hold_the_greatest`` in ``src/nldm.rs`` cover two side states that cross inside a table, in both orders.

``a21oi_2_b1_slowest_side_state_against_hand_decks`` in ``tests/nldm.rs`` runs HELVA's deck for the three side states of a21oi_2 B1 at 0.05 ns and 0.01 pF at tt, takes the greatest by the flow's own function, and compares it with a hand deck (``tests/cases/nldm/a21oi_2_b1_tt.sp``) in each side state:

================  ===============  ==========  ==========  ==========  ====================
Table             Slowest state    helva (ps)  hand (ps)   difference  fastest state (ps)
================  ===============  ==========  ==========  ==========  ====================
cell_rise         A1 = 1, A2 = 0   149.6929    149.7180    -0.017%     101.8782 (A1 A2 00)
cell_fall         A1 = 1, A2 = 0   44.2887     44.2897     -0.002%     43.9028 (A1 A2 00)
rise_transition   A1 = 1, A2 = 0   156.1633    156.1676    -0.003%     101.9855 (A1 A2 00)
fall_transition   A1 = 1, A2 = 0   34.0986     34.0662     +0.095%     29.4650 (A1 A2 01)
================  ===============  ==========  ==========  ==========  ====================

The hand decks find the same slowest state as HELVA in every table, and the written value lies within the test's 1% of it. Wherever the side states lie more than 2% apart (every table but cell_fall at this point), the fastest state's value in place of the slowest fails the comparison. With A1 and A2 low, both of their pfets conduct in series with B1's, and with one of them high only the other does, which is why the rising output sets the states furthest apart. The figures come from ``cargo test --release --test nldm a21oi_2 -- --nocapture`` on the working tree of issue 16 at 7b900e7.

Decks
-----

One deck holds one cell at one corner and one round of refinement (``nldm-CORNER-CELL-rROUND``). It carries the points of every arc of the cell, because each deck pays a model load of 5 to 6 s. Every input pin of the cell has a voltage source of its own (``vpin_A`` on net ``in_A``), the output drives a plain capacitor (``cload``), and the ``.control`` block sets both for each point with ``alter``. The side inputs of an arc are held at their levels by sources whose two pulse levels are equal.

Each point is two transients, one for each input edge, and each starts from the operating point with the input at its starting level. The input switches at 50 ps as a straight ramp whose 20% to 80% time is the slew index value. Delay runs from 50% of the input to 50% of the output, and slew from 20% to 80% of the output, the thresholds of the kit's tt header, which ``src/kit/header.rs`` reads. A negative unate arc gives cell_fall on the rising input and cell_rise on the falling one, and a positive unate arc the other way round. Negative delays are true values and are kept. At slow inputs and light loads the output of inv_2 crosses 50% before its input does, and its cell_fall is -30.1 ps at 1.5 ns and 1.48 fF at tt.

The first build timed both edges in one transient, the second edge half a window after the first. Sign-off's arcs check reruns each edge from the operating point, and at nor2_4 A at tt (0.0531 ns, 0.5 fF) it found cell_rise 74.57 ps where the table gave 70.92 ps (-4.9%, against 5%). The pull-up of nor2_4 holds a node between the pfets of A and B, which keeps charge from the earlier edge: by hand, the rising output takes 74.58 ps from the operating point, 70.79 ps 300 ps after a rising input edge and 72.25 ps 3 ns after it. A Liberty table is read as a single edge from a settled state, so each edge now has its own transient, and ``nor2_4_a_from_its_operating_point_against_a_hand_deck`` in ``tests/nldm.rs`` holds that point within 1% of a hand deck that starts from the operating point.

The window and the largest time step follow each point's expected output slews. Before its points, each arc runs learning transients at the four corners of its grid (smallest and largest slew, smallest and largest load), one for each edge, with 20 ns levels and a 20 ps step. Each point expects the rising and falling output slews that bilinear interpolation of these four gives. Each transient then lasts 50 ps, the full input ramp, six times the slower expected slew and 100 ps, and the largest step is the faster expected slew over 20. After each transient the deck checks that the output lies within 2% of the supply from the right rail at its end. A point that has not settled fails its cell and corner with the deck and the point named, and no value is written for it. A measure that fails or is missing fails the deck in the same way. Later rounds take the learned slews of the first round as numbers and run no learning transients.

``inv_2_tables_under_a_finer_step`` in ``tests/nldm.rs`` runs inv_2's 49 grid points and 36 cell centres at tt with 20 and with 80 steps per expected slew. In a run of ``cargo test --release --test nldm --test capacitance -- --nocapture`` at commit 7f4a268, the largest change of any value was 1.605 ps at 559.8 ps (cell_fall at 0.0531 ns and 0.331 pF), 0.29% and 0.57 of the 0.5% that the test allows. The second simulations below, of table points and of pin capacitance, were run in the same command.

Two points are compared with a second simulation, from decks written by hand in ``tests/cases/nldm/`` with a fixed 0.5 ps step, 3 ns levels and their own measures:

=================================  ===============  ==========  ==========  ==========
Point (tt)                         Table            helva (ps)  hand (ps)   difference
=================================  ===============  ==========  ==========  ==========
inv_2 A, 0.2 ns, 0.02 pF           cell_rise        180.4071    180.4120    -0.003%
                                   cell_fall        104.0572    104.0664    -0.009%
xnor2_1 A with B = 1, 0.05 ns,     cell_rise        126.1011    126.0815    +0.016%
0.005 pF (positive_unate)          cell_fall        134.1167    134.1228    -0.005%
=================================  ===============  ==========  ==========  ==========

The test allows 1%, and it shows that exchanged edges (73.4% and 6.0% apart on these points) and a factor of 2 fail that comparison.

Grid
----

Each group starts from the index values of the same cell in the kit's Liberty file of the same corner, which ``[nldm] liberty`` in ``kit/sky130hd.toml`` names: seven slews from 0.01 ns to 1.5 ns at tt and ff and to 5 ns at ss, and seven loads that differ per cell and corner (inv_2 to 0.331 pF at tt, 0.705 pF at ss and 0.434 pF at ff). ``src/kit/index.rs`` reads only the units, the table templates and the index values of the cell's timing groups. It never reads a table's values. A cell, group, index or unit that it can't read fails with the file and the cell named.

Refinement
----------

After a round, every point between the grid's points has been simulated as well: the centre of each grid cell, and the middle of each interval on each index line. Each of the four tables is interpolated there bilinearly and compared with the simulated value. The bound is the larger of 5% of the simulated value and 2 ps, the specification's limits for a point that a table never saw. A miss in the middle of an interval on an index line is split at that interval. A miss at a cell's centre is split on one axis, the one whose curvature predicts the larger interpolation error over the cell, h²/8 times the second derivative, taken from the second divided differences of the rows and columns that bound it. The four tables of a group share its grid, so a value added for one is simulated for all four and for every side state of the group.

The plan checked the centres alone. A review of the first build simulated the middle of every interval on every index line as well and found five groups that missed there while every centre passed, all on the lightest load or the slowest slew (nand3_1 B at ss, rise_transition, 1.045 times the bound at 0.1515 ns and 0.5 fF, and mux2i_1 A0 at tt, 1.024). The error at a centre is the mean of the errors along the two rows that bound it, and where a bend fades across the cell, the row where it is strong misses while the centre passes. Checking the index lines as well adds 84 points to a 7x7 grid and about 30% to the CPU time of the tables.

A check that passes within 0.75 of its bound (``follow_up`` in ``[nldm]``) is looked at again in the next round, at the quarter points of the intervals that it lies in: for a cell's centre, the eight points of the quarters and middles of its two intervals other than the centre, and for the middle of an interval on an index line, the two quarter points along the line. A miss there splits the same intervals as a miss at the place that it follows. Where a table spans a wide ratio across an interval, its relative error peaks off the middle. A review's draw of off-grid points found inv_2 A cell_fall at ff 5.1% off at 1.1887 ns and 270.3 fF, in the last interval of both axes (1.075 to 1.5 ns, 140.5 to 434.0 fF), whose centre had passed at 0.985. A sweep of that cell by direct runs gave 1.037 at its quarter point on the load axis (1.288 ns and 213.9 fF) and 1.075 at three eighths, so the quarter points find it. ``close_passes_alone_are_followed_up_at_quarter_points`` in ``src/nldm/grid.rs`` and ``close_pass_is_followed_up_and_a_miss_there_splits_its_interval`` in ``src/nldm.rs`` cover the rule, and ``review_point_of_inv_2_cell_fall_in_the_last_ff_interval`` in ``tests/nldm.rs`` keeps the review's point against a hand deck at ff.

The misses are served in order of their ratio to the bound, and no axis takes more than 16 values. The next round's deck holds only the points that are new to the grid, between its points or to be followed up, so earlier rounds stay in the cache. A midpoint of an earlier round often becomes a grid point of the next. A group whose only open checks are follow-ups waits a round for them, and a group that is split gets its follow-ups in the same deck as its new points. Refinement splits in rounds 1 to 5 and stops when every point between is within the bound or when no value can be added. Follow-ups still open after the last round are simulated with the lattice, and a miss there stands. A group that still misses is written out all the same, and the run names the key under which it must be listed in ``signoff/pending``, with its worst point, as a run with three rounds did for a21oi_2 B1 at ss::

   helva-nldm:a21oi_2/B1/negative_unate/ss  ratio 1.031; cell_fall quarter error 10.47 ps against a bound of 10.16 ps ...

The plan limited refinement to three rounds and 12 values an axis. With 12 values inv_2 A at ss stopped at 1.002 of the bound (cell_fall at 4.60 ns and 137 fF, both axes full). With the follow-ups and three rounds, five groups missed at a quarter point that no round was left to split (a21oi_2 B1 at ss, and inv_2 A, nor2_4 B, a21oi_2 A1 and xnor2_1 B at ff, 1.016 to 1.038). With five rounds and 16 values every group of the six cells passes at every corner, inv_2 A with 12x13 values at ss and 9x13 at ff. Both limits are the plan's, and the bound is unchanged.

A split can need no new point, when the follow-ups of the round before have already simulated every point of the new grid and every place between its points. The group is then judged on its new grid at once, as a round of its own with no deck, so a group's round can run ahead of its cell's. ``a_split_whose_points_are_all_simulated_is_judged_at_once`` in ``src/nldm.rs`` builds such a split, which stopped the cell with no lattice before this rule.

The Liberty writer leaves such a group out. The command compares its misses with the pending list and exits non-zero when a miss is not listed, when a listed group now passes, or when a listed ratio is more than 1% off the measured one.

Bilinear interpolation lives in ``src/nldm/grid.rs`` (``Table::interpolate``), which the Liberty stage and the unseen-point gate use as well. A point outside the table's index fails.

Unseen points
-------------

Refinement judges a table at the same places that tell it where to add values, so its checks can't show what the table gives elsewhere. The unseen-point gate simulates every group again at a fixed lattice that refinement never looks at, and holds each table to the same bound there, 5% or 2 ps.

The lattice of a grid has 4 values on each axis, 16 points in all. On each axis the values are evenly spaced in the logarithm from the logarithmic centre of the first interval to that of the last, so the first and the last interval each hold one, and each value is kept to 7 significant digits. The lattice follows the final grid, after refinement, and is the same on every run, because nothing random goes into it. On the kit's tt slew index (0.01 to 1.5 ns), before refinement adds a value, it is 0.01518, 0.06107, 0.2456 and 0.9880 ns. A lattice value that would fall on an index value fails, which ``lattice_on_an_index_value_fails`` in ``src/nldm/grid.rs`` shows with an index built for it.

``helva nldm`` asks for a group's lattice as soon as its grid is final, in the next deck of the cell, so most lattice points ride in a deck that refines another group, and the last lattice of a cell can take one round past refinement's three. A lattice point is simulated like a grid point, a transient per input edge from the operating point in every side state of the group, and the group's value there is the greatest over its side states. The CSV keeps these values as ``point`` records and the comparison as ``lattice`` records.

The gate, ``helva unseen``, reads ``build/nldm/CORNER/CELL.csv`` of every cell that the sample measures at that corner. The reader checks each file as it does for the Liberty writer, and also requires every lattice value to be the greatest of its side states' points and the lattice to be exactly that of the written grid. The gate then interpolates each table again at each lattice point and prints the worst error over its bound as ``worst``. It judges ss and ff in the same way although their Liberty is left out for the kit median, because their tables are HELVA's model of those corners against ngspice. ``written_tables_hold_exactly_the_values_of_the_csv`` in ``tests/liberty.rs`` shows that every per-cell Liberty file of a signed corner holds exactly the index and table values of its CSV, so the gate judges what the Liberty says.

A group that passes between its grid points and misses at its lattice is left out of the Liberty in the same way as a refinement miss, and ``helva nldm`` names its key with the worst lattice point::

   helva-unseen:inv_2/A/negative_unate/ff  ratio 1.076; cell_fall lattice error 34.71 ps against a bound of 32.25 ps ...

The gate leaves out every group that ``signoff/pending`` lists under ``helva-nldm`` or ``helva-unseen``, and fails when such a group passes after all. A corner with no group left, a missing or garbled file, and a lattice point outside its table fail the command too.

Sign-off runs the gate as the ``unseen`` bench at each corner. Three spec rows, ``unseen_tt``, ``unseen_ss`` and ``unseen_ff``, each restricted to its own corner, hold its figure to at most 1, so a fault at one corner fails that corner's item alone. ``make test`` prints the worst point of each corner after sign-off, which is where CI shows it, and ``make unseen`` prints it for the six cells after ``make lib``.

The lattice values are a figure that sign-off never simulates. ``xnor2_1_lattice_point_at_tt_against_a_hand_deck`` in ``tests/nldm.rs`` simulates the worst cell_rise lattice point of xnor2_1 A with B high at tt (0.9880 ns and 0.754 fF) again with a hand deck, ``tests/cases/nldm/xnor2_1_b1_tt.sp``. On the tables and netlists of CI's ``make test`` at 7d4eb9b the four table values agreed within 0.14%, while cell_rise in place of cell_fall was 52.9% off and twice cell_rise 100% off, and the hand deck gave the table's error there as 0.673 of the bound against the CSV's 0.674. The test requires a miss exactly where ``signoff/pending`` lists the group. It was taken at ss (4.115 ns and 3.89 fF, 0.201 of the bound) until CI's sample stopped measuring xnor2_1 at ss. Before refinement followed up close passes, that ss group missed at 1.028 in a last slew interval (1.77 to 5 ns) that was never split, and the ss hand deck confirmed it (1.029).

In ``make signoff`` at 7d4eb9b, in a fresh clone on six cores, the gate judged the six cells at each corner as follows. The figures come from the ``unseen`` bench of that sign-off run, on the tables of the clone's own ``make lib``, and are those of ``make signoff`` at 16b88de:

======  =====  ========================================================  ===================  =================  ========
Corner  Worst  Point                                                     Table, ngspice (ps)  Values judged      Left out
======  =====  ========================================================  ===================  =================  ========
tt      0.969  xnor2_1 A negative_unate cell_fall, 0.9880 ns, 0.75 fF    113.12, 118.88       1088 of 17 groups  none
ss      0.978  nor2_4 B negative_unate cell_fall, 4.5791 ns, 298.3 fF    1659.53, 1744.83     1088 of 17 groups  none
ff      0.963  a21oi_2 B1 negative_unate cell_fall, 1.2701 ns, 107.3 fF  349.18, 366.85       1088 of 17 groups  none
======  =====  ========================================================  ===================  =================  ========

CI's sample measures inv_2 and nand3_1 at every corner and xnor2_1, nor2_4 and a21oi_2 at tt. In its ``make test`` at 7d4eb9b the gate gave 0.969 at tt (the same point, over 832 values of 13 groups), 0.964 at ss (inv_2 A cell_fall at 4.579 ns and 385.2 fF, over 256 values of 4 groups) and 0.689 at ff (nand3_1 A cell_fall at 1.270 ns and 4.31 fF, over 256 values of 4 groups). The worst lattice point of each group and corner, written by ``doc/nldm_tables.py`` from the ``build/nldm`` of the six-cell run:

=======  ===========  =====================  =====================  ===============
Cell     Group        lattice tt             lattice ss             lattice ff
=======  ===========  =====================  =====================  ===============
inv_2    A negative   0.884 cell_fall        0.964 cell_fall        0.428 cell_fall
nand3_1  A negative   0.457 rise_transition  0.757 rise_transition  0.689 cell_fall
nand3_1  B negative   0.865 cell_fall        0.694 rise_transition  0.613 cell_fall
nand3_1  C negative   0.958 cell_fall        0.687 rise_transition  0.520 cell_fall
nor2_4   A negative   0.829 cell_fall        0.662 cell_fall        0.625 cell_fall
nor2_4   B negative   0.911 cell_fall        0.978 cell_fall        0.447 cell_fall
a21oi_2  A1 negative  0.625 cell_fall        0.788 cell_fall        0.811 cell_fall
a21oi_2  A2 negative  0.518 cell_fall        0.609 cell_fall        0.765 cell_fall
a21oi_2  B1 negative  0.738 cell_fall        0.798 cell_fall        0.963 cell_fall
mux2i_1  A0 negative  0.514 cell_fall        0.660 cell_fall        0.672 cell_fall
mux2i_1  A1 negative  0.921 cell_fall        0.650 cell_fall        0.695 cell_fall
mux2i_1  S negative   0.944 cell_fall        0.486 cell_fall        0.620 cell_fall
mux2i_1  S positive   0.473 cell_rise        0.884 cell_rise        0.649 cell_rise
xnor2_1  A negative   0.969 cell_fall        0.488 cell_fall        0.717 cell_fall
xnor2_1  A positive   0.674 cell_rise        0.200 cell_rise        0.266 cell_rise
xnor2_1  B negative   0.436 cell_fall        0.517 rise_transition  0.682 cell_fall
xnor2_1  B positive   0.665 cell_rise        0.213 cell_rise        0.270 cell_rise
=======  ===========  =====================  =====================  ===============

Every group passes at every corner. In ``make signoff`` at 229da69, before refinement followed up close passes, two groups passed between their grid points and missed at the lattice, xnor2_1 A positive_unate at ss (1.028) and inv_2 A at ff (1.076, cell_fall at 1.270 ns and 246.9 fF, in the last interval of both axes with the load axis at its 12 values), and inv_2 A missed between its grid points at ss (1.002). All three were left out and listed. The follow-ups split those intervals: inv_2 A at ff now ends at 9x13 with 0.428 at its lattice, and xnor2_1 A positive_unate at ss at 8x7 with 0.200. ``helva nldm`` asks for the lattice in the decks of later rounds, so a cell whose groups all pass in the first round pays one more deck.

The one-corner case is the planted fault ``tests/faults/unseen_ss_past.patch``, under which the gate reads every ss table 1.3% high and the tt and ff tables as written. It puts ss's worst lattice error past the bound, at 1.128 (inv_2 A rise_transition at 4.579 ns and 385.2 fF), and sign-off's ``unseen_ss`` item must then fail. At 7d4eb9b it did so in the faults check of ``make signoff``, over the six cells, from 0.978, and in that of CI's ``make test``, over inv_2 and nand3_1, from 0.964 (1.127519 in both reports). Twins of the gate just inside the bound at every corner, and one corner just past it in each of the three places, are unit tests in ``src/nldm/unseen.rs``.

Pin capacitance
---------------

rise_capacitance and fall_capacitance of each input are the charge that the input's source delivers over a full rising or falling swing, divided by the supply. The ramp has a 100 ps slew, the output drives the smallest index load, the side inputs are in the state of the pin's first arc, and the charge is integrated until the input, the output and the charge itself have settled (within 0.1%). ``capacitance`` is the mean of the two. These runs sit in the first round's deck.

Each edge of nor2_4 B is compared with a second simulation of the same quantity in ``tests/capacitance.rs``: a step through 10 kohm into the pin, the resistor's current integrated until the input settles. At tt the charge gives 9.5274 fF rising and 9.5295 fF falling, and the resistor 9.5321 fF and 9.5316 fF, within 0.05%. The check allows 2%, and a factor of 2 fails it.

Rise and fall agree within 1.5% on every pin of the six cells at tt, ss and ff (xnor2_1 A at ss), and within 0.022% on nor2_4 B at tt, because a settled full swing moves the same charge onto the pin as off it. The kit's files give rise and fall that differ by up to 14.9% (nor2_4 B at tt, 9.29 fF and 8.09 fF), which points to a charge taken over a shorter window. In the review of the tables, the charge of the same run taken over the input ramp alone gave 9.52 fF and 8.12 fF on nor2_4 B at tt. Exchanged rise and fall capacitances therefore pass the 2% cross-check. That case stays in ``tests/capacitance.rs`` and is listed in ``signoff/pending`` as ``helva-capacitance:nor2_4/B/exchanged_edges`` while it passes.

Liberty
-------

``helva lib`` (``make liberty``, which ``make lib`` runs after the tables) writes the tables of ``build/nldm/CORNER/`` as Liberty for the corners that sign-off is given, ``[liberty] corners`` in ``kit/sky130hd.toml``. Each cell becomes a complete one-cell library, ``build/lib/CORNER/cells/CELL.lib``, because OpenSTA 3.1 crashes on a bare cell group. The command then joins the files of a corner under their one header into ``build/lib/CORNER/helva_CORNER.lib``, which ``signoff/helva.toml`` names as the corner's ``lib``. Each file carries the templates of its own tables. The join takes the header that the files share once, with every template that one of them uses, and refuses files whose shared headers differ, a template of one name given two ways, and a cell that stands twice. The corner's folder is emptied first, and when the flow writes the signed corners it removes the folder of any other corner, so no stale library stays behind. OpenSTA then reads every file, and any message it prints fails the command and removes the corner's folder. With ``--left-out --out build/paths/lib`` (the second step of ``make liberty``) the command writes the corners left out for their kit median, ss and ff, in the same way under ``build/paths/lib/CORNER/`` for the path stage, with no simulation. ``check_tables`` in ``src/liberty/read.rs`` then reads every joined library back and refuses one that does not hold the tables of ``build/nldm/CORNER/``, a library left from an earlier run included. ``every_written_file_reads_in_opensta_with_no_message`` in ``tests/liberty.rs`` reads them again, because sign-off can't be given the per-cell files beside the joined library (it stops on a cell that stands twice in a corner).

A library holds:

- the header: the kit tt header's units (1 ns, 1 V, 1 mA, 1 kohm, 1 nW, 1 pF) and its delay and slew thresholds, ``default_max_transition`` from the kit's header (1.5 ns), the corner's ``operating_conditions`` named as the kit names them (``tt_025C_1v80``), a ``voltage_map`` for VPWR, VGND, VPB and VNB, and one ``lu_table_template`` for each grid size of the tables (``del_1_9_10``: input_net_transition by total_output_net_capacitance);
- per cell: ``area`` from the SIZE of the cell's macro in the kit's LEF; the pg_pins with their ``pg_type``, ``voltage_name`` and bias pins; each input with its direction, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``max_transition`` and related supply pins;
- the output with its ``function``, ``max_transition``, ``max_capacitance`` and one ``timing()`` group per related pin and sense, with ``timing_type : combinational`` and no ``when``. Each table carries its own index values and its values as the CSV holds them (10 and 7 decimals).

The function comes from the kit's Verilog model: ``src/kit/verilog.rs`` evaluates the cell over every input vector, and Quine-McCluskey gives the shortest sum of products (``(!A&!B) | (A&B)`` for xnor2_1). ``max_transition`` is 1.5 ns on every pin, which lies inside the slew index of every corner. ``max_capacitance`` is the load at which the slowest output transition, over inputs up to 1.5 ns, reaches 1.5 ns, found on the transition tables as they are interpolated, and never past the last load index.

Before writing, the command checks each cell against the kit: its groups must be those of ``kit/sky130hd.toml``, and each group's side states must give its sense in the Verilog function (xnor2_1 A is negative unate with B = 0 and positive unate with B = 1; exchanged senses fail). The CSV must hold together: every table value must be the greatest of its side states' points at that place, each of the four tables must be checked once at every centre and index-line midpoint of the final grid and at every quarter place that a close pass asks for and nowhere else, no point may lie where nothing uses it, every interpolated value between grid points must be the interpolation of the table, and each group's first grid must be the kit's index values of that cell and corner, so a file of another cell or corner is refused. A cell missing from the Verilog, a macro without SIZE in the LEF, a missing or garbled CSV, a group that misses between its grid points without a ``helva-nldm`` row in ``signoff/pending``, or one that misses only at its lattice without a ``helva-unseen`` row, fails with the file named, and nothing is written. A listed group is left out of the library, and a cell with no group left is left out whole.

``lib/samples/inv_2_tt.lib`` is a committed copy of inv_2's file at tt, as ``helva lib`` writes it and as its first line says. Sign-off's ``rebuilt`` check compares it with ``build/lib/tt/cells/inv_2.lib`` on every run and allows figures to differ by 1% or 0.5 ps. After a change that moves inv_2's tt tables, copy the new file over it.

ss and ff are left out whole, because their kit median misses the specification's 10%. ``make corner-study`` writes them under ``build/report/CORNER/`` (``helva lib --left-out --out build/report``) and runs sign-off's liberty and reference checks on them with ``signoff/corner_study.toml``. That run fails on its median, which is what it measures, so CI never runs it. Sign-off 1.6c notes a corner without a lib and fails nothing there, so it refuses the ``helva:liberty:CORNER/present`` rows that its own help asks for. They stand in ``signoff/pending`` as tool rows with the study's medians, and two checks stand in for the missing item. ``left_out_corners_are_listed_with_their_median`` in ``tests/liberty.rs`` holds the flow's corners to sign-off's, and asks every other corner for its row with a median past 10%. ``helva study``, the last step of ``make corner-study``, holds each row's median within 1% of the study's report, and names a median that no row quotes.

Liberty results
~~~~~~~~~~~~~~~

The figures below are sign-off's, from its whole run of ``signoff/helva.toml`` in ``make signoff`` in a fresh clone at commit 0a74f50 (four cores, with the six cells in the tt library), written by ``doc/liberty_tables.py`` from that run's ``report.json``. ``make signoff`` at c9cebb8 and again at 229da69, whose printed report is now ``doc/results/signoff.txt``, gave the same figures. OpenSTA and Yosys read the tt library, and the liberty check passes for the six cells (22 of 22 items), logic for all six and arcs for 156 of 156 items. The arcs items of a21oi_2 B1 and mux2i_1 A0 and A1 are taken against the slowest side state of each, as a group without ``when`` must be.

Largest difference between the table and sign-off's ngspice rerun over each cell's delay and slew items at tt (grid points, points between, and the bends that sign-off picks; the bound is 5% or 2 ps):

=======  =====  ========  =============================  ===============================
Cell     Table  Passed    Largest difference in %        Largest difference in ps
=======  =====  ========  =============================  ===============================
inv_2    delay  7 of 7    -0.93% (A-Y/rise/between)      -0.72 ps (A-Y/rise/between)
inv_2    slew   7 of 7    +2.67% (A-Y/rise/between)      -2.33 ps (A-Y/fall/bend2)
nand3_1  delay  12 of 12  -4.69% (C-Y/fall/between)      -10.23 ps (C-Y/fall/between)
nand3_1  slew   12 of 12  -1.88% (B-Y/fall/between)      -2.96 ps (B-Y/fall/between)
nor2_4   delay  8 of 8    -3.38% (A-Y/fall/between)      -2.26 ps (A-Y/fall/between)
nor2_4   slew   8 of 8    -2.57% (A-Y/fall/between)      +3.84 ps (B-Y/rise/between)
a21oi_2  delay  12 of 12  -3.37% (A2-Y/fall/between)     -8.99 ps (B1-Y/rise/between)
a21oi_2  slew   12 of 12  -2.03% (A1-Y/fall/between)     -5.79 ps (B1-Y/rise/between)
mux2i_1  delay  16 of 16  -2.05% (A0-Y/fall/between)     -5.76 ps (A0-Y/fall/between)
mux2i_1  slew   16 of 16  +1.33% (A1-Y/fall/between)     -3.88 ps (A0-Y/fall/between)
xnor2_1  delay  16 of 16  -3.67% (B-Y~neg/fall/between)  -6.95 ps (B-Y~neg/rise/between)
xnor2_1  slew   16 of 16  -1.80% (B-Y~neg/fall/between)  -1.43 ps (B-Y~pos/rise)
=======  =====  ========  =============================  ===============================

Pin capacitance, which sign-off compares within a factor of 1.35 against the charge over a swing in its own runs:

=======  ===  ==========  =====================  ====
Cell     Pin  Liberty fF  ngspice fF (sign-off)  Item
=======  ===  ==========  =====================  ====
inv_2    A    4.706       4.698 to 4.7           pass
nand3_1  A    2.494       1.771 to 2.495         pass
nand3_1  B    2.568       1.958 to 2.58          pass
nand3_1  C    2.448       2.183 to 2.461         pass
nor2_4   A    9.368       8.176 to 9.449         pass
nor2_4   B    9.528       6.061 to 9.531         pass
a21oi_2  A1   4.655       3.475 to 4.684         pass
a21oi_2  A2   5.02        4.497 to 5.054         pass
a21oi_2  B1   4.818       3.143 to 4.821         pass
mux2i_1  A0   2.442       1.725 to 2.441         pass
mux2i_1  A1   2.675       1.729 to 2.693         pass
mux2i_1  S    4.94        4.758 to 4.768         pass
xnor2_1  A    4.455       4.436 to 4.497         pass
xnor2_1  B    4.469       4.461 to 4.468         pass
=======  ===  ==========  =====================  ====

Kit median, the median error of delays and slews against the kit's tables of the same corner, from sign-off's reference check, with the signed median of each table kind from its ``models/reference.CORNER.csv``:

=======  ==================  ========  =========  =========  ===============  ===============  ===================================
Corner   Kit median          Entries   cell_rise  cell_fall  rise_transition  fall_transition  Run
=======  ==================  ========  =========  =========  ===============  ===============  ===================================
tt       4.58%, signed       3916      +2.2%      +0.6%      +3.0%            +2.1%            sign-off at 0a74f50, as above
ss       12.11%, left out    5028      -5.0%      -20.9%     -5.9%            -12.9%           ``make corner-study`` at 10f4b0e
ff       15.01%, left out    5264      +16.2%     +14.2%     +19.0%           +2.7%            ``make corner-study`` at 10f4b0e
=======  ==================  ========  =========  =========  ===============  ===============  ===================================

Each corner is judged whole, over every cell in it. Since refinement follows up close passes (10f4b0e), every group of the six cells passes at ss and ff, and both medians cover all six. With inv_2 left out at both corners and xnor2_1 A positive_unate at ss, the study gave 12.63% at ss over 4104 entries and 14.71% at ff over 4584 (``make corner-study`` at 0be3321), and before the unseen-point gate 12.61% over 4300 and 14.96% over 5016 (at 0a74f50). HELVA's ss is faster than the kit's ss tables, most in the falling output, and its ff slower, most in the rising output; the tables of both are measured with the combined models that the project loads at every corner. Over the four cells of the first library, the same checks gave 4.13% at tt (CI at 684270b), 11.71% at ss and 13.79% at ff (``make corner-study`` at c842017). A study before the first tables put the six cells at 4.8%, 13.1% and 15.8%. The furthest cell is nand3_1 at tt (9.5%) and at ff (22.6%), and nor2_4 at ss (16.1%).

A planted fault, ``tests/faults/xnor2_1_rise_fall_swapped.patch``, exchanges cell_rise with cell_fall and rise_transition with fall_transition in the writer for xnor2_1 A with B = 0, where HELVA's cell_rise is 2.05 to 4.55 times cell_fall over the 49 grid points at tt (``make signoff`` at 7d4eb9b). Until 16b88de sign-off wrote the library again with ``make liberty``, and its arcs item ``sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y~neg/rise`` had to fail. In CI at 684270b it did: the table gave 215.9 ps against 570.7 ps from ngspice (-62.2%, with 28.5 ps allowed). Since ``helva lib`` reads every library that it writes back against the tables, the swapped library never stands, so sign-off runs the fault as a command: ``helva lib`` with the patch built must fail and print ``does not read back as its tables``, as it did in the faults check of ``-D sample=ci`` on CI's build of 18e4cec.

Running it
----------

.. code-block:: sh

   make lib                                                  # the six cells at tt, ss and ff, and the tt Liberty
   make lib SAMPLE=ci                                        # CI's sample: xnor2_1, nor2_4 and a21oi_2 at tt alone, no mux2i_1
   make liberty                                              # the Liberty again from build/nldm
   make corner-study                                         # ss and ff Liberty and their kit medians (fails on them)
   target/release/helva nldm --corner ss --cell inv_2        # one cell at one corner

``make test`` runs ``make lib SAMPLE=ci`` before ``cargo test`` and sign-off's sample variant, so CI measures the sample's tables afresh, and ``make signoff`` runs ``make lib`` before the whole sign-off. ``--signed-cell CELL`` runs a cell at the signed corners alone (``[liberty] corners``). ``--jobs N`` sets the number of decks that run at once, and each round runs the decks of every cell and corner together. The command writes one file per cell and corner, ``build/nldm/CORNER/CELL.csv``, with a header line and these records:

===============  ========================================================================================
Record           Contents
===============  ========================================================================================
``slew_index``   an input slew index value of a group (ns) and the round that added it (0 for the kit's)
``load_index``   a load index value (pF) and its round
``point``        a simulated value of one side state (``side`` names it) at one slew and load (ns), with
                 the round of the deck that simulated it, at every place that a table value, check or
                 lattice record of the group uses and nowhere else
``table``        a value of a group's table as written, the greatest over its side states, at a grid point
``centre``       a group's value at the centre of a grid cell, its interpolation from the table and their
                 ratio to the bound
``midpoint``     the same in the middle of an interval on an index line
``quarter``      the same at a quarter place that a close pass asks for
``lattice``      the same at a point of the unseen-point lattice
``capacitance``  rise_capacitance, fall_capacitance and capacitance of a pin (pF)
===============  ========================================================================================

The run ends with a summary (grid size, rounds, worst ratio between grid points, worst ratio at the lattice and verdict of every group) and a cost table. The cost table gives each deck that ngspice ran, its points (the table points and the learning runs, each a transient per input edge), its wall and CPU seconds, and its seconds per point with the model load taken off. The model load is timed by a deck of its own per corner (``decks/nldm_load.sp``) that loads the models and the cell and runs one operating point, past the cache. CPU seconds are the user and system time that ``wait4`` reports for each ngspice process, which ``tests/cost.rs`` compares with the process's own account of its children. The 7x7 column is the CPU time of a 7x7 table in a deck of its own (the model load and 49 points), over the CPU time of its 49 points, against the goal of 1.2. The last column gives the same ratio for the deck as it ran.

Results
-------

The tables below come from the ``make lib`` of a fresh clone at commit f38c929 (an empty cache, on six cores), the first with the follow-ups of close passes, five rounds and 16 values an axis, and were written by ``doc/nldm_tables.py`` from its ``build/nldm`` files. The ``make signoff`` at 16b88de in the same clone simulated rounds 1 to 5 again, because 57dbd03 asks for each point between grid points once and so changed those decks, and it wrote the same table files byte for byte. A ``make lib`` of the code of f38c929 on the working tree's own extraction gave the same grids and ratios. Magic lists a cell's parasitic capacitors in another order on each fresh extraction, and ngspice rounds its sums accordingly, so table values of two builds used to agree only to their 7th digit (mux2i_1 A0 cell_fall at tt, 0.01 ns and 2.58 fF, gave 41.8596 and 41.8597 ps). The extraction writer now lists every netlist's devices, resistors and capacitors in one order of its own (``doc/extraction.rst``). ``make signoff`` and CI's ``make test`` at 7d4eb9b, in two fresh clones with empty caches, wrote the same twelve netlists and the same nine table files of the cells and corners that both measure (inv_2 and nand3_1 at every corner, xnor2_1, nor2_4 and a21oi_2 at tt), byte for byte.

Grid size after refinement (slews x loads), the last round that added a value, and the worst ratio between grid points (centres, midpoints and quarter points) with its table:

=======  ===========  ========  ===============  =========  =====================  =========  ===============
Cell     Group        grid tt   worst tt         grid ss    worst ss               grid ff    worst ff
=======  ===========  ========  ===============  =========  =====================  =========  ===============
inv_2    A negative   9x11 (2)  0.948 cell_fall  12x13 (3)  0.982 rise_transition  9x13 (3)   0.961 cell_fall
nand3_1  A negative   8x7 (1)   0.823 cell_fall  9x7 (1)    0.950 rise_transition  9x8 (1)    0.948 cell_fall
nand3_1  B negative   7x7 (0)   0.965 cell_fall  10x7 (2)   0.832 rise_transition  9x7 (1)    0.887 cell_fall
nand3_1  C negative   7x7 (0)   0.973 cell_fall  8x7 (1)    0.994 rise_transition  9x8 (3)    0.926 cell_fall
nor2_4   A negative   8x8 (1)   0.964 cell_fall  10x9 (2)   0.985 cell_fall        10x10 (2)  0.974 cell_fall
nor2_4   B negative   9x10 (2)  0.906 cell_fall  11x11 (2)  0.954 cell_fall        9x13 (3)   0.864 cell_fall
a21oi_2  A1 negative  8x7 (1)   0.849 cell_fall  9x7 (1)    0.884 cell_fall        9x9 (3)    0.870 cell_fall
a21oi_2  A2 negative  8x7 (1)   0.735 cell_fall  8x7 (1)    0.992 cell_fall        9x8 (2)    0.949 cell_fall
a21oi_2  B1 negative  9x8 (2)   0.917 cell_fall  12x10 (2)  0.908 rise_transition  10x11 (2)  0.952 cell_fall
mux2i_1  A0 negative  8x7 (1)   0.782 cell_fall  9x7 (1)    0.866 cell_fall        9x8 (3)    0.930 cell_fall
mux2i_1  A1 negative  7x7 (0)   0.933 cell_fall  9x7 (1)    0.834 cell_fall        9x7 (1)    0.886 cell_fall
mux2i_1  S negative   7x7 (0)   0.950 cell_fall  8x7 (1)    0.925 cell_fall        9x7 (1)    0.746 cell_fall
mux2i_1  S positive   7x7 (0)   0.483 cell_rise  7x7 (0)    0.891 cell_rise        7x7 (0)    0.722 cell_rise
xnor2_1  A negative   7x7 (0)   0.979 cell_fall  8x7 (1)    0.932 cell_fall        9x7 (1)    0.944 cell_fall
xnor2_1  A positive   7x7 (0)   0.667 cell_rise  8x7 (2)    0.727 cell_rise        8x7 (1)    0.611 cell_rise
xnor2_1  B negative   8x7 (1)   0.769 cell_fall  9x7 (1)    0.799 cell_fall        10x9 (3)   0.863 cell_fall
xnor2_1  B positive   7x7 (0)   0.659 cell_rise  8x7 (1)    0.743 cell_rise        8x7 (1)    0.591 cell_rise
=======  ===========  ========  ===============  =========  =====================  =========  ===============

All 51 groups (17 at each corner) meet the bound at every centre, midpoint and quarter point. The worst point lies in cell_fall in 37 of them, in cell_rise in the nine positive unate groups and in rise_transition in five. inv_2 A, which missed at ss with both axes at 12 values (1.002 at 4.60 ns and 137 fF) in the ``make lib`` of 0a74f50, takes 12x13 values there and 9x13 at ff. Refinement split in round 3 at most, so rounds 4 and 5 were never needed. The follow-ups added 15% to 27% to the records between grid points (2080 quarter-point records at tt against 9960 at centres and midpoints, 3464 against 12840 at ss, 2056 against 13476 at ff).

For each group of several side states, the grid points whose written value each side state gives, table by table:

=======  ===========  ======  ==================  ==================  ==================  ==================  ===============================
Cell     Group        Corner  cell_rise           cell_fall           rise_transition     fall_transition     Side states, in order
=======  ===========  ======  ==================  ==================  ==================  ==================  ===============================
a21oi_2  B1 negative  tt      0 / 0 / 72 of 72    0 / 0 / 72 of 72    0 / 0 / 72 of 72    0 / 0 / 72 of 72    A1=0 A2=0, A1=0 A2=1, A1=1 A2=0
a21oi_2  B1 negative  ss      0 / 0 / 120 of 120  0 / 0 / 120 of 120  0 / 0 / 120 of 120  0 / 0 / 120 of 120  A1=0 A2=0, A1=0 A2=1, A1=1 A2=0
a21oi_2  B1 negative  ff      0 / 0 / 110 of 110  0 / 0 / 110 of 110  0 / 0 / 110 of 110  0 / 0 / 110 of 110  A1=0 A2=0, A1=0 A2=1, A1=1 A2=0
mux2i_1  A0 negative  tt      0 / 56 of 56        56 / 0 of 56        56 / 0 of 56        0 / 56 of 56        A1=0 S=0, A1=1 S=0
mux2i_1  A0 negative  ss      0 / 63 of 63        63 / 0 of 63        63 / 0 of 63        0 / 63 of 63        A1=0 S=0, A1=1 S=0
mux2i_1  A0 negative  ff      0 / 72 of 72        72 / 0 of 72        72 / 0 of 72        0 / 72 of 72        A1=0 S=0, A1=1 S=0
mux2i_1  A1 negative  tt      0 / 49 of 49        49 / 0 of 49        49 / 0 of 49        0 / 49 of 49        A0=0 S=1, A0=1 S=1
mux2i_1  A1 negative  ss      0 / 63 of 63        63 / 0 of 63        63 / 0 of 63        0 / 63 of 63        A0=0 S=1, A0=1 S=1
mux2i_1  A1 negative  ff      0 / 63 of 63        63 / 0 of 63        63 / 0 of 63        0 / 63 of 63        A0=0 S=1, A0=1 S=1
=======  ===========  ======  ==================  ==================  ==================  ==================  ===============================

Pin capacitance (fF), rise and fall, from the same run (the smallest index load on the output):

=======  ===  =======  =======  =======  =======  =======  =======
Cell     Pin  rise tt  fall tt  rise ss  fall ss  rise ff  fall ff
=======  ===  =======  =======  =======  =======  =======  =======
inv_2    A    4.707    4.706    4.601    4.597    4.794    4.772
nand3_1  A    2.492    2.495    2.443    2.444    2.532    2.533
nand3_1  B    2.581    2.556    2.533    2.502    2.615    2.597
nand3_1  C    2.460    2.436    2.413    2.380    2.489    2.475
nor2_4   A    9.378    9.359    9.152    9.149    9.536    9.517
nor2_4   B    9.527    9.529    9.320    9.327    9.672    9.678
a21oi_2  A1   4.658    4.651    4.544    4.546    4.729    4.729
a21oi_2  A2   5.046    4.994    4.942    4.880    5.114    5.078
a21oi_2  B1   4.816    4.820    4.715    4.718    4.889    4.894
mux2i_1  A0   2.441    2.442    2.390    2.391    2.485    2.481
mux2i_1  A1   2.674    2.677    2.623    2.624    2.718    2.717
mux2i_1  S    4.954    4.927    4.854    4.819    5.025    5.006
xnor2_1  A    4.481    4.429    4.392    4.328    4.543    4.500
xnor2_1  B    4.457    4.481    4.396    4.406    4.494    4.532
=======  ===  =======  =======  =======  =======  =======  =======

Cost of each deck of the four cells in the ``make lib`` of CI at 684270b (two cores), with the model load of each corner timed past the cache:

model load at tt: 4.18 s wall, 4.18 s CPU
model load at ss: 3.71 s wall, 3.71 s CPU
model load at ff: 3.55 s wall, 3.55 s CPU

==================  ======  ======  =====  =========  ========  ===========  =========  ==========
Deck                Points  Wall s  CPU s  Wall/pt s  CPU/pt s  7x7 table s  7x7 ratio  Deck ratio
==================  ======  ======  =====  =========  ========  ===========  =========  ==========
nldm-tt-inv_2-r0    173     8.56    8.56   0.0253     0.0253    5.42         4.36       1.95
nldm-tt-inv_2-r1    154     8.75    8.75   0.0297     0.0297    5.63         3.87       1.91
nldm-tt-nand3_1-r0  519     29.29   29.28  0.0484     0.0484    6.55         2.76       1.17
nldm-tt-nand3_1-r1  26      4.75    4.75   0.0219     0.0220    5.25         4.88       8.31
nldm-tt-nor2_4-r0   346     43.33   43.32  0.1132     0.1131    9.72         1.75       1.11
nldm-tt-nor2_4-r1   176     20.45   20.45  0.0925     0.0925    8.71         1.92       1.26
nldm-tt-xnor2_1-r0  692     69.50   69.49  0.0944     0.0944    8.80         1.90       1.06
nldm-tt-xnor2_1-r1  26      5.62    5.61   0.0554     0.0552    6.88         2.54       3.91
nldm-ss-inv_2-r0    173     9.44    9.44   0.0332     0.0332    5.33         3.28       1.65
nldm-ss-inv_2-r1    192     9.59    9.58   0.0306     0.0306    5.21         3.47       1.63
nldm-ss-inv_2-r2    122     8.39    8.38   0.0384     0.0384    5.59         2.97       1.79
nldm-ss-inv_2-r3    46      5.09    5.08   0.0300     0.0300    5.17         3.52       3.69
nldm-ss-nand3_1-r0  519     31.35   31.34  0.0533     0.0532    6.32         2.42       1.13
nldm-ss-nand3_1-r1  130     7.16    7.16   0.0265     0.0265    5.01         3.85       2.07
nldm-ss-nor2_4-r0   346     42.08   42.07  0.1109     0.1109    9.14         1.68       1.10
nldm-ss-nor2_4-r1   304     35.01   35.01  0.1030     0.1030    8.75         1.73       1.12
nldm-ss-nor2_4-r2   122     15.14   15.13  0.0937     0.0937    8.30         1.81       1.32
nldm-ss-xnor2_1-r0  692     66.96   66.95  0.0914     0.0914    8.18         1.83       1.06
nldm-ss-xnor2_1-r1  104     10.14   10.14  0.0618     0.0619    6.74         2.22       1.58
nldm-ff-inv_2-r0    173     10.78   10.60  0.0418     0.0408    5.55         2.78       1.50
nldm-ff-inv_2-r1    154     8.45    8.30   0.0318     0.0308    5.06         3.35       1.75
nldm-ff-inv_2-r2    68      5.71    5.66   0.0318     0.0310    5.07         3.34       2.68
nldm-ff-nand3_1-r0  519     32.73   32.02  0.0562     0.0549    6.24         2.32       1.12
nldm-ff-nand3_1-r1  164     9.53    9.35   0.0365     0.0354    5.28         3.05       1.61
nldm-ff-nor2_4-r0   346     50.37   49.37  0.1353     0.1324    10.04        1.55       1.08
nldm-ff-nor2_4-r1   274     34.15   33.50  0.1117     0.1093    8.90         1.66       1.12
nldm-ff-nor2_4-r2   140     18.16   17.84  0.1044     0.1021    8.55         1.71       1.25
nldm-ff-xnor2_1-r0  692     75.86   74.37  0.1045     0.1024    8.56         1.71       1.05
nldm-ff-xnor2_1-r1  190     17.87   17.54  0.0754     0.0736    7.16         1.98       1.25
nldm-ff-xnor2_1-r2  30      6.21    6.14   0.0886     0.0865    7.79         1.84       2.37
==================  ======  ======  =====  =========  ========  ===========  =========  ==========

A 7x7 table in a deck of its own would take 1.55 to 4.88 times the CPU time of its points, against the goal of 1.2, because one model load of 3.6 to 4.2 s outweighs 49 points of 0.022 to 0.13 s. The decks as run come closer, because the first round's deck carries every arc of the cell and every point between the grid's points: 1.05 to 1.17 for xnor2_1, nor2_4 and nand3_1, and 1.50 to 1.95 for inv_2. The goal stands in ``signoff/pending`` as ``helva-cost:nldm/7x7-table``.

a21oi_2 and mux2i_1 cost more than the four cells together. In the ``make lib`` at 0a74f50 above, their decks took 1211 and 1071 s of CPU time against 1485 s for the four cells, because their first rounds carry 865 and 1038 points (five and six arcs of 173 points). Their first-round decks came to 1.02 to 1.03 times the CPU time of their points, and a 7x7 table of theirs in a deck of its own, by the points' cost in each of their decks, to 1.38 to 2.82 times. The six cells at three corners took a CI run on two cores past 25 minutes while it was still measuring the tables (a trial on 7b900e7 with the six cells in ``make lib`` had finished 16 of its 18 first-round decks after 25 min 15 s). CI therefore measures a sample (``make lib SAMPLE=ci``), and ``make signoff`` measures the six cells at every corner before sign-off's whole configuration. With the effort benches of a21oi_2 and mux2i_1 in it as well, a CI run at 2abb003 took 53 min 30 s on two cores, so sign-off's sample variant leaves those benches to ``make signoff``. The sample now holds inv_2 and nand3_1 at every corner and xnor2_1, nor2_4 and a21oi_2 at tt alone (``helva nldm --signed-cell``), so CI's signed library holds five cells and mux2i_1 is measured by ``make signoff`` alone.
