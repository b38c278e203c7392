Mapping check
=============

``helva map`` maps a small design onto a written library with Yosys and ABC, and proves the gate netlist equal to the design. It shows that the library is usable for synthesis: Yosys reads it, ABC builds a netlist from its cells alone, and that netlist does what the design says when each cell is taken as the library's ``function`` and as the kit's Verilog model.

The design
----------

The design is ``tests/cases/map/alu4.v``, a 4-bit ALU that adds or NANDs its operands and flags their equality. The adder's sum bits and the equality flag are XOR-heavy, so ABC takes xnor2_1 there. The choice between the sum and the NAND is a 2:1 selection, which ABC builds from mux2i_1 where the library holds it. The top module is named as the file.

=========  =========  =====  ==========================================================
Port       Direction  Width  Function
=========  =========  =====  ==========================================================
a, b       input      4      operands
carry_in   input      1      carry into the adder
select     input      1      0 selects the sum, 1 the bitwise NAND of a and b
result     output     4      a + b + carry_in, or the NAND of a and b
carry_out  output     1      carry out of the adder, whatever select is
equal      output     1      1 where a equals b
=========  =========  =====  ==========================================================

``tests/cases/map/register.v``, a 4-bit register of a XOR b, is used by the tests to show that a flip-flop is refused.

The script
----------

``tcl/map.tcl`` runs under ``yosys -c`` and takes the library, the design, the top module and the cell models from the environment (``HELVA_LIBERTY``, ``HELVA_DESIGN``, ``HELVA_TOP`` and ``HELVA_MODELS``). It writes nothing into the project. Its steps are:

1. ``libcache -scl -disable``, so that ABC converts the library afresh. Yosys caches the converted library under the temporary folder by path. In a trial, a library rewritten at the same path within a second was read from that cache, and ABC mapped with the old functions.
2. ``read_verilog`` and ``prep -flatten`` of the design, stashed as the reference (``gold``).
3. ``read_liberty -lib`` of the library, which makes its cells known as black boxes, then ``read_verilog``, ``hierarchy -check``, ``proc``, ``flatten -noscopeinfo`` and ``synth``. Flattening without scope cells keeps ``$scopeinfo`` cells of a hierarchical design out of the netlist.
4. ``abc -liberty LIB -script "+strash;map"`` and ``opt_clean``, then ``stat -liberty LIB``, which prints the cell counts. The netlist is stashed as ``gate``.
5. Two proofs, each in a fresh design that holds copies of ``gold`` and ``gate``. The first defines the cells with ``read_liberty`` without ``-lib``, which builds each cell from its ``function``. The second reads the kit's models of the same cells. Then ``flatten gate``, ``equiv_make gold gate equiv``, ``hierarchy -top equiv``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``.

Each section is preceded by a ``log`` line (``helva-map: mapped``, ``helva-map: proof liberty``, ``helva-map: proof kit``, ``helva-map: done``) by which HELVA finds it. The kit's models are truth tables that HELVA writes for the library's cells, named and pinned as in the library, from the kit's Verilog as ``src/kit/verilog.rs`` evaluates it, UDPs included (mux2i_1's model is a UDP, which Yosys can't read). HELVA writes them into a temporary folder, runs Yosys there with ``TMPDIR=/tmp`` and removes the folder afterwards. ABC hangs where ``TERM`` is unset and ``TMPDIR`` is long, which is why the short path is set.

The ABC script is ``+strash;map`` because the default script of Yosys 0.69 for a Liberty library ends in ABC's ``&nf`` mapper, which crashes on a library without a buffer cell. Yosys then stops with ``ERROR: ABC failed with status B``. HELVA's libraries hold no buffer. ``map`` is ABC's older mapper, which reads the library all the same and warns that it finds no buffer (``genlib library reader cannot detect the buffer gate``). It needs an inverter and a two-input NAND, NOR, AND or OR among the cells. Of the six cells, inv_2 is the only inverter and nor2_4 the only such gate. A library of inv_2, nand3_1 and xnor2_1 alone stops ABC with ``Could not match both phases of AIG node``, and the check fails with ABC's reasons quoted. A library without an inverter is mapped wrongly, as the ss result below shows.

Two proofs are needed because ABC reads the same ``function`` that ``read_liberty`` builds the cells from. A wrong function is therefore consistent with itself, and the first proof passes on it. It shows only that ABC and Yosys mapped faithfully. The second proof fails when the netlist uses a cell whose function differs from the kit's model. Note that a cell which ABC leaves unused is not tested by either proof. In a trial on the tt library with nand3_1's function cut to ``!(A&B)``, ABC used no nand3_1 at all and both proofs passed. Each cell's function against its transistors is the business of sign-off's logic check.

