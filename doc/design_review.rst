Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a second time by reading the plan and the specification. Each row below is a failing case that held for the plan, with its severity, the fix or the reason for none, and the test or run that now covers it. A row whose part of HELVA is not built yet says so, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With no Liberty, sign-off errors on its Liberty checks, and pending rows under them are refused because nothing fails there.
     - high
     - ``[models] no_liberty`` is set with its reason, and unbuilt work is listed under ``helva-todo`` keys.
     - the CI run on a fresh clone (``.ci/run``)
   * - 2
     - A slope criterion for the normalising window fails at ss for five of the eight devices, and pfet_01v8 min peaks past VG = 0.
     - high
     - The gate is swept from 0.3 V on the off side of zero, and the window starts at 100 times the off-end current.
     - ``window_on_the_ss_curves_of_all_eight_devices`` in ``tests/probe.rs``
   * - 3
     - On the pfets the correction widens the Vth spread, so locked rows miss.
     - high
     - The locked rows stay. Each miss is listed with its ratio at each corner, and the gap between Vth(q=1) and Vth(q=0.5) is reported against the ACM value. The dVG fault is planted on nfet_01v8 long, peak, which passes at 0.36, 0.16 and 0.56.
     - the probe bench at three corners; the ``delta_vg_added`` fault
   * - 4
     - The ACM ground truth cannot be met within 0.1 mV while n follows VG, and VFB = +0.8 V does not give 283.6 mV.
     - high
     - VFB is taken as -0.8 V, and the printed sign is listed as a difference. The ground truth is gated on the solver's constant-n variant, where the probe's corrected crossings return the exact thresholds within 0.0007 mV. The physical variant's residuals (2.4 to 2.9 mV) and equation (14)'s (up to 9.75 mV at 50 mV) are reported.
     - the ``acm_ground_truth`` and ``acm_vth_equation_6`` rows of the ``acm`` bench; the ``criteria_exchanged`` fault, which moves the ground truth to 36.01 mV; ``corrected_criteria_return_the_constant_n_threshold`` in ``tests/acm.rs``; ``equation_6_by_hand`` in ``src/acm.rs``
   * - 5
     - The tau explanation misses any fixed bound on a clean run, and an nfet and pfet exchange can improve one item.
     - high
     - The errors of both predictions (the ACM on-current from Vth, n and IS, and one operating point's on-current) are reported and not gated. The predicted fall ratio at ss is held within 1% of a hand calculation from the probe's nfet_01v8 min figures (1.6998). With the Vth exchanged it is 1.5036, and its error against the measured change moves from +20.2% to -13.5%, smaller in size, as the review foresaw.
     - the ``tau_fall_ss_hand`` row of the ``tau`` bench; the ``tau_vth_swapped`` fault; ``on_current_by_hand`` in ``src/effort/tau.rs``; ``on_current_against_a_drain_sweep`` in ``tests/tau.rs``
   * - 6
     - Checking a second, resistor-free extraction passes a writer that doubles one length of nand3_1.
     - high
     - The check reads both written netlists back, shorts their resistors, drops their capacitors and compares them with the kit's schematic by netgen. Any property error fails, although netgen's last line still reads "Circuits match uniquely.".
     - the fault ``nand3_1_length_doubled``; ``wrong_size_or_connection_fails_and_removes_the_netlists`` in ``tests/extract.rs``
   * - 7
     - The budget was short, with effort decks of about 150 RC cells and sign-off reruns outside the flow's cache.
     - high
     - Each effort deck holds one arc at one corner, loads the models once and steps its seven fanouts inside, switching real load copies with ``alter``. Its window follows the slowest expected slew and its step the fastest. A deck took 8 to 41 s with six running at once in the run that ``doc/effort.rst`` reports. In CI the effort figures come only from sign-off's benches, whose decks carry the header's text so that the six benches of a corner share inv_2's runs. A whole CI run on two cores took 11 min 30 s at commit 48264cd, of which sign-off's spec checks took 432 s, with the effort benches of all six cells at three corners, so the CI sample variant is not needed. With the tau bench it took 15 min 36 s at commit f6892bc (spec checks 614 s, four faults 100 s).
     - the timed CI run in the closing note
   * - 8
     - The subcircuit multiplier ``m`` does not scale an extracted cell's parasitics.
     - high
     - Every load is a real copy. Four copies on inv_2's measured stage at tt give 110.07 ps rising and 79.77 ps falling, one copy with ``m=4`` 44.69 ps and 30.32 ps.
     - ``four_real_copies_against_one_copy_with_m4`` in ``tests/effort.rs``
   * - 9
     - The kit median is near the gate at ss and ff.
     - medium
     - A corner that misses is left out whole, never trimmed cell by cell and never given ``unlike_kit``. Sign-off's reference check gives 4.58% at tt over the six cells; the corner study gives 12.11% at ss and 15.01% at ff (at 10f4b0e, over the six cells), so only tt is written (``doc/nldm.rst``, "Liberty results").
     - sign-off's reference item at tt in CI; ``make corner-study``; ``left_out_corners_are_listed_with_their_median`` in ``tests/liberty.rs``; ``helva:liberty:ss/present`` and ``ff/present``
   * - 10
     - On xnor2_1 A to Y with B=1 the kit's rise and fall transitions agree within 5% at ss, so a swap there could pass.
     - medium
     - The rise and fall fault is planted in the writer on xnor2_1 A with B = 0, where HELVA's cell_rise is 2.0 to 4.5 times cell_fall at tt. It failed sign-off's arcs item of that group's rising delay at tt until ``helva lib`` began to read each library back against its tables, which now refuses it first (a command fault).
     - ``tests/faults/xnor2_1_rise_fall_swapped.patch``, a ``[[fault]]`` of ``signoff/helva.toml``
   * - 11
     - A spec row is judged across the three corners, so it cannot show a one-corner fault.
     - medium
     - The unseen-point gate has a spec row per corner (``unseen_tt``, ``unseen_ss``, ``unseen_ff``), each restricted to its corner, and its one-corner fault reads the ss tables 1.3% high, which must fail ``unseen_ss`` alone. Its twins just inside the bound at every corner, and one corner just past it in each of the three places, are unit tests. The path gate is not built yet.
     - ``tests/faults/unseen_ss_past.patch``, a ``[[fault]]`` of ``signoff/helva.toml``; ``twins_just_inside_pass_and_one_corner_just_past_fails_alone`` in ``src/nldm/unseen.rs``; pending ``helva-todo:paths:gate`` for the path gate
   * - 12
     - With the window at 100 times the off-end current, pfet_01v8 min and two more pfets peak at the window's edge, and failing the deck would void every device.
     - high
     - A device without a plateau prints no figures and says why, and the rest of the deck reports. The drain current is now taken at the source, which removes the floor, and the plateau is judged by how far Vth moves with the normaliser (P2 below). pfet_01v8 min is then without a plateau at every corner, and the other seven devices report at all three.
     - ``device_without_plateau_prints_nothing_while_another_reports`` in ``src/threshold/figures.rs``; the ss window test
   * - 13
     - The RC netlist misses the kit median at every corner, and the C-only netlist still misses at ff.
     - high
     - The capacitance-only netlist is written as ``CELL.spice`` for every later stage, and the RC netlist is kept for the resistance study. With it the six cells give kit medians of 4.58% at tt, 12.61% at ss and 14.96% at ff, so ss and ff are left out (finding 9).
     - ``doc/extraction.rst``; sign-off's reference item at tt; ``make corner-study``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - Two helva processes both use ``build/runs/worker-0``. One can read the other's deck or log and cache the wrong results under its own key.
     - high
     - Run folders are named by host, process and engine (``build/runs/HOST-PID-N/worker-K``), and temporary cache files carry the same label.
     - ``two_processes_keep_their_own_results`` in ``tests/engine.rs``
   * - S2
     - The plan's inv_2 trial misses the 10% kit median at ff (16.1% C only), and no way out is planned.
     - high
     - ff is left out of the library whole and listed with its median, 15.01% in the corner study at 10f4b0e over the six cells, with its signed medians: HELVA's ff is slower than the kit's, cell_rise by 16.2% and rise_transition by 19.0%. Tracing that to the devices belongs to the findings report, which is not built.
     - ``make corner-study``; ``helva:liberty:ff/present``; pending ``helva-todo:report:findings``
   * - S3
     - The tau explanation needs Vth, n and IS of pfet_01v8_hvt min at ff, which the plan's probe would not print.
     - high
     - With the drain current taken at the source, pfet_01v8_hvt min and nfet_01v8 min report at all three corners.
     - the probe bench at ff; the explanation itself is pending
   * - S4
     - The leakage floor that disqualified three pfets is ngspice's gmin, not device leakage.
     - high
     - Partly so. gmin carries about four fifths of the floor at VDS = 0.1 mV (1.3e-16 A at the default, 3.0e-17 A at 1e-18), and the drain junction the rest. Taking ID at the source removes both.
     - the ss window test; the trial is in the user guide's section on the deck
   * - S5
     - A reduced CI sample of three cells cannot time committed paths that use the other three.
     - high
     - Not built yet. The pending row for the CI sample says that such a sample gates paths built only from its own cells.
     - pending ``helva-todo:paths:ci-sample``
   * - S6
     - Side inputs are left free, so OpenSTA can time a different side state from the ngspice path.
     - high
     - Not built yet. The pending row for the path cases says that every side input is tied to a constant in the Verilog, the deck and the effort prediction.
     - pending ``helva-todo:paths:cases``

Review of the probe as built
----------------------------

The probe departs from the plan in where it takes the drain current, in its plateau rule, in its run folders and in how it reads measures back. These changes were reviewed in the same way, with short ngspice runs on the probe's own netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - -d(gm/ID)/dVG of several devices has two maxima of nearly equal height, and the greater one changes with VDS. pfet_01v8_hvt long at tt jumped from 928.6 to 1125.9 mV and passed at 0.945, which was only the jump.
     - high
     - The peak is searched over the window at 0.1 mV only, and then within 25 mV of the previous peak. A peak on the edge of that band is lost, and the device prints no peak figures. The rows of pfet_01v8_hvt long, nfet_01v8_lvt long and nfet_01v8 min now miss and are listed.
     - ``peak_is_tracked_where_a_second_one_grows_higher`` in ``tests/criteria.rs``; ``lost_peak_drops_only_the_peak_figures``
   * - P2
     - A 1% bound on the rise of gm/ID below the window bounds the normaliser, not Vth. pfet_01v8 min at tt passed it and moved Vth(q=1) from 539.5 to 520.1 mV when the sweep started at -0.45 V.
     - high
     - The corrected crossings are taken again with the greatest gm/ID below the window as the normaliser, and the plateau holds only where Vth moves by 1 mV or less. pfet_01v8 min has no figures at any corner.
     - ``normaliser_shift_just_inside_and_past_the_limit``; ``sweep_start_moves_no_reported_vth_by_more_than_a_millivolt`` in ``tests/probe.rs``
   * - P3
     - One device whose crossing fails makes ngspice print an error, which voids the whole corner. ngspice's ``min`` over an empty interval returns 0 with no error.
     - medium
     - Each device's measures run in stages under flags that the deck prints, and no stage runs where its interval would be empty.
     - ``device_without_plateau_leaves_the_deck_and_its_neighbour`` in ``tests/criteria.rs``
   * - P4
     - Two processes in separate PID namespaces can have the same host name and PID, and so the same run folder.
     - low
     - Each batch claims its run folder by creating it, and takes the next serial number where the name is taken.
     - ``claimed_run_folders_differ`` in ``src/engine/mod.rs``
   * - P5
     - The plan gives 8.72 mV for equation (14) at 20 mV. Equation (14) as restored gives 6.94 mV at n = 1.177 and 27 C, which is Table 4's 6.93 mV, and the exact ACM shift is 11.07 mV.
     - low
     - The user guide gives the figures that the code and the ACM curve produce.
     - ``peak_shift_reproduces_table_4`` in ``src/threshold/levels.rs``

Review of the ACM solver as built
---------------------------------

The ACM solver was reviewed in the same way, by recomputing its closed forms and figures apart from HELVA's code and by changing its code and settings in a copy. Every equation and figure that was recomputed agreed with the solver.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A1
     - The logarithm of equation (3) turned upside down (ln((n - 1)/n)) moved Vth(q=1) from 373.2 to 256.9 mV, and every test and gated figure still passed, because the threshold test took its value from the same function.
     - medium
     - The threshold, n and phi_0 are checked against values worked out by hand in the test's comments.
     - ``threshold_sits_where_the_pinch_off_voltage_vanishes`` in ``src/acm.rs``
   * - A2
     - The physical variant's exact peak was the maximum of equation (5), which holds n constant. The curve's own peak lies 0.3 to 0.4 mV higher, so the peak finder looked 0.3 mV off on these curves while it is 0.006 mV off on the constant-n ones.
     - low
     - The physical curve's slope is a central difference of equation (4) with n following VG. The found peak now lies within 0.0068 mV of it on both variants.
     - ``found_peak_against_the_exact_one`` and ``physical_peak_is_that_of_the_curve_not_of_equation_5`` in ``tests/acm.rs``
   * - A3
     - HELVA's dVG takes n from the gm/ID maximum (1.1906), where the paper's Table 4 takes n at Vth(q=0.5) (1.177). With HELVA's own n at Vth(q=0.5) the shift at 50 mV would be 14.003 mV, not 14.249 mV.
     - low
     - Kept, because the counterpart must be what the probe does. The choice of n is listed as a difference with its effect.
     - ``build/acm/differences.md``; the results of the ACM solver
   * - A4
     - A sweep whose last drain voltage is 60 mV wrote its figures under the paper's 50 mV row, and the run passed.
     - low
     - Each drain voltage must equal its row of the paper's tables.
     - ``drain_voltages_must_be_the_papers`` in ``tests/acm.rs``
   * - A5
     - The table test passed when the constant-n variant stood in for the physical one.
     - low
     - The test also checks the slope factor of (19), which the two variants do not share.
     - ``tables_follow_the_physical_variant`` in ``tests/acm.rs``
   * - A6
     - A sweep starting at 0 V put the ground truth at 0.162 mV, over its limit, because the normalising window then starts near qIS = 1e-3.
     - low
     - The solver refuses a sweep whose window starts above qIS = 1e-5.
     - ``window_must_start_deep_in_weak_inversion`` in ``tests/acm.rs``


Review of the extraction as built
---------------------------------

The extraction was reviewed in the same way, by changing Magic's cached netlists in a copy and rerunning ``helva extract --check``, and by simulating the written netlists in ngspice. A changed model, ``m=2``, a moved bulk, a moved gate, a drain shorted to an input, a duplicate ``w=``, an open that leaves a port unconnected, a resistor that joins two ports, a cut cache entry, a missing netgen and an unknown cell were all caught.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - A resistor of inv_2's RC netlist set to 1e9 ohm passed the check, and Y never fell in ngspice. Deleting the only resistors to one piece of Y, which then held only capacitors, also passed.
     - high
     - A resistor above 100 kohm is refused as an open, and a resistor or capacitor on a piece of a net that reaches no device or port fails the shorting.
     - ``resistor_just_past_the_open_limit_fails`` and ``capacitor_on_a_piece_that_reaches_nothing_fails`` in ``src/extract/netlist.rs``; ``faults_that_netgen_passes_fail_on_helvas_own_checks`` in ``tests/extract.rs``
   * - E2
     - ``nf=2`` on one nfet of nand3_1 (26% less current) and source and drain areas a hundred times too large on inv_2 (falling delay 28.1 to 62.9 ps) passed, because the kit's netgen setup deletes ``nf``, ``as``, ``ad``, ``ps`` and ``pd``.
     - medium
     - Only ``w``, ``l``, ``as``, ``ad``, ``ps`` and ``pd`` are allowed, and areas and perimeters are bounded by the width and 1 um of diffusion.
     - ``parameters_and_diffusion_within_limits`` in ``src/extract/netlist.rs``; ``faults_that_netgen_passes_fail_on_helvas_own_checks``
   * - E3
     - inv_2 with one of its two parallel nfets dropped and the other widened to 1.3 um passed with 3 devices against 4, because netgen merges parallel devices and adds their widths.
     - medium
     - Every device of the netlist must find a partner of the same model, width and length in the schematic, and the other way round.
     - ``devices_are_matched_by_model_and_size_both_ways`` in ``src/extract/netlist.rs``; ``faults_that_netgen_passes_fail_on_helvas_own_checks``
   * - E4
     - A width of 0.655 um against 0.65 um (one 5 nm grid step) passed, because the kit's setup allows 1% on w and l.
     - low
     - The device matching of E3 compares sizes to 1e-6 um.
     - ``faults_that_netgen_passes_fail_on_helvas_own_checks``
   * - E5
     - ``helva extract`` without ``--check`` rewrote a netlist that had failed its check, with no mark, beside the earlier report that said it passed.
     - medium
     - Writing a cell deletes its stamp and reports. A passed check writes ``CELL.checked`` with each netlist's hash, and readers take netlists through ``checked_netlist``, which fails without a matching stamp.
     - ``only_a_checked_unchanged_netlist_is_served`` in ``tests/extract.rs``
   * - E6
     - A cell named four times raced on its own run folders, and one run in six failed on netgen's half-written JSON.
     - low
     - A cell named twice is refused.
     - ``missing_tools_files_and_cells_are_named`` in ``tests/extract.rs``
   * - E7
     - After a failed write, the cell's report from an earlier run stayed and still said that it matched.
     - low
     - Writing a cell deletes its old reports first (E5).
     - ``only_a_checked_unchanged_netlist_is_served``
   * - E8
     - Found by sign-off, which starts the extract bench once per corner at the same moment: the three processes shared temporary file names, and one removed netlists that another was checking, so the planted fault's run gave no figure.
     - high
     - Temporary names carry the process, and one process at a time writes and checks ``build/extracted``.
     - ``parallel_runs_leave_each_other_alone`` in ``tests/extract.rs``; the sign-off run of the fault

Review of the effort model as built
-----------------------------------

The effort model as built was reviewed in a separate copy of the project, by editing rendered decks, running benches with wrong headers and made-up pending rows, and rerunning whole corners. The review reported that the settle check caught each window it shortened (levels of 0.3 to 1.5 expected slews), that the switched-off copies moved a delay by 0.002 ps, that a broken template failed with a clear error, and that the shared lock on ``build/extracted`` held the effort benches off while sign-off's extract bench wrote it. Those probes were not run again after the fixes below. The first row changed the circuit, so the results tables of ``doc/effort.rst`` come from the run after these fixes, and the few figures there from before them name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The driving stage was fed by the shaping inv_2, which drives only one input, so its output edge, the measured stage's input, was too fast. inv_2 at tt and h = 8 saw an input fall slew of 86.8 ps against its own output fall slew of 130.2 ps, and 473 of 882 points differed by more than 5%. Rising delays at h = 8 were 5 to 7% low, and tau rising at tt came out 24.18 ps instead of 25.81 ps. The hold-out could not see it.
     - high
     - A lead stage of the cell, with its own h copies, now sits between the shaping inverter and the driving stage. The input slew then matches the output slew within 4.3% at h = 8 everywhere. A second lead stage moved tau by less than 0.01%, so one is kept. At h = 1 the difference still reaches 19.5% (mux2i_1 A1, ss, rising), because the load copies' outputs are unloaded and load their input with more Miller capacitance than the measured stage's loaded output does. A 5% deck check would therefore fail arcs for the loads and not for the chain, so the worst difference is written per arc and edge instead (``input_slew_error_pct``).
     - ``deck_measures_at_the_header_levels_on_the_right_edges`` in ``src/effort/chain.rs``; ``second_simulation_of_one_point`` in ``tests/effort.rs``
   * - F2
     - A listed miss had no ceiling. A row claiming 0.002 of the bound left nor2_4 at ff passing whatever the edge measured, and a row naming an unknown cell or corner was ignored by every bench.
     - high
     - Each row gives its measured ratio first (``ratio 1.368;``), and the bench fails when the run measures another (beyond 1% and 0.005). Every effort row must name a cell, arc and corner of the kit, in both the bench and the flow.
     - ``listed_ratio_must_be_the_measured_one`` and ``listed_rows_must_name_the_kits_cells_arcs_and_corners`` in ``src/effort.rs``
   * - F3
     - The test of finding 8 compared one copy with ``m=4`` against four copies whose driver also drove four copies, so a working ``m`` would have passed it too.
     - medium
     - Both decks now run every stage but the measured one at fanout 1.
     - ``four_real_copies_against_one_copy_with_m4`` in ``tests/effort.rs``
   * - F4
     - A header of tt models with the ss temperature and supply ran as corner ss and printed tau rising 27.5 ps where ss gives 35.6 ps.
     - medium
     - The header check compares ``SIGNOFF_PROCESS`` and the corner named by any included ``corners/`` file with the corner's process.
     - ``header_of_another_process_is_refused`` in ``src/threshold/probe.rs``; ``bench_refuses_a_header_of_another_process`` in ``tests/effort.rs``
   * - F5
     - ``helva effort --corner tt --cell nand3_1`` cut ``build/effort/tt.csv`` down to inv_2 and nand3_1.
     - medium
     - Each table keeps the earlier rows of the cells that a run does not sweep.
     - ``tables_merge_by_cell`` in ``src/effort.rs``
   * - F6
     - A cargo target folder of the tests was committed with the first effort change.
     - medium
     - It was removed from the history before the branch left this machine, and ``/target-*`` is ignored.
     - ``.gitignore``
   * - F7
     - The largest step followed the slowest of the four slews, so the fast edge had few steps. One twentieth of the slowest moved nor2_4 B falling at ff by 0.5 ps against one hundredth.
     - medium
     - The step follows the fastest slew. Halving it again moved no held-out ratio of inv_2, nor2_4 and a21oi_2 at ff by more than 0.015.
     - the step check in ``doc/effort.rst``
   * - F8
     - The guide, the design review rows for findings 7 and 8 and the timed CI run were missing from the commit reviewed.
     - medium
     - They were added (``doc/effort.rst``, rows 7 and 8 above, the closing note).
     - the CI run on a fresh clone
   * - F9
     - tau of an edge was used whether or not inv_2's own fit of that edge met the bound.
     - low
     - g and p of an edge are withheld, and left empty in the table, where inv_2's edge at that corner misses.
     - ``failed_inverter_fit_withholds_g_and_p`` in ``src/effort.rs``

Review of the tau explanation as built
--------------------------------------

The tau explanation at commit 458a4fb was reviewed in a separate copy of the project, by one-line changes to its code, garbled probe rows, a cold run and a recomputation of the hand calculation from the probe's tables. The review found the formula, the hand calculation, the spec row's bounds and the planted fault sound, and the three concurrent sign-off runs free of torn files.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T1
     - The rising edge was neither tested nor gated. Taking the rise figures from the nfet, the rise tau from the fall row or the pfet's width from the nfet's, and writing the other edge's figures into ``tau.csv``, each passed every test and the only sign-off row.
     - medium
     - Unit tests read a table of both devices and both edges, every figure distinct, through ``CornerInputs::read``, ``explain`` and the CSV writer. A second hand-written drain sweep checks the pfet's on-current. The rise ratios stay ungated, because their errors are a finding with no fixed bound.
     - ``each_edge_reads_its_own_device_tau_and_current`` and ``table_rows_carry_each_edges_own_figures`` in ``src/effort/tau.rs``; ``on_current_against_a_drain_sweep`` in ``tests/tau.rs``
   * - T2
     - A probe row with Vth(q=1) of -735.9 mV or 7359 mV was read without complaint.
     - low
     - Vth(q=1) must lie between 0 and the corner's VDD. A slip of mV for V (0.736 mV) still passes this range.
     - ``vth_must_lie_between_zero_and_the_supply`` in ``src/effort/tau.rs``
   * - T3
     - The guide blamed velocity saturation and mobility reduction for the gap between the two predictions, which lower the operating point's current, while the pfet's ACM current is five times below it.
     - low
     - The guide now says that figures which do not fit the ACM model can put the operating point far above it, and the results give the pfet's figures.
     - ``doc/tau.rst``; ``doc/results/tau.rst``
   * - T4
     - The guide said that sign-off runs the bench once. It starts it once per corner, three at once, and its decks share no cache entry with the probe and effort benches.
     - low
     - The guide states this and its cost, and the bench runs with ``--jobs 1``.
     - the timed CI run in the closing note
   * - T5
     - ``doc/results/tau.rst`` was missing from the reviewed commit.
     - low
     - It was added in the next commit.
     - ``doc/results/tau.rst``

Review of the NLDM and Liberty plan
-----------------------------------

The plan's sections on tables, Liberty, the unseen-point gate, mapping and the budget were reviewed before the first table was measured, by one reviewer who saw the requirements, the plan and the project as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 14
     - Every corner was to start from the kit's tt index values, so the ss tables would stop at 1.5 ns and 0.331 pF (inv_2) while the kit's run to 5 ns and 0.705 pF, and a max_transition past the last slew index would make OpenSTA extrapolate.
     - high
     - Each corner's grid starts from the kit's index values of that corner, read by ``src/kit/index.rs``. The writer puts the kit header's default_max_transition (1.5 ns) on every pin, and max_capacitance where the slowest output transition over inputs up to 1.5 ns reaches 1.5 ns, never past the last load index.
     - ``reads_kit_inv_2`` and ``reads_kit_xnor2_1`` in ``src/kit/index.rs``; ``ss_inv_2_keeps_its_limits_inside_the_tables_and_its_values_equal_to_the_csv`` in ``tests/liberty.rs``; the ``max_capacitance`` unit tests in ``src/liberty/write.rs``; sign-off's arcs and reference items at tt, for the six cells
   * - 15
     - Refinement rounds were not in the budget, each deck paying a model load of 4.6 to 6.8 s, and the CI sample of three cells could not time six-cell paths.
     - high
     - Each deck holds one cell at one corner and one round with every arc of the cell, the first round included, and a later round holds only its new points. With a21oi_2 and mux2i_1, whose first-round decks carry 865 and 1038 points, a CI run on two cores passed 25 minutes while it was still measuring the tables, and a run with both cells at tt and every effort bench took 53 min 30 s on the slower kind of machine. CI therefore runs a sample (``make lib SAMPLE=ci``, ``-D sample=ci``). With the unseen-point gate, the sample of inv_2, nand3_1, nor2_4 and xnor2_1 at every corner took a CI run to 46 min 38 s on two cores at 0be3321, so CI now measures the plan's three cells, inv_2, nand3_1 and xnor2_1, at every corner, with their effort benches alone. nor2_4, a21oi_2 and mux2i_1 are measured at the signed corner alone, so that sign-off judges the signed library whole, because ABC maps only onto a library with a two-input NAND or NOR and the plan's three alone would leave CI without a group of several side states (M1). ``make signoff`` runs the six cells everywhere and keeps its report in ``doc/results/signoff.txt``. That sample took 47 min 32 s on two cores of the slower machine at 2b558c4, which left no room for the path stage, so CI's sample now holds inv_2 and nand3_1 at every corner and xnor2_1, nor2_4 and a21oi_2 at the signed corner alone, with the effort benches of inv_2, nand3_1 and xnor2_1 (finding 27). The path cases are not built yet.
     - the timed CI runs of the closing notes of issues 14 to 16 and 30; ``every_variant_judges_the_cells_that_its_sample_writes`` in ``tests/liberty.rs``; ``signed_cells_run_at_the_signed_corners_alone`` in ``src/nldm.rs``; pending for the paths (``helva-todo:paths`` rows)
   * - 16
     - OpenSTA 3.1 crashes on a bare cell group, so per-cell files joined by make would each fail a read.
     - high
     - Each per-cell file is a complete one-cell library with the corner's header, and the join takes that header once. ``helva lib`` reads every file with OpenSTA and fails on any message; sign-off reads the joined library, and can't be given the per-cell files beside it.
     - ``every_written_file_reads_in_opensta_with_no_message`` and ``opensta_messages_cut_files_and_missing_files_fail`` in ``tests/liberty.rs``; sign-off's liberty check at tt, on the six cells; ``helva map``, whose Yosys reads each joined library
   * - 17
     - A pin capacitance cross-check by a resistor's 50% time within 15% can't catch exchanged rise and fall capacitances.
     - high
     - Each edge of nor2_4 B is compared with a second simulation of the same quantity, a step through 10 kohm with the resistor's current integrated, within 2%. They agree within 0.05%. The charge over a full settled swing is the same up as down, so rise and fall of nor2_4 B differ by 0.022% and an exchange still passes. That case is listed.
     - ``nor2_4_b_against_a_step_through_the_resistor`` in ``tests/capacitance.rs``; pending ``helva-capacitance:nor2_4/B/exchanged_edges``; sign-off's capacitance items at tt, which pass for every pin of the six cells
   * - 18
     - The ff library was to be written on every run while sign-off gets no ff ``lib``, so a warning in it would pass CI.
     - high
     - The ff tables are measured and kept as CSV in every run. The flow writes Liberty only for ``[liberty] corners`` (tt), which are the corners that ``signoff/helva.toml`` gives a lib, and removes any other corner's library. ``make corner-study`` writes ss and ff under ``build/report/`` and measures their medians with a second configuration, outside CI.
     - ``build/nldm/ff`` of every ``make lib``; ``left_out_corners_are_listed_with_their_median`` in ``tests/liberty.rs``; ``signoff/corner_study.toml``
   * - C1
     - A six-cell study put the kit median at 13.1% at ss and 15.8% at ff with the combined models, so ss is expected to miss as well.
     - high
     - A corner that misses is left out whole by one rule. HELVA's own medians for the six cells were 4.58% at tt, 12.61% at ss and 14.96% at ff (4.13%, 11.71% and 13.79% for the first four), so ss misses as the study expected. With the groups that miss at the unseen-point lattice left out, ss and ff give 12.63% and 14.71% (``make corner-study`` at 0be3321).
     - sign-off's reference item at tt; ``make corner-study``; ``helva:liberty:ss/present`` and ``ff/present``

Review of the NLDM tables as built
----------------------------------

The table stage at commit 80deab6 was reviewed by one reviewer who had no part in it, with a rerun of ``helva nldm`` from an empty cache (which gave every table file again bit for bit), a run of a21oi_2 and mux2i_1 through the same code, and 6070 extra points in the middle of every interval on every index line.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - N1
     - Refinement judged only the centres of grid cells. Five groups missed in the middle of an interval on an index line while every centre passed, among them nand3_1 B at ss (rise_transition, 1.045 times the bound at 0.1515 ns and 0.5 fF) and mux2i_1 A0 at tt (cell_fall, 1.024).
     - high
     - Refinement checks the middle of every interval on every index line as well, and a miss there splits that interval. The CPU time of the tables grows by about 30%.
     - ``points_between_are_centres_and_index_line_midpoints`` and ``midpoint_miss_splits_along_its_line`` in ``src/nldm/grid.rs``; the results in ``doc/nldm.rst``
   * - N2
     - A lattice of 4x4 points regular in the logarithm of the index values passes every table, worst 0.844, the listed inv_2 A at ss included (0.690), because it never reaches the light-load and slow-input corner where the tables bend.
     - high
     - The lattice follows the final grid and runs from the logarithmic centre of the first interval to that of the last on each axis, so it reaches both ends, and the gate judges only the groups that are written. It finds two groups past the bound that refinement passed, xnor2_1 A positive at ss (1.028, the slowest slews and lightest loads) and inv_2 A at ff (1.076, the slowest slews and heaviest loads), which are left out and listed.
     - ``lattice_lies_off_the_index_in_the_first_and_last_interval`` in ``src/nldm/grid.rs``; sign-off's ``unseen`` items; ``helva-unseen:xnor2_1/A/positive_unate/ss`` and ``helva-unseen:inv_2/A/negative_unate/ff``
   * - N3
     - The charge over a full settled swing is the same up as down, so rise and fall capacitance agree within 1.5% on every pin of the six cells at tt, ss and ff (xnor2_1 A at ss), and an exchange of the two passes the 2% cross-check. The charge over the input ramp alone gives 9.52 fF and 8.12 fF on nor2_4 B at tt, 17% apart, where the kit's file has 9.29 fF and 8.09 fF.
     - medium
     - The full swing is kept, as the plan defines the quantity, and the resistor step checks the same quantity. The exchanged-edge case stays in the test and is listed while it passes.
     - ``nor2_4_b_against_a_step_through_the_resistor`` in ``tests/capacitance.rs``; pending ``helva-capacitance:nor2_4/B/exchanged_edges``
   * - N4
     - A cell whose deck fails keeps the table file of an earlier run, so a stale table can stand in for it.
     - low
     - The file of a failed cell is removed, and the run exits non-zero. A failed point or pin capacitance still fails the whole cell at that corner, because a cell without either can't be written as Liberty.
     - ``failed_cell_leaves_no_stale_table`` in ``src/nldm.rs``
   * - N5
     - Serving the misses in the opposite order of their ratio passed every test.
     - low
     - A test gives one free index value to two misses of unequal ratio, in both orders.
     - ``greater_miss_takes_the_last_free_value_in_both_orders`` in ``src/nldm/grid.rs``

The review found the time step, the greatest over side states (which can take a transition from another side state than the slowest delay), the negative delays and the pin capacitances of the flow against a standalone deck sound. The miss of inv_2 A at ss in that build (1.492 at 4.19 ns and 2.66 fF) was found genuine, because splitting the other axis at its worst cell leaves 1.93. With the index-line checks the values go elsewhere, that region passes, and inv_2 A at ss misses at 1.002 at 4.60 ns and 0.137 pF.

Review of the Liberty stage as built
------------------------------------

The Liberty writer, the corner study, the rise and fall fault and the change of the table decks to one transient per input edge were reviewed at commits c842017 and 684270b by one reviewer who had no part in them, in a copy of the project. The review reran every grid point of nand3_1, nor2_4 and xnor2_1 at the three corners the way sign-off's decks do (a ramp from the operating point, gear integration, sign-off's tolerances): the worst disagreement with the tables was 0.16 of the bound at tt over 2008 grid points, 0.17 over 4988 points between them, 0.29 at ss (nor2_4 B fall_transition at 5 ns and 533 fF, -1.46%) and 0.12 at ff. A rerun of nor2_4 and nand3_1 at tt from an empty cache gave the same table files byte for byte. It recomputed max_capacitance for 11 cells and corners and found every one equal to the written value, and timed a path through nor2_4 A in OpenSTA at the bilinear value of the CSV.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - A table value raised by 10% in a CSV (xnor2_1 A cell_rise at 0.2823 ns and 13.43 fF, 399.75 to 439.75 ps) was written into the Liberty with no message, and sign-off's sampled points passed. ff's nor2_4 file copied into the tt folder was written under the tt header.
     - medium
     - The reader holds every table value to the greatest of its side states' points at that place, and every interpolated value between grid points to the interpolation of the table (within 0.2 fs). The writer holds each group's first grid to the kit's index values of the cell and corner, so a file of another cell or corner is refused.
     - ``incomplete_or_garbled_tables_fail`` in ``src/nldm/tables.rs``; ``a_table_file_of_another_corner_or_with_a_changed_value_is_refused`` in ``tests/liberty.rs``
   * - L2
     - The medians that the ss and ff rows quote were checked by nothing: at c842017 the ss row still gave 12.03%, where the study measured 11.713%, and the test only asked for a figure past 10%.
     - low
     - ``helva study``, the last step of ``make corner-study``, compares each corner row's median with the study's report within 1% and names a median that no row quotes. Each row names the study's commit.
     - the ``compare_study`` tests in ``src/liberty/flow.rs``; the corner study at c842017
   * - L3
     - A per-cell file carried the templates of every cell written in the same run, so two cells written apart had different headers and could not be joined.
     - low
     - Each file carries the templates of its own tables, and the join takes the shared header once with every template that a file uses, refusing a template of one name given two ways.
     - ``cells_written_apart_join_as_cells_written_together`` in ``tests/liberty.rs``
   * - L4
     - After the change to one transient per edge, the cost table still counted one transient per point, and a deck that took less CPU than the timed model load printed a ratio of inf and -67.94.
     - low
     - The table counts points (each a transient per input edge, learning runs included) and prints n/a where a deck took no more CPU than the model load.
     - ``cost_table_gives_no_ratio_for_a_deck_no_dearer_than_the_model_load`` in ``src/nldm.rs``

