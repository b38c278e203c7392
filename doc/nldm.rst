NLDM tables
===========

``helva nldm`` measures the delay and slew tables of every timing group of a cell, and its pin capacitances, directly in ngspice. A timing group is one related pin and one timing sense, as in the kit's own Liberty files. It covers one or more arcs (side states), and its four tables are cell_rise, cell_fall, rise_transition and fall_transition over input_net_transition (the first index) and total_output_net_capacitance (the second). Every point comes from a transient of HELVA's checked capacitance-only extraction of the cell (``build/extracted/CELL.spice``, read through its ``CELL.checked`` stamp), with the combined model library loaded once per deck. The tables are kept as CSV under ``build/nldm/CORNER/`` at every corner, whether or not a corner is later written as Liberty.

The four cells whose groups each hold one side state are measured here:

==========  ======================================================================
Cell        Timing groups
==========  ======================================================================
inv_2       A negative_unate
nand3_1     A, B and C negative_unate, the other two inputs at 1
nor2_4      A and B negative_unate, the other input at 0
xnor2_1     A and B negative_unate with the other input at 0, and positive_unate
            with it at 1
==========  ======================================================================

The code takes a group's tables as the greatest value over its side states, point by point and table by table, so a21oi_2 and mux2i_1, whose groups combine several side states, run through the same path.

Decks
-----

One deck holds one cell at one corner and one round of refinement (``nldm-CORNER-CELL-rROUND``). It carries the points of every arc of the cell, because each deck pays a model load of 5 to 6 s. Every input pin of the cell has a voltage source of its own (``vpin_A`` on net ``in_A``), the output drives a plain capacitor (``cload``), and the ``.control`` block sets both for each point with ``alter``. The side inputs of an arc are held at their levels by sources whose two pulse levels are equal.

Each point is two transients, one for each input edge, and each starts from the operating point with the input at its starting level. The input switches at 50 ps as a straight ramp whose 20% to 80% time is the slew index value. Delay runs from 50% of the input to 50% of the output, and slew from 20% to 80% of the output, the thresholds of the kit's tt header, which ``src/liberty/header.rs`` reads. A negative unate arc gives cell_fall on the rising input and cell_rise on the falling one, and a positive unate arc the other way round. Negative delays are true values and are kept. At slow inputs and light loads the output of inv_2 crosses 50% before its input does, and its cell_fall is -30.1 ps at 1.5 ns and 1.48 fF at tt.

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

Each group starts from the index values of the same cell in the kit's Liberty file of the same corner, which ``[nldm] liberty`` in ``kit/sky130hd.toml`` names: seven slews from 0.01 ns to 1.5 ns at tt and ff and to 5 ns at ss, and seven loads that differ per cell and corner (inv_2 to 0.331 pF at tt, 0.705 pF at ss and 0.434 pF at ff). ``src/liberty/index.rs`` reads only the units, the table templates and the index values of the cell's timing groups. It never reads a table's values. A cell, group, index or unit that it can't read fails with the file and the cell named.

Refinement
----------

After a round, every point between the grid's points has been simulated as well: the centre of each grid cell, and the middle of each interval on each index line. Each of the four tables is interpolated there bilinearly and compared with the simulated value. The bound is the larger of 5% of the simulated value and 2 ps, the specification's limits for a point that a table never saw. A miss in the middle of an interval on an index line is split at that interval. A miss at a cell's centre is split on one axis, the one whose curvature predicts the larger interpolation error over the cell, h²/8 times the second derivative, taken from the second divided differences of the rows and columns that bound it. The four tables of a group share its grid, so a value added for one is simulated for all four and for every side state of the group.

The plan checked the centres alone. A review of the first build simulated the middle of every interval on every index line as well and found five groups that missed there while every centre passed, all on the lightest load or the slowest slew (nand3_1 B at ss, rise_transition, 1.045 times the bound at 0.1515 ns and 0.5 fF, and mux2i_1 A0 at tt, 1.024). The error at a centre is the mean of the errors along the two rows that bound it, and where a bend fades across the cell, the row where it is strong misses while the centre passes. Checking the index lines as well adds 84 points to a 7x7 grid and about 30% to the CPU time of the tables.