What fails
----------

Every run must print both sections and both proofs, or it fails. In particular, each of the following fails the library, with the library and the design named:

- a missing library, design, script or ``yosys``, a library that names a cell the kit has no model of, a non-zero exit, a crash, and a run past 300 s, which is stopped;
- any Yosys warning (a line that begins with ``Warning``), and any ABC warning or error other than the missing buffer and synth's own "network is combinational";
- a missing section, or cell counts that don't add up to their total;
- a sequential cell in the netlist (``$_DFF_P_`` and the like), which the library can't map, because the check maps combinational logic onto combinational cells alone;
- any other Yosys cell (``$_XOR_``) or any cell that the library does not define;
- a proof that compares nothing, or that leaves any signal unproven. Yosys's equivalence passes prove by SAT, so an undecided signal is reported as unproven and fails too.

A library cut in half makes Yosys stop in ``read_liberty`` with ``ERROR: Assert `buf_pos + offset < buffer.size()' failed``, and the check quotes that line.

Running it
----------

``target/release/helva map`` maps ``tests/cases/map/alu4.v`` onto ``build/lib/CORNER/helva_CORNER.lib`` for every corner in ``[liberty] corners`` of ``kit/sky130hd.toml``, which ``make lib`` writes. ``--left-out --out FOLDER`` maps onto the libraries of the corners that sign-off is given none at, as ``helva lib --left-out --out FOLDER`` writes them. ``--lib PATH`` maps onto the given libraries instead and may be repeated, and ``--design PATH`` maps another design. The command prints its figures on stdout as ``name = value`` lines. Progress and errors go to stderr.

==================  =====================================================================
Figure              Meaning
==================  =====================================================================
``cells_LABEL``     cells of the mapped netlist
``CELL_LABEL``      cells of one kind (``xnor2_1_tt``), 0 for a library cell left unused
``failures``        libraries that failed, printed last
==================  =====================================================================

LABEL is the corner, or for ``--lib`` the file's name without ``helva_`` (``ss`` for ``build/report/ss/helva_ss.lib``). A library that fails prints no counts, and the command exits with 1 when any library fails. Sign-off runs the command as its ``map`` bench, whose row ``map_failures`` allows no failure. The bench runs once for all corners, because each library carries its own corner. ``make corner-study`` maps the libraries of the corners left out, ss and ff, as well (``helva map --left-out --out build/report``).

``cargo test --release --test map`` maps alu4 onto the tt library and refuses a copy of it whose nand3_1 function has lost its inversion (``(A&B&C)``), the register, the library cut in half, a missing library, design and Yosys, and a run with no time allowed. The unit tests in ``src/liberty/map.rs`` read short log excerpts: a clean log, a warning, unproven signals, each missing section, and cells outside the library.

Results
-------

The counts below are those that ``helva map`` printed in four runs. The tt row is sign-off's ``map`` bench in its whole run of ``signoff/helva.toml`` in a fresh clone at commit 0a74f50, on the six-cell tt library of that clone's ``make lib``. The ss and ff rows are ``make corner-study``, on the libraries that it writes under ``build/report/``, at commit 10f4b0e, and the rows that fail are the same target at 0be3321. The four-cell row is sign-off's ``map`` bench in a CI run of 0a74f50, which then wrote a tt library of inv_2, nand3_1, nor2_4 and xnor2_1 alone.

=============  =====  =====  =======  ======  =======  =======  =======  ============================
Library        Cells  inv_2  nand3_1  nor2_4  a21oi_2  mux2i_1  xnor2_1  Outcome
=============  =====  =====  =======  ======  =======  =======  =======  ============================
tt             48     20     2        10      4        4        8        proven, 7 of 7 signals
ss (study)     48     20     2        10      4        4        8        proven, 7 of 7 signals
ff (study)     48     20     2        10      4        4        8        proven, 7 of 7 signals
ss (study)     fails                                                     0 of 7 signals proven (0be3321)
ff (study)     fails                                                     0 of 7 signals proven (0be3321)
tt, 4 cells    58     19     2        29      -        -        8        proven, 7 of 7 signals
=============  =====  =====  =======  ======  =======  =======  =======  ============================

Each mapping takes about 0.5 s, and the whole command about 0.6 s for one library. At 0be3321 the ss and ff libraries of the study held no inv_2, which missed between its grid points at ss and at its lattice at ff and was left out. Without an inverter, ABC warns ``genlib library reader cannot detect the invertor gate`` and still writes a netlist of 24 cells, which the proof under the library's own functions refutes on every output. Since refinement follows up close passes, inv_2 is written at both corners and both map. CI maps only the signed tt library, whose six cells CI measures at tt.