The review found the units, thresholds, supplies, related pins, functions, senses, template sizes and index order of the written files sound, and showed that no sample point of the xnor2_1 A group with B = 0 lets the rise and fall fault pass: at every grid point the two edges differ by at least 10.2 times the bound in delay and 6.0 times in slew. It found findings 10, 16 and 18 covered, finding 9 covered but for tracing the medians to the devices (the findings report), and finding 14 covered for the index values, max_transition and max_capacitance, with the ss and ff tables judged against ngspice only by refinement until the unseen-point gate is built.

Review of the side states and mapping as built
----------------------------------------------

The groups of several side states, the mapping check and the CI sample of the tables were reviewed at commit 0a74f50 by one reviewer who had no part in them, in a copy of the project. At that commit CI measured four cells in a sign-off variant of its own. The review read every table file of the six cells at the three corners and the tt library, ran the a21oi_2 hand-deck test, and mapped alu4 onto libraries with wrong functions.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The CI sample of inv_2, nand3_1, nor2_4 and xnor2_1 holds no group of several side states, so sign-off's rule that a group without ``when`` holds the slowest state was never judged in CI, and the effort benches of a21oi_2 and mux2i_1, which CI ran before, left it.
     - medium
     - CI measures a21oi_2 and mux2i_1 at the signed corner alone (``helva nldm --signed-cell``), so sign-off's liberty, logic, arcs and reference checks judge all six cells, and the kit median the whole signed library, in CI. A run with their effort benches as well took 53 min 30 s on two cores of the slower kind of machine, too close to the 60 minutes, so those two benches stay in ``make signoff``, whose report is committed. Since the sample was cut for the path stage (finding 27), mux2i_1 is measured in ``make signoff`` alone, and a21oi_2 B1 is the group of several side states that CI judges.
     - ``every_variant_judges_the_cells_that_its_sample_writes`` in ``tests/liberty.rs``; ``signed_cells_run_at_the_signed_corners_alone`` in ``src/nldm.rs``; sign-off's arcs items of a21oi_2 in CI and of mux2i_1 in ``make signoff``; ``doc/results/signoff.txt``
   * - M2
     - The header line of the six-cell report that ``make signoff`` writes tested the tree for changes after the shell had emptied the committed report, so a clean tree read as changed.
     - low
     - The line is worked out before sign-off runs and the report is written.
     - ``make signoff`` on a clean tree
   * - M3
     - The corner rows of ``signoff/pending`` named no run.
     - low
     - Each names the ``make corner-study`` run whose medians it quotes (10f4b0e now), and ``helva study`` holds them to that run's.
     - ``helva study`` in ``make corner-study``
   * - M4
     - The table reader held a value between grid points to nothing: a centre of a21oi_2 B1 judged with the fastest side state, its ratio worked out from it, was read, and the writer would have trusted its verdict.
     - low
     - Each value between grid points must be the greatest of its side states' points there, and its ratio its error over the bound within 0.0005.
     - ``incomplete_or_garbled_tables_fail`` and ``ratio_just_inside_and_just_past_its_slack`` in ``src/nldm/tables.rs``