The misses are served in order of their ratio to the bound, and no axis takes more than 12 values. The next round's deck holds only the points that are new to the grid or between its points, so earlier rounds stay in the cache. A midpoint of an earlier round often becomes a grid point of the next. Refinement stops after three rounds, when every point between is within the bound, or when no value can be added. A group that still misses is written out all the same, and the run names the key under which it must be listed in ``signoff/pending``, with its worst point::

   helva-nldm:inv_2/A/negative_unate/ss  ratio 1.002; cell_fall centre error 83.40 ps against a bound of 83.24 ps ...

The Liberty writer leaves such a group out. The command compares its misses with the pending list and exits non-zero when a miss is not listed, when a listed group now passes, or when a listed ratio is more than 1% off the measured one.

Bilinear interpolation lives in ``src/nldm/grid.rs`` (``Table::interpolate``), which the Liberty stage and the unseen-point gate use as well. A point outside the table's index fails.

Pin capacitance
---------------

rise_capacitance and fall_capacitance of each input are the charge that the input's source delivers over a full rising or falling swing, divided by the supply. The ramp has a 100 ps slew, the output drives the smallest index load, the side inputs are in the state of the pin's first arc, and the charge is integrated until the input, the output and the charge itself have settled (within 0.1%). ``capacitance`` is the mean of the two. These runs sit in the first round's deck.

Each edge of nor2_4 B is compared with a second simulation of the same quantity in ``tests/capacitance.rs``: a step through 10 kohm into the pin, the resistor's current integrated until the input settles. At tt the charge gives 9.5274 fF rising and 9.5295 fF falling, and the resistor 9.5321 fF and 9.5316 fF, within 0.05%. The check allows 2%, and a factor of 2 fails it.

Rise and fall agree within 1.2% on every pin of the four cells (0.022% on nor2_4 B), because a settled full swing moves the same charge onto the pin as off it. The kit's files give rise and fall that differ by up to 14.9% (nor2_4 B at tt, 9.29 fF and 8.09 fF), which points to a charge taken over a shorter window. In the review of the tables, the charge of the same run taken over the input ramp alone gave 9.52 fF and 8.12 fF on nor2_4 B at tt. Exchanged rise and fall capacitances therefore pass the 2% cross-check. That case stays in ``tests/capacitance.rs`` and is listed in ``signoff/pending`` as ``helva-capacitance:nor2_4/B/exchanged_edges`` while it passes.

Running it
----------

.. code-block:: sh

   make lib                                                  # the four cells at tt, ss and ff
   target/release/helva nldm --corner ss --cell inv_2        # one cell at one corner

``make test`` runs ``make lib`` before ``cargo test`` and sign-off, so CI measures the tables afresh. ``--jobs N`` sets the number of decks that run at once, and each round runs the decks of every cell and corner together. The command writes one file per cell and corner, ``build/nldm/CORNER/CELL.csv``, with a header line and these records:

===============  ========================================================================================
Record           Contents
===============  ========================================================================================
``slew_index``   an input slew index value of a group (ns) and the round that added it (0 for the kit's)
``load_index``   a load index value (pF) and its round
``point``        a simulated value of one side state (``side`` names it) at one slew and load (ns), with
                 the round of the deck that simulated it
``table``        a value of a group's table as written, the greatest over its side states, at a grid point
``centre``       a group's value at the centre of a grid cell, its interpolation from the table and their
                 ratio to the bound
``midpoint``     the same in the middle of an interval on an index line
``capacitance``  rise_capacitance, fall_capacitance and capacitance of a pin (pF)
===============  ========================================================================================

The run ends with a summary (grid size, rounds, worst ratio between grid points and verdict of every group) and a cost table. The cost table gives each deck that ngspice ran, its transients (the table points and the learning runs), its wall and CPU seconds, and its seconds per transient with the model load taken off. The model load is timed by a deck of its own per corner (``decks/nldm_load.sp``) that loads the models and the cell and runs one operating point, past the cache. CPU seconds are the user and system time that ``wait4`` reports for each ngspice process, which ``tests/cost.rs`` compares with the process's own account of its children. The 7x7 column is the CPU time of a 7x7 table in a deck of its own (the model load and 49 points), over its 49 points' transient time, against the goal of 1.2. The last column gives the same ratio for the deck as it ran.

Results
-------

The tables below come from ``helva nldm`` for the four cells at tt, ss and ff at commit c02558b, run from an empty cache on two cores (``taskset -c 0,1 ... --jobs 2``), and were written by ``doc/nldm_tables.py`` from its ``build/nldm`` files and its printed cost table. Its 30 decks ran 7612 transients in 412 s of wall time and 723 s of CPU time.

Grid size after refinement (slews x loads), the last round that added a value, and the worst ratio between grid points with its table:

=======  ==========  ========  ===============  =========  =====================  =========  ===============
Cell     Group       grid tt   worst tt         grid ss    worst ss               grid ff    worst ff
=======  ==========  ========  ===============  =========  =====================  =========  ===============
inv_2    A negative  9x10 (1)  0.983 cell_fall  12x12 (3)  1.002 cell_fall miss   9x12 (2)   0.986 cell_fall
nand3_1  A negative  8x7 (1)   0.820 cell_fall  9x7 (1)    0.916 rise_transition  9x8 (1)    0.943 cell_fall
nand3_1  B negative  7x7 (0)   0.955 cell_fall  9x7 (1)    0.967 cell_fall        9x7 (1)    0.854 cell_fall
nand3_1  C negative  7x7 (0)   0.962 cell_fall  8x7 (1)    0.951 rise_transition  8x7 (1)    0.990 cell_fall
nor2_4   A negative  8x8 (1)   0.964 cell_fall  10x9 (2)   0.982 cell_fall        10x10 (2)  0.974 cell_fall
nor2_4   B negative  9x9 (1)   0.981 cell_fall  11x11 (2)  0.952 cell_fall        9x12 (2)   0.899 cell_fall
xnor2_1  A negative  7x7 (0)   0.977 cell_fall  8x7 (1)    0.929 cell_fall        9x7 (1)    0.821 cell_fall
xnor2_1  A positive  7x7 (0)   0.666 cell_rise  7x7 (0)    0.998 cell_rise        8x7 (1)    0.611 cell_rise
xnor2_1  B negative  8x7 (1)   0.769 cell_fall  9x7 (1)    0.799 cell_fall        10x8 (2)   0.943 cell_fall
xnor2_1  B positive  7x7 (0)   0.659 cell_rise  8x7 (1)    0.743 cell_rise        8x7 (1)    0.591 cell_rise
=======  ==========  ========  ===============  =========  =====================  =========  ===============

29 of the 30 groups meet the bound at every centre and every midpoint. inv_2 A at ss misses at 1.002 (cell_fall, 83.40 ps off at 4.60 ns and 0.137 pF against 83.24 ps), with both axes at 12 values after three rounds. It stands in ``signoff/pending`` as ``helva-nldm:inv_2/A/negative_unate/ss``. Its inputs of 1.77 to 5 ns stretch the region where the falling delay bends along both axes, which tt and ff keep below 1.5 ns. The worst point lies in cell_fall in 22 of the 30 groups, in cell_rise in the six positive unate groups, and in rise_transition in two (nand3_1 A and C at ss).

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
xnor2_1  A    4.481    4.429    4.392    4.328    4.543    4.500
xnor2_1  B    4.457    4.481    4.396    4.406    4.494    4.532
=======  ===  =======  =======  =======  =======  =======  =======

Cost of each deck, with the model load of each corner timed past the cache:

model load at tt: 4.96 s wall, 4.96 s CPU
model load at ss: 4.15 s wall, 4.14 s CPU
model load at ff: 4.30 s wall, 4.30 s CPU

==================  ==========  ======  =====  =========  ========  ===========  =========  ==========
Deck                Transients  Wall s  CPU s  Wall/tr s  CPU/tr s  7x7 table s  7x7 ratio  Deck ratio
==================  ==========  ======  =====  =========  ========  ===========  =========  ==========
nldm-tt-inv_2-r0    173         11.41   11.40  0.0373     0.0373    6.78         3.72       1.77
nldm-tt-inv_2-r1    154         9.28    9.28   0.0281     0.0281    6.33         4.60       2.15
nldm-tt-nand3_1-r0  519         32.02   30.36  0.0521     0.0489    7.36         3.07       1.20
nldm-tt-nand3_1-r1  26          5.47    5.46   0.0195     0.0195    5.91         6.18       10.77
nldm-tt-nor2_4-r0   346         48.07   48.07  0.1246     0.1246    11.06        1.81       1.11
nldm-tt-nor2_4-r1   176         23.66   23.65  0.1062     0.1062    10.16        1.95       1.27
nldm-tt-xnor2_1-r0  692         60.84   60.83  0.0807     0.0807    8.91         2.25       1.09
nldm-tt-xnor2_1-r1  26          6.33    6.33   0.0528     0.0528    7.54         2.92       4.61
nldm-ss-inv_2-r0    173         9.22    9.22   0.0293     0.0293    5.58         3.88       1.82
nldm-ss-inv_2-r1    192         10.14   10.14  0.0312     0.0312    5.67         3.71       1.69
nldm-ss-inv_2-r2    122         8.29    8.29   0.0339     0.0339    5.81         3.49       2.00
nldm-ss-inv_2-r3    46          6.17    6.17   0.0439     0.0440    6.30         2.92       3.05
nldm-ss-nand3_1-r0  519         26.18   26.18  0.0424     0.0425    6.22         2.99       1.19
nldm-ss-nand3_1-r1  130         9.08    9.08   0.0379     0.0380    6.00         3.23       1.84
nldm-ss-nor2_4-r0   346         53.47   51.38  0.1425     0.1365    10.83        1.62       1.09
nldm-ss-nor2_4-r1   304         40.32   40.31  0.1190     0.1190    9.97         1.71       1.11
nldm-ss-nor2_4-r2   122         18.92   18.92  0.1211     0.1211    10.08        1.70       1.28
nldm-ss-xnor2_1-r0  692         62.08   62.06  0.0837     0.0837    8.25         2.01       1.07
nldm-ss-xnor2_1-r1  104         11.99   11.98  0.0753     0.0754    7.84         2.12       1.53
nldm-ff-inv_2-r0    173         9.75    9.64   0.0315     0.0309    5.81         3.84       1.80
nldm-ff-inv_2-r1    154         11.57   11.47  0.0472     0.0465    6.58         2.88       1.60
nldm-ff-inv_2-r2    68          7.54    7.49   0.0477     0.0469    6.60         2.87       2.35
nldm-ff-nand3_1-r0  519         27.12   26.74  0.0440     0.0432    6.42         3.03       1.19
nldm-ff-nand3_1-r1  164         10.41   10.28  0.0373     0.0365    6.09         3.40       1.72
nldm-ff-nor2_4-r0   346         51.90   51.33  0.1376     0.1359    10.96        1.65       1.09
nldm-ff-nor2_4-r1   274         37.95   37.53  0.1228     0.1213    10.24        1.72       1.13
nldm-ff-nor2_4-r2   140         24.40   24.17  0.1436     0.1420    11.25        1.62       1.22
nldm-ff-xnor2_1-r0  692         71.13   70.28  0.0966     0.0953    8.97         1.92       1.07
nldm-ff-xnor2_1-r1  190         19.04   18.83  0.0776     0.0765    8.04         2.15       1.30
nldm-ff-xnor2_1-r2  30          6.59    6.55   0.0762     0.0751    7.98         2.17       2.91
==================  ==========  ======  =====  =========  ========  ===========  =========  ==========

A 7x7 table in a deck of its own would take 1.6 to 6.2 times its transient time, against the goal of 1.2, because one model load of about 5 s outweighs 49 transients of 0.02 to 0.14 s. The decks as run come closer, because the first round's deck carries every arc of the cell and every point between the grid's points: 1.07 to 1.20 for xnor2_1, nor2_4 and nand3_1, and 1.77 to 1.82 for inv_2. The goal stands in ``signoff/pending`` as ``helva-cost:nldm/7x7-table``.
