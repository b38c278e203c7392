Extraction
==========

Every later stage simulates the six cells as they are drawn, not as the kit's schematic gives them. ``helva extract`` reads each cell's layout from ``libs.ref/sky130_fd_sc_hd/mag`` into Magic 8.3 with the kit's ``sky130A.magicrc`` and writes two netlists under ``build/extracted/``:

=====================  ======================================================================  ==========================================================
File                   Contents                                                                Used by
=====================  ======================================================================  ==========================================================
``CELL.spice``         devices and every coupling capacitor (``extract all``, ``cthresh 0``)   the effort model, NLDM tables, paths and sign-off's reruns
``CELL.rc.spice``      the same, with each net split into its resistors (``extresist``)        the resistance study of the findings report
``CELL.lvs.log``       netgen's report on ``CELL.spice``                                       you, when a check fails
``CELL.rc.lvs.log``    netgen's report on ``CELL.rc.spice``                                    you, when a check fails
``CELL.checked``       the SHA-256 of both netlists, written when the cell passes its check   every stage that reads a netlist
``summary.csv``        the figures below, one row per cell and netlist                         you
=====================  ======================================================================  ==========================================================

Each netlist is one flat ``.subckt`` named as the kit names the cell (``sky130_fd_sc_hd__nand3_1``), with its ports in the order of the kit's SPICE ``.subckt`` line. Device sizes are in microns (``w=0.65 l=0.15``), because the combined model library sets ``.option scale=1.0u``. The kit's own SPICE writes the same size as ``650000u``. The writer lists the devices, then the resistors, then the capacitors, each sorted by their nodes and then by model and parameters or by value, and numbers each kind afresh (X0, R0, C0). Magic lists the capacitors of a cell in another order on each fresh extraction and names them in that order, so neither its order nor its names are kept, and two fresh extractions write the same netlists byte for byte. ``writer_order_and_names_ignore_magics_listing`` in ``src/extract/netlist.rs`` writes one netlist listed in four orders, and ``fresh_extractions_write_the_same_netlists`` in ``tests/extract.rs`` extracts the six cells twice from empty caches and compares the twelve files.

The writer refuses a netlist that cannot be simulated as drawn:

* a device that is not one of the kit's primitives, so the cell is not flat,
* a device parameter other than ``w``, ``l``, ``as``, ``ad``, ``ps`` and ``pd`` (``nf`` or ``m`` would change the device),
* a width or length outside 0.01 to 100 um, which catches a size written in metres,
* a source or drain area above w times 1 um, or a perimeter above 2 (w + 1 um), because ngspice takes junction capacitance from them (the six cells reach 0.4 um),
* a resistor above 100 kohm, which is an open and not a wire (the six cells reach 2.7 kohm).

A stage that simulates an extracted cell reads it through ``checked_netlist`` in ``src/extract.rs``. That call fails unless ``CELL.checked`` holds the netlist's present hash. Writing a cell's netlists, with or without ``--check``, first deletes its stamp and its old reports, so a netlist written without the check is never taken for a checked one.

Running it
----------

.. code-block:: sh

   make extract                                  # helva extract --check on the six cells
   target/release/helva extract --cell nand3_1   # one cell, without the check

``--jobs N`` sets how many Magic runs go in parallel. Each run has its own folder under ``build/runs/``, which is deleted when every cell passes and kept otherwise, with Magic's log in it. The cells and the kit's files are listed in ``kit/sky130hd.toml``. A missing Magic or netgen, a missing tech, start-up or setup file, or a cell that the kit does not have stops the command before anything runs, with an error that names it.

Magic's netlists are cached in ``build/cache/`` under a key over the layout, the tech file, the start-up file, ``tcl/extract.tcl`` and Magic's version. A changed layout or script extracts the cell again, and an unchanged one does not. The port order, the size check and the check below run on every call, so a change to the writer never hides behind the cache.

Only one ``helva extract`` at a time writes and checks ``build/extracted``. A second process waits for the first and says so, because a failed check removes netlists that the other process would be reading. Sign-off starts the extract bench once per corner at the same moment, so this wait is normal there. A stage that reads the netlists, such as ``helva effort``, holds the same lock shared while it reads them and their stamps, so it never sees a cell between its stamp being removed and written again.

The check
---------

``--check`` reads each written netlist back from ``build/extracted``, shorts every resistor (the nodes that it joins become one), drops every capacitor, and compares the result with the cell's ``.subckt`` in the kit's ``sky130_fd_sc_hd.spice`` by netgen with the kit's ``sky130A_setup.tcl``. Both netlists of every cell are checked. The check reads the written file, not a second extraction, so that a fault in the writer is caught.

The capacitors are dropped because netgen counts them as devices and then cannot match the pins. Before netgen runs, HELVA checks the written netlist on its own, because the kit's netgen setup lets several faults through. It merges parallel devices and adds their widths, so a dropped finger whose twin was widened passes. It allows 1% on w and l, so a width one 5 nm grid step off passes. It deletes ``nf``, ``as``, ``ad``, ``ps`` and ``pd`` before comparing. HELVA's own checks count one mismatch for each of these:

* a failure of the rules that the writer applies, listed above,
* each device of the netlist or of the schematic whose model, width and length (to 1e-6 um) find no partner on the other side,
* a shorting that fails: resistors that join two ports, a device terminal that reaches no other device or port (a dropped resistor leaves such a terminal), or a resistor or capacitor on a piece of a net that reaches no device or port. netgen is not run on such a netlist.

netgen then adds one mismatch for each device class whose count differs, a net count that differs, an unmatched net or device, a property error, or a pin that does not match. A property error fails the cell even though netgen's last line still reads "Circuits match uniquely.". The JSON report is read for the figures and the text report's final result is read as a second opinion. Where the two disagree, or either cannot be read, the check fails. A failed cell loses both netlists, and its first difference is printed, for example::

   FAILED check nand3_1 c: 3 mismatches, first sky130_fd_pr__nfet_01v8 w=0.65 l=0.3 in the netlist has no counterpart in the schematic

The first difference is HELVA's own where it has one, else netgen's. ``CELL.lvs.log`` holds netgen's report followed by HELVA's own findings. A passed cell gets its ``CELL.checked`` stamp.

The exit status is non-zero only when a cell could not be extracted or checked. A cell that fails its check is a measured result: its figures are printed with the mismatch count, and its netlists are gone, so the next stage stops on the missing file.

Figures
-------

The command prints, per cell, ``name = value`` lines that sign-off reads:

===================================  ===========================================================================
Name                                 Meaning
===================================  ===========================================================================
``CELL_devices_c``, ``_rc``          devices in the written netlist
``CELL_devices_schematic``           devices in the kit's schematic
``CELL_mismatches``                  mismatches of both netlists together, HELVA's and netgen's (``--check``)
``CELL_mismatches_c``, ``_rc``       the same per netlist
``CELL_capacitors_c``, ``_rc``       parasitic capacitors
``CELL_resistors_rc``                parasitic resistors
``CELL_output_cap_ff_c``, ``_rc``    capacitance from the output net to every other net in fF, resistors shorted
===================================  ===========================================================================

Sign-off runs ``helva extract --check`` as the ``extract`` bench, with no corner because nothing in extraction depends on one, and holds ``CELL_mismatches`` of each cell to at most 0. The planted fault ``nand3_1_length_doubled`` doubles the length of the first nfet of nand3_1 that the writer gives. Each netlist then has 3 mismatches (the long device and its schematic twin, and netgen's property error), and nand3_1's row fails.

The output-net capacitance was compared with a second simulation in ``tests/extract.rs``. An ngspice AC run at 1 MHz drives Y of inv_2 through the netlist's own capacitors and resistors, with every other port grounded and the devices left out, and gives 0.49256 fF (C) and 0.95196 fF (RC), equal to the printed figures.

Results
-------

These figures come from ``helva extract --check --jobs 2`` at commit 403496d on two cores, with an empty cache. The whole command took 3.4 s.

=========  =======  ==========  ==========  ==========  ==========  ===========  ==========  =========  ==========
Cell       Devices  Mismatches  C: caps     RC: caps    RC: res.    C: output    RC: output  C: Magic   RC: Magic
                                                                    (fF)         (fF)        (s)        (s)
=========  =======  ==========  ==========  ==========  ==========  ===========  ==========  =========  ==========
inv_2      4        0           15          37          27          0.493        0.952       0.46       0.52
nand3_1    6        0           35          55          29          0.931        1.758       0.50       0.53
nor2_4     16       0           28          135         133         1.477        2.621       0.54       0.62
a21oi_2    12       0           45          102         83          0.657        1.180       0.49       0.40
mux2i_1    10       0           71          77          52          0.324        0.484       0.43       0.57
xnor2_1    10       0           45          82          68          0.430        0.595       0.56       0.59
=========  =======  ==========  ==========  ==========  ==========  ===========  ==========  =========  ==========

Devices are those of both netlists and of the schematic, which agree. Mismatches are those of both netlists together.

Magic 8.3.629 writes the ports of all six cells in the kit's order already, because the kit's layouts carry port indices. The reordering still runs on every netlist, and a netlist with a port missing or extra fails.

The units were checked by simulation. In ``tests/extract.rs`` inv_2 drives 10 fF at tt from a 50 ps rising ramp: the extracted netlist gives a falling delay of 34.62 ps and the kit's netlist 32.93 ps (+5.1%, within the test's 20%).

The RC netlists hold 1.4 to 1.9 times the C-only capacitance on the output net. In every cell the RC netlist's capacitance from Y to VNB, summed over the pieces of Y, equals the C-only netlist's whole output-net capacitance within 0.2% (inv_2: 0.49256 fF in both, mux2i_1: 0.3251 against 0.3245 fF), while the capacitance to the other nets stays about the same. Magic's ``extresist`` adds each coupling capacitor of a split net again as capacitance to the substrate and keeps the original coupling capacitor as well (Magic issue "extresist converts coupling capacitance to substrate capacitance and can double-count preserved coupling caps", open). The resistance study of the findings report must take this into account before it credits any delay difference to resistance.