The review found every written table of the six cells at the three corners equal to the greatest over its side states at every point, and the tt library equal to the table files. No side state of a21oi_2 B1 or mux2i_1 A0 and A1 is the slowest in one region of a table and not in another at a grid point, so that case stands on the unit tests alone. mux2i_1 A0 and A1 take their delays and transitions from different side states, which sign-off's arcs check accepts. The mapping check refused libraries in which mux2i_1, xnor2_1, nor2_4 or a21oi_2 had a wrong function that ABC used, and passed one in which a cell that ABC left unused was wrong, as ``doc/mapping.rst`` states. The rise and fall fault was caught with six cells in the library.

Review of the path and report plan
----------------------------------

The plan's sections on path correlation and the findings report were reviewed before the path stage was built, by one reviewer who saw the requirements, the plan and the project as it then stood, with short trials in OpenSTA and ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 19
     - A group without ``when`` holds the slowest side state, but a path generator could tie a21oi_2's side inputs to any passing state. B1 falling at tt with 10 fF gives 106.0 ps with A1 = A2 = 0 and 153.5 ps with A1 = 1, so OpenSTA would be 45% slow at that stage, and a clean library would pass or fail the path gate by the seed alone. mux2i_1 is built the same way.
     - high
     - The side inputs of a multi-state group take the state that gives the written value at the stage's slew and load, read from that state's own table in ``build/nldm/CORNER/CELL.csv``, and a test checks that table against the written value within 1%.
     - ``choose_state_takes_the_nearest_on_both_edges`` in ``src/paths/generate.rs``; the state check of ``helva paths`` (``src/paths/state.rs``), which holds every multi-state stage edge to 1% at OpenSTA's slew and load, with ``chosen_state_just_inside_and_just_past_one_percent``; ``chosen_states_against_the_written_tables`` in ``tests/paths_cases.rs`` (``make signoff``). a21oi_2 B1 meets it on every stage (only A1 = 1, A2 = 0 gives the written table), and mux2i_1 A0 and A1 miss on one edge, listed as ``helva-paths:mux2i_1/*`` (``doc/paths.rst``)
   * - 20
     - OpenSTA 3.1 reads a lumped SPEF (a ``*D_NET`` with no ``*CAP``, or a ``*CAP`` with no ``*RES``) with no message and then loses the wire or the pins: 4.64 fF or 50.0 fF driven instead of 6.64 fF, 10.5% fast on two stages. The planned test, the kit's arrival unchanged with its wire-load lines removed, passes with or without a correct SPEF.
     - high
     - Each net's wire capacitance sits on its driver's node with a 1 mohm ``*RES`` to every load pin, and ``report_net`` is held to pins plus wire within 0.1 fF on a net whose wire is smaller than its pins and one whose wire is larger.
     - ``opensta_reads_each_wire_and_pin_from_the_spef`` in ``tests/paths_sta.rs``, which also fails a SPEF written without ``*RES``; ``every_net_has_its_wire_on_the_driver_and_a_resistor_to_each_load`` in ``src/paths/spef.rs``
   * - 21
     - inv_2 was left out at ss (a between-point miss of 1.002 with both axes at 12 values), so a case that holds inv_2 anywhere, a side load included, could not be timed there. With the sample's three cells a 10-stage case avoids inv_2 with a chance of 1.7%, so the ss gate would time no case. A review's draw also found inv_2 A cell_fall at ff 5.1% off at 1.1887 ns and 270.3 fF, in an interval whose centre passed.
     - high
     - A check that passes within 0.75 of its bound is followed up at the quarter points of its intervals, an axis may hold 16 values, and refinement may split in five rounds. A side-load cell counts as used, and each of the six cells has a case that does not use it (the paths issue).
     - ``close_passes_alone_are_followed_up_at_quarter_points`` in ``src/nldm/grid.rs``; ``close_pass_is_followed_up_and_a_miss_there_splits_its_interval`` in ``src/nldm.rs``; ``review_point_of_inv_2_cell_fall_in_the_last_ff_interval`` in ``tests/nldm.rs``; the unseen-point gate at ss and ff; ``no_cases_cover_every_group`` in ``tests/paths_cases.rs``, which also finds a case without each cell, side loads counted
   * - 22
     - The ss and ff libraries that the path gate reads were written only by ``make corner-study``, which CI does not run, so a fresh clone had none, and a working tree held a stale one from the last study.
     - medium
     - ``make lib`` writes the left-out corners' libraries on every run under ``build/paths/lib/CORNER/`` (no simulation), OpenSTA reads each with no message, and ``check_tables`` in ``src/liberty/read.rs`` refuses a library whose tables are not those of ``build/nldm/CORNER/``. ``helva lib`` applies it to every library that it writes. The report's refusal of a stale reference CSV is the report issue's.
     - ``left_out_libraries_hold_the_current_tables_and_a_stale_one_is_refused`` in ``tests/liberty.rs``; ``garbled_or_cut_short_files_fail_with_their_line`` in ``src/liberty/read.rs``; ``check_library`` in ``src/paths.rs``, which ``helva paths`` applies to HELVA's library of each corner before it times a case; the report issue for the reference CSV

