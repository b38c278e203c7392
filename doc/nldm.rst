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

One deck holds one cell at one corner and one round of refinement (``nldm-CORNER-CELL-rROUND``). It carries the points of every arc of the cell, because each deck pays a model load of about 6 s. Every input pin of the cell has a voltage source of its own (``vpin_A`` on net ``in_A``), the output drives a plain capacitor (``cload``), and the ``.control`` block sets both for each point with ``alter``. The side inputs of an arc are held at their levels by sources whose two pulse levels are equal.

Each point is one transient with both input edges. The input rises at 50 ps and falls half a window later, as a straight ramp whose 20% to 80% time is the slew index value. Delay runs from 50% of the input to 50% of the output, and slew from 20% to 80% of the output, the thresholds of the kit's tt header, which ``src/liberty/header.rs`` reads. A negative unate arc gives cell_fall on the rising input and cell_rise on the falling one, and a positive unate arc the other way round. Negative delays are true values and are kept: at slow inputs and light loads the output of inv_2 crosses 50% before its input does (cell_fall is -30.1 ps at 1.5 ns and 1.48 fF at tt).

The window and the largest time step follow each point's expected output slews. Before its points, each arc runs four learning transients at the corners of its grid (smallest and largest slew, smallest and largest load) with 20 ns levels and a 20 ps step. Each point expects the rising and falling output slews that bilinear interpolation of these four gives. Each level then lasts the full input ramp, six times the slower expected slew and 100 ps, and the largest step is the faster expected slew over 20. After the transient the deck checks that the output lies within 2% of the supply from the right rail at the end of each level. A point that has not settled fails its cell and corner with the deck and the point named, and no value is written for it. A measure that fails or is missing fails the deck in the same way. Later rounds take the learned slews of the first round as numbers and run no learning transients.

``inv_2_tables_under_a_finer_step`` in ``tests/nldm.rs`` runs inv_2's 49 grid points and 36 centres at tt with 20 and with 80 steps per expected slew. The largest change of any value is 1.605 ps at 559.8 ps (cell_fall at 0.0531 ns and 0.331 pF), 0.29% and 0.57 of the 0.5% that the test allows.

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

After a round, the centre of every grid cell (the midpoint of its slew interval and of its load interval) has been simulated as well. Each of the four tables is interpolated there bilinearly and compared with the simulated value. The bound is the larger of 5% of the simulated value and 2 ps, the specification's limits for a point that a table never saw. Where a centre misses, the cell is split on one axis by a new index value at the middle of its interval. The axis is the one whose curvature predicts the larger interpolation error over the cell, h²/8 times the second derivative, taken from the second divided differences of the rows and columns that bound it. The four tables of a group share its grid, so a value added for one is simulated for all four and for every side state of the group.

The misses are served in order of their ratio to the bound, and no axis takes more than 12 values. The next round's deck holds only the new grid points and the new centres, so earlier rounds stay in the cache. Refinement stops after three rounds, when every centre is within the bound, or when no value can be added. A group that still misses is written out all the same, and the run names the key under which it must be listed in ``signoff/pending``, with its worst centre::

   helva-nldm:inv_2/A/negative_unate/ss  ratio 1.492; cell_fall centre error 4.66 ps against a bound of 3.12 ps ...

The Liberty writer leaves such a group out. The command compares its misses with the pending list and exits non-zero when a miss is not listed, when a listed group now passes, or when a listed ratio is more than 1% off the measured one.

Bilinear interpolation lives in ``src/nldm/grid.rs`` (``Table::interpolate``), which the Liberty stage and the unseen-point gate use as well. A point outside the table's index fails.

Pin capacitance
---------------

rise_capacitance and fall_capacitance of each input are the charge that the input's source delivers over a full rising or falling swing, divided by the supply. The ramp has a 100 ps slew, the output drives the smallest index load, the side inputs are in the state of the pin's first arc, and the charge is integrated until the input, the output and the charge itself have settled (within 0.1%). ``capacitance`` is the mean of the two. These runs sit in the first round's deck.

Each edge of nor2_4 B is compared with a second simulation of the same quantity in ``tests/capacitance.rs``: a step through 10 kohm into the pin, the resistor's current integrated until the input settles. At tt the charge gives 9.5274 fF rising and 9.5295 fF falling, and the resistor 9.5321 fF and 9.5316 fF, within 0.05%. The check allows 2%, and a factor of 2 fails it.

Rise and fall agree within 1.2% on every pin of the four cells (0.022% on nor2_4 B), because a settled full swing moves the same charge onto the pin as off it. The kit's files give rise and fall that differ by up to 14.9% (nor2_4 B at tt), which points to a charge taken over a shorter window. Exchanged rise and fall capacitances therefore pass the 2% cross-check. That case stays in ``tests/capacitance.rs`` and is listed in ``signoff/pending`` as ``helva-capacitance:nor2_4/B/exchanged_edges`` while it passes.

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
``centre``       a group's value at a centre, its interpolation from the table and their ratio to the bound
``capacitance``  rise_capacitance, fall_capacitance and capacitance of a pin (pF)
===============  ========================================================================================

The run ends with a summary (grid size, rounds, worst centre ratio and verdict of every group) and a cost table. The cost table gives each deck that ngspice ran, its transients (the table points and the learning runs), its wall and CPU seconds, and its seconds per transient with the model load taken off. The model load is timed by a deck of its own per corner that loads the models and the cell and runs one operating point, past the cache. The 7x7 column is the CPU time of a 7x7 table in a deck of its own (the model load and 49 points), over its 49 points' transient time, against the goal of 1.2. The last column gives the same ratio for the deck as it ran.

Results
-------
