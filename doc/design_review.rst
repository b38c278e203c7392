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
     - Not built yet (ACM solver). The probe's own crossing and peak measures are already checked on an ACM curve at constant n, where the corrected crossings return the exact Vth within 0.001 mV.
     - ``tests/criteria.rs``; the solver itself is pending
   * - 5
     - The tau explanation misses any fixed bound on a clean run, and an nfet and pfet exchange can improve one item.
     - high
     - Not built yet (tau explanation).
     - pending
   * - 6
     - Checking a second, resistor-free extraction passes a writer that doubles one length of nand3_1.
     - high
     - Not built yet (extraction).
     - pending
   * - 7
     - The budget was short, with effort decks of about 150 RC cells and sign-off reruns outside the flow's cache.
     - high
     - Not built yet beyond the probe. The probe's three corners take about 10 s each. The whole CI run is timed on two cores for every landing.
     - the timed CI run in the closing note
   * - 8
     - The subcircuit multiplier ``m`` does not scale an extracted cell's parasitics.
     - high
     - Not built yet (effort model).
     - pending
   * - 9
     - The kit median is near the gate at ss and ff.
     - medium
     - Not built yet (Liberty).
     - pending
   * - 10
     - On xnor2_1 A to Y with B=1 the kit's rise and fall transitions agree within 5% at ss, so a swap there could pass.
     - medium
     - Not built yet (Liberty writer).
     - pending
   * - 11
     - A spec row is judged across the three corners, so it cannot show a one-corner fault.
     - medium
     - Not built yet (unseen-point and path gates).
     - pending
   * - 12
     - With the window at 100 times the off-end current, pfet_01v8 min and two more pfets peak at the window's edge, and failing the deck would void every device.
     - high
     - A device without a plateau prints no figures and says why, and the rest of the deck reports. The drain current is now taken at the source, which removes the floor, and a low-end maximum counts as a plateau where gm/ID rises no more than 1% to the off end. Only pfet_01v8 min at ss is then without a plateau.
     - ``device_without_plateau_prints_nothing_while_another_reports`` in ``src/threshold/figures.rs``; the ss window test
   * - 13
     - The RC netlist misses the kit median at every corner, and the C-only netlist still misses at ff.
     - high
     - Not built yet (extraction and Liberty).
     - pending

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
     - Not built yet. The pending row for the ff median says that all six cells must be measured at ff and the cause found before the tables are built.
     - pending ``helva-todo:kit-median:ff``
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