Review of the review repairs as built
-------------------------------------

The layering move, the effort chain's single edges, the follow-ups of refinement and the left-out libraries were reviewed at commit 14f3019 by one reviewer who had no part in them, in a copy of the project, with one-line changes to the code and runs of ``helva nldm``, ``helva lib`` and the new tests on two cores. The review found the layering clean and the effort chain's edge bookkeeping, settle flag and expected slews sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - At 14f3019 ``signoff/pending`` still listed inv_2 at ss and ff and xnor2_1 A at ss, while five groups missed at a quarter point and were not listed, so ``make lib`` failed on the committed state.
     - high
     - The rows follow the run of the mended refinement (10f4b0e): every group of the six cells passes at every corner, and the three rows are gone.
     - ``helva nldm``'s comparison with the pending list in every ``make lib``; the CI run
   * - R2
     - A group that missed anywhere was split and dropped its follow-ups, so close passes were followed up only in a round without a miss, and three rounds ran out (inv_2 A at ff stopped at 9x12 after two rounds, 1.038 at a quarter point).
     - high
     - A split group asks for its follow-ups in the same deck as its new points, each point once, and refinement may split in five rounds. inv_2 A at ff ends at 9x13 with a worst of 0.961 and a lattice worst of 0.428.
     - ``close_pass_is_followed_up_and_a_miss_there_splits_its_interval`` in ``src/nldm.rs``
   * - R3
     - ``review_point_of_inv_2_cell_fall_in_the_last_ff_interval`` passed with the mend undone, because it accepted a miss wherever the group was listed.
     - medium
     - The test requires the point to miss exactly when ``signoff/pending`` lists the group. inv_2 at ff is not listed, so the point must pass (0.199 of the bound now, 1.015 before the mend).
     - the same test
   * - R4
     - The nor2_4 half of the single-edge test passes with the old chain too, because the old chain switched nor2_4 A's rising output first, from rest.
     - low
     - The issue asked for that arc, and it stays. nand3_1 C falling, which the old chain switched second, tells the two chains apart (+0.03% from rest, -2.1% after the opposite edge), and both plain chains must show the difference.
     - ``each_edge_is_timed_from_rest_against_plain_chains`` in ``tests/effort.rs``
   * - R5
     - The Liberty reader looped for ever on a backslash not directly followed by a line end, a Windows line end included.
     - medium
     - A continuation may end a Windows line, and any other backslash fails with its line.
     - ``a_continuation_may_end_a_windows_line`` and ``garbled_or_cut_short_files_fail_with_their_line`` in ``src/liberty/read.rs``
   * - R6
     - ``check_tables`` accepted a changed pin capacitance or max_capacitance, a dropped cell, a group that the pending list leaves out, and a second cell_rise in a timing group.
     - medium
     - It compares each input's three capacitances and the output's max_capacitance with what the writer gives from the CSV, takes the list of cells written, and refuses a left-out group that is present and a table group that stands twice.
     - ``left_out_libraries_hold_the_current_tables_and_a_stale_one_is_refused`` in ``tests/liberty.rs``

Review of the hdll and temperature plan
---------------------------------------

The plan's sections on the hdll twins, the temperature corners, the sign-off configurations, the locked gates and the CI budget were reviewed before their issues, by one reviewer who saw the requirements, the plan, the locked limits, the kits and the project as it then stood. The rows below are those that the lock and sample change covers; the hdll and temperature issues add the others.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 26
     - The budget rules were stated on the machine that ran a change, while machines of one kind differ by 2.4 to 2.7 times, so 25 minutes on the faster machine is 61 to 67 on the slower, and one plan figure was missing.
     - high
     - Every CI time is taken on two cores and scaled to the slower machine by the first-round xnor2_1 table deck at tt, which takes 150 to 170 s there and about 70 s on the faster. Each change that adds simulation gives its timed run.
     - ``.ci/run`` on two cores with an empty HOME at 731ae11 (the sample before the cut): 56 min 8 s, with the xnor2_1 deck at 182.4 s, so 46 to 52 min scaled; at 7d4eb9b (the sample after it): 39 min 46 s, with the deck at 177.2 s, so 34 to 38 min scaled. Both ran beside other work on the machine's other cores.
   * - 27
     - Dropping mux2i_1 from CI's sample left ``[library] cells`` and ``[[cell]]``, common to both variants, naming a cell that CI's library lacks, so sign-off's liberty item for mux2i_1 would fail, and the rise and fall fault's command wrote the library of every cell from tables that CI no longer has.
     - high
     - The cell lists and the fault move into ``signoff/sample.full.toml`` and ``signoff/sample.ci.toml``, each naming the cells that its sample's library holds, and the fault's command writes those cells alone.
     - ``every_variant_judges_the_cells_that_its_sample_writes`` in ``tests/liberty.rs``; sign-off of ``-D sample=ci`` in CI at 7d4eb9b (liberty 19 of 19, logic 5 of 5, arcs 115 of 115, faults 6 of 6) and of the six cells in ``make signoff`` at the same commit (``doc/results/signoff.txt``)

Review of the lock and sample change as built
---------------------------------------------

The change that took the locked gates, cut CI's sample, ordered the extracted netlists and made the table reader strict was reviewed in the same way, by one reviewer who ran the unit tests, six extractions from empty caches, 3,200 simulated refinement flows in a scratch copy, and single changes to the table files of the change's own CI and ``make signoff`` runs. Row L4 was found while the reader was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - The reader took any whole number as an index value's round: a21oi_2's tt CSV with a load round of 2 changed to 99 was written as Liberty.
     - low
     - A round past ``[nldm] rounds`` fails, and so does a refined value whose line holds no point of an earlier round, where its middle was checked. Every table file of the change's CI and ``make signoff`` runs reads back.
     - ``index_rounds_past_the_limit_or_before_their_line_fail`` in ``src/nldm/tables.rs``
   * - L2
     - The guide still described the old CI sample, in which the signed library held all six cells.
     - low
     - The cost paragraph of ``doc/nldm.rst`` gives the new sample.
     - the guide
   * - L3
     - ``signoff/pending`` and the guide still listed the capacitor order as open after the writer had fixed it.
     - low
     - The row is removed, and the guide names the two fresh clones whose tables agree byte for byte.
     - ``fresh_extractions_write_the_same_netlists`` in ``tests/extract.rs``; the CI and ``make signoff`` runs at 7d4eb9b
   * - L4
     - A split whose new grid the follow-ups of the round before had already simulated asked for no point, so the cell ran no further deck and failed with no lattice (a slew axis full at 3 values, every miss splitting the load interval).
     - medium
     - The group is judged on its new grid at once, as a round of its own with no deck, and its round may run ahead of its cell's without passing ``[nldm] rounds``.
     - ``a_split_whose_points_are_all_simulated_is_judged_at_once`` in ``src/nldm.rs``

Review of the path stage as built
--------------------------------

The path stage at commit e43b768 was reviewed by one reviewer who had no part in it, in a copy of the project, with runs of ``helva paths`` and OpenSTA on the cases, libraries with exchanged or edited tables, one-line changes to the code and hand calculations from the stage tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - On a pin with a group of each sense (xnor2_1 A and B, mux2i_1 S), OpenSTA 3.1 drops the delay of the group that a tied input turns off, but passes on the greater of both groups' output slews. On no_nor2_4 at ss, p9 passed on 667.6 ps where its own group gives 306.2 ps and ngspice 310.6 ps, and p10 came out 50% slow. ``set_case_analysis`` and ``when`` did not change it.
     - high
     - ``tcl/sta_paths.tcl`` disables each stage's timing edge of the other sense. ``helva paths`` holds every stage's OpenSTA slew to its own group's transition table within 0.1% and its load to the net's within 0.1 fF. The gate's figures fell from 0.561, 0.645 and 0.697 to 0.379, 0.499 and 0.504.
     - ``opensta_takes_each_binate_stage_slew_from_its_own_group`` in ``tests/paths.rs`` (CI, at tt), which fails without the disabled edges; ``opensta_slew_and_load_against_the_stage_tables`` in ``src/paths.rs``
   * - P2
     - The gate judges arrivals, and inverting chains alternate edges, so a library with rise and fall exchanged in every table came within 9.9% at tt and 4.9% at ff when fed to OpenSTA by hand.
     - high
     - Not gated by the path stage. Such a library never reaches it: ``helva paths`` refuses a library whose tables differ from ``build/nldm``, the unseen-point gate holds those tables to ngspice at every corner, and sign-off's arcs check and the rise and fall fault cover the signed library. A separate gate on rising and falling stage sums is not in the specification and was not added.
     - ``check_library`` in ``src/paths.rs``; the unseen-point rows; the ``xnor2_1_rise_fall_swapped`` fault; the stage rows of ``build/paths/CORNER.csv``
   * - P3
     - The 10% bound stands in ``[paths]`` of the kit file and the path rows in the project's configuration, not in the locked limits, so a change to 20% halved the figure and nothing failed.
     - high
     - The locked file is the specification's and was not edited. A test holds ``error_pct`` to 10 and each of ``paths_tt``, ``paths_ss`` and ``paths_ff`` to ``paths.worst`` at most 1 at its own corner.
     - ``the_path_bound_is_the_specifications_ten_percent_at_each_corner`` in ``src/paths.rs``
   * - P4
     - A cell left out whole at a corner and used only as a side load made the corner fail, where the case should be held back.
     - medium
     - A case whose cell the library lacks is held back with the first row when every group of that cell is listed at that corner, and fails otherwise.
     - ``a_cell_is_left_out_whole_only_when_every_group_is_listed`` in ``src/paths.rs``
   * - P5
     - CI's cases hold no binate stage and no group of several side states.
     - medium
     - A short case through xnor2_1 A with B high and a21oi_2 B1 runs through OpenSTA at tt in CI, with the slew check and the side-state check. The eight cases, with mux2i_1, run in ``make signoff``, which the pending row of CI's sample states.
     - ``opensta_takes_each_binate_stage_slew_from_its_own_group`` in ``tests/paths.rs``; ``helva-todo:paths:ci-sample``
   * - P6
     - ``helva paths`` run on its own exited 0 on a miss.
     - low
     - It exits 1 on a miss outside a sign-off bench, where the row judges the figure.
     - ``paths_command`` in ``src/main.rs``
   * - P7
     - The edge comparison could never fail, because both sides took their edges from the arc senses; a stage delay of zero or less was refused, though the tables hold negative delays.
     - low
     - The comparison was removed, the deck's rise and fall measures and the report parser's edge check hold the edges, and a stage delay may be negative.
     - ``reader_takes_good_measures_and_refuses_bad_ones`` in ``src/paths/deck.rs``; ``an_edge_against_the_arcs_fails`` in ``src/paths/sta.rs``

The review found the ramp, thresholds and units, the single-edge transients, the wires and ports, the refusal of a stale library, the effort prediction's h and tau per edge (one stage recomputed by hand, 80.74 ps) and the worst pick sound.
