Design review
=============

This page lists every finding of the design review of the architecture and of the reviews of its first, second and third change, every case of the second review of the plan (issue 4), of the review of the aged libraries and of the third review, with its fix and where it stands. Where a part is built, you find the test that checks it. Where a part is not built yet, you find its row of ``signoff/pending``, and the finding stays open until that part and its test are in. You find the method in the document Method, and the budget table in the user guide wearpath, section Budget.

Findings of the design review
-----------------------------

Each finding gives the failing case, its severity, the fix and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - no.
     - failing case
     - severity
     - fix
     - where it stands
   * - 1
     - The ebufn_2 disable delay, taken as Z leaving its rail against 10 kOhm, never triggers, and its failed ``meas`` rejected the whole deck.
     - high
     - Measure the output stack current falling to 10 %, in its own deck, and check it against a 100 kOhm pull from Z's own level. A failed ``meas`` rejects one arc.
     - The parser tells a failed ``meas`` from other errors, in ``tests/test_ngspice.py`` (``test_failed_measure_rejects_its_arc``), and ``tests/test_rejection.py`` shows that the characteriser then rejects only that arc. The disable deck and its second simulation are built (Method, section Disable delay), with the check's tests in ``tests/test_disable.py``. The first criterion, a stack current under a pull, is replaced by the current into a held Z (finding 25), and the disable arc now stands on the pending list under its own key with its medians against the kit.
   * - 2
     - OpenSTA adds Z's own pin capacitance to its net load, so ebufn_2 tables that take the index as external load count it twice.
     - high
     - Simulate the index minus Z's capacitance, and start the index at Z's capacitance plus 0.5 fF.
     - Built (Method, section Three-state outputs). ``tests/test_index_load.py`` holds OpenSTA's load of an ebufn_2 driver equal to the external load plus Z's capacitance. P2 is built, and ``tests/test_timing.py`` holds OpenSTA's load of its Z net to the SPEF plus the pin capacitances, Z's own included, at every age (Method, section Paths).
   * - 3
     - P4's min delay taken from the replays fails a correct fresh hold or passes a wrong aged one when OpenSTA sits a few percent off.
     - high
     - Place the min delay midway between OpenSTA's own fresh and earliest aged arrivals, and require a replay speed-up larger than twice P4's error.
     - Not built yet. It stands as ``paths:P4-hold`` and ``fault:min_max_exchanged``.
   * - 4
     - One alpha and beta per arc is wrong where the slowest side state changes with the shift.
     - medium
     - Keep fresh, alpha and beta tables per side state, and let the group without ``when`` take the slowest state.
     - Per-state tables and the group that holds the slowest state, in ``tests/test_characterize.py`` (``test_group_without_when_takes_the_slowest_state``, both orders) and ``tests/test_table.py`` (``test_slowest_both_orders``). Each state is aged on its own and the group without ``when`` takes the slowest aged state, in ``tests/test_ageing.py`` (``test_group_without_when_takes_the_slowest_aged_state``, both orders, with a state that becomes the slowest only when aged). The sensitivity check compares every state, in ``wearpath sensitivity``.
   * - 5
     - A lifetime of zero gives zero mean and sigma, and the spread check passes 0 within 3 times 0.
     - medium
     - Refuse a lifetime of zero or less, and fail the spread check on a zero sigma or too few distinct samples.
     - The stress file reader refuses a lifetime of zero or less and accepts one just above zero, in ``tests/test_stress.py``. The spread check is not built yet and stands as ``spread:monte-carlo``.
   * - 6
     - One deck per cell runs on one core, so fa_1 alone takes most of the CI time.
     - high
     - Let one deck cover one arc with its states, edges and conditions. Each edge now runs in its own transient from its own operating point, because a second edge in the same transient depends on the hold before it (Method, section Decks).
     - One deck per arc in ``wearpath/characterize.py`` and ``decks/arc.sp.j2``, and the characterize line of the budget table in the user guide.
   * - 7
     - The inverted-size fault changes every drawn shift, so its copy reruns the whole Monte Carlo and CI overruns.
     - high
     - List faults in ``signoff/aged.toml`` alone, let each command run only its part, and keep project paths out of decks.
     - Decks hold no project path (Method, section Cache). Fault timing is not built yet and stands as ``fault:size_scaling_inverted`` with the other ``fault:`` rows.
   * - 8
     - A print step taken from the input slew alone puts buf_8's transition well off at slow input and light load.
     - medium
     - Take at most a fifteenth of the smaller of the input slew and the neighbouring output transition.
     - The step test, ``tests/test_step.py`` (``test_every_step_keeps_to_the_rule`` and ``test_step_rule_matches_the_reference``), at the fastest and at the slow-input, lightest-load point of each cell.
   * - 9
     - ngspice keeps every plot of a loop, so a fa_1 deck grows to gigabytes.
     - medium
     - Run ``destroy all`` after each point and save only the probed nodes.
     - ``destroy all`` after every point and ``save v(in) v(out) i(vin)`` in ``decks/arc.sp.j2``, and the peak memory column of the budget table in the user guide.
   * - 10
     - A 2.5 % refinement threshold leaves too little room for the errors that the aged tables add.
     - medium
     - Refine at 2 % and check the aged models at the run's shifts.
     - Refinement at 2 %, in ``tests/test_characterize.py`` (a miss just past and just inside 2 %, and the 0.8 ps floor), now over the fresh values and their changes in both shifted conditions. The sensitivity check runs the run's own shifts beside the three fixed pairs, and a miss leaves the arc out of the aged libraries. Its bound is tested just past and just inside both regimes in ``tests/test_sensitivity_check.py`` (``test_bound``), and its simulated change against a second simulation in ``tests/test_aged.py`` (``test_check_change_matches_a_second_simulation``).
   * - 11
     - The path spread check cannot see an inverted size law, and an ordered merge splits buf_8's fingers.
     - high
     - Judge sigma per stage arc with lone buf_8 and nor4_1 arcs, and merge fingers with drain and source unordered.
     - Not built yet. It stands as ``spread:monte-carlo`` and ``fault:size_scaling_inverted``.
   * - 12
     - Stressing every device at once is not the worst case and can flip the sign of an arc's ageing.
     - medium
     - Write four ages (fresh, nbti, pbti and bti), with setup at the latest and hold at the earliest.
     - The nbti, pbti and bti libraries, judged by ``signoff/aged.toml`` on the aged netlists. ``tests/test_ageing.py`` checks the shifts of each age by hand (``test_age_shifts_follow_the_stress_law``) and a negative change that stays negative in the written Liberty (``test_negative_beta_stays_negative_in_the_library_and_derates``), and ``tests/test_aged.py`` holds a derate against the aged netlist in ngspice (``test_derate_matches_the_aged_netlist``). Setup at the latest and hold at the earliest age belong to the paths and stand as ``paths:P4-hold``.
   * - 13
     - The characterisation budget of the plan was at least twice too low.
     - medium
     - Measure whole decks, keep a budget table, and end CI within 45 minutes on two cores.
     - The budget table in the user guide, from the run named there.

Findings of the review of the changed architecture
--------------------------------------------------

The review of the changed architecture, which gave each arc edge an early and a late age and set the step and window by measurement, added five findings. Findings 16 and 18 are covered by the deck template and the budget. Findings 14, 15 and 17 belong to the early and late ages, which are not built yet, so they stand under ``age:tt:early`` and ``age:tt:late``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - no.
     - failing case
     - severity
     - fix
     - where it stands
   * - 14
     - An early set taken as the devices stressed before the edge keeps a driver that a side input holds on. With B high, nand2_1's bottom NMOS is stressed before and after the edge, so its early Y fall at 0.01 ns and 100 fF comes out 9.6 ps slower than fresh, while parking B low gives -0.2 ps. The hold library is then slower than a reachable state.
     - high
     - The early age shifts only the devices that the edge turns off, and the late age every device that conducts after the edge.
     - Not built yet. It stands as ``age:tt:early`` and ``age:tt:late``, and its test is nand2_1 with B high, early no slower than fresh at the two points of the case.
   * - 15
     - Taking \|Vgs\| against the netlist's fourth field marks devices as stressed wrongly, because the kit writes drain and source in either order. inv_1's NMOS ``X0 VGND A Y`` reads -1.8 V with A low, so early equals late equals bti, +57.2 ps where -7.1 ps is right (Y fall, 1.5 ns, 5 fF).
     - high
     - A device conducts when its gate lies more than half the supply beyond the lower channel terminal (NMOS) or below the higher one (PMOS), whichever of them the netlist writes as source.
     - Not built yet. It stands as ``age:tt:early`` and ``age:tt:late``, and its test is that every inv_1 vector has exactly one conducting device.
   * - 16
     - Seven conditions at every grid point cost about 2.2 core-minutes per arc state, about 60 minutes for fa_1 alone on two cores.
     - high
     - Grid decks keep three conditions. The early and late tables get decks of their own, two conditions each, at the run's shifts.
     - Covered for the grid. ``decks.CONDITIONS`` holds fresh, nmos50 and pmos50, and each arc gets one deck per round, which the section Budget of the user guide times. The early and late decks are not built yet and stand as ``age:tt:early`` and ``age:tt:late``.
   * - 17
     - In ebufn_2's disabled vectors the operating point leaves Z floating at 0.45 or 1.34 V by leakage. That marks the output PMOS as stressed and puts it in the early set of the enable arc, 3.6 to 19.5 ps slower than fresh.
     - medium
     - Hold a floating output at each rail in turn, and let each age take the level that bounds it.
     - Not built yet. It stands as ``age:tt:early`` and ``age:tt:late``, and its test is the stress map of ebufn_2. The uniform ages of ebufn_2 shift every device of a polarity and need no stress map.
   * - 18
     - A deck that includes only part of the corner's model files no longer loads the kit through ``libs.tech/combined/sky130.lib.spice``, as the specification requires, even where its rows match at one point.
     - medium
     - Every deck loads the combined file's section, and the budget counts the model loading of every deck.
     - Covered. The template ``decks/arc.sp.j2`` loads the section of the combined file, which ``test_deck_loads_the_combined_library`` in ``tests/test_decks.py`` checks, and the section Budget of the user guide counts each deck's loading.

Findings of the review of the second change
-------------------------------------------

The review of the second change read the plan to judge each age at its own shifts, leave out whole cells, keep one checked set of aged outputs, bound the step noise of the stored changes, write every library with one function, load ebufn_2's Z as the kit does and map every library. It added four findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - no.
     - failing case
     - severity
     - fix
     - where it stands
   * - 19
     - The test stress file gives pfet_01v8_lvt 84 mV at 10 years. Taken from the 50 mV step, lvt inv_1's rise_transition misses at (0, 84) mV by 1.27 times the bound, so inv_1 leaves the lvt nbti and bti libraries and ABC cannot map them.
     - high
     - An age whose mean shift lies beyond the 50 mV step is simulated directly at its shifts on the grid points, in decks of its own, and judged by the same check. The 50 mV runs remain the sensitivity table.
     - Not built yet. The lvt flavour stands as ``sensitivity:lvt`` and under ``aged:liberty:wearpath_lvt__*``, and the mapping of its libraries as ``paths:yosys-mapping:lvt``. At hvt the test stress file gives 13.33 and 40 mV, within the step. Until the direct runs are built, an age beyond the step is still judged at its own shifts by the check, which leaves out every cell that misses there.
   * - 20
     - A converged second simulation of every grid point in three conditions would take the hvt grid from 8.2 to about 38.5 minutes on two cores, past the CI budget once fa_1, mux2i_2 and ebufn_2 are in.
     - high
     - Show the noise bound at the nodes around the worst points, and make the noise cancel in the method, for example by one time-point sequence shared by a point's conditions.
     - Covered. The method reads each output crossing on the cubic through its time points, the later conditions of a point take the first condition's step, and the truncation factor is 0.01 (Method, section Crossings). ``tests/test_noise.py`` holds the 96 stored changes at the nodes around the three points within 1 % or 0.25 ps of a run at a two-thousandth, with no converged run of the grid. nor4_1 D-Y and o2bb2ai_1 B1-Y now pass the check and left the pending list. o2bb2ai_1 A2_N-Y, which had passed only through the noise, now misses by an NMOS-PMOS interaction and stands as ``arc:sensitivity/sky130_fd_sc_hd__o2bb2ai_1/A2_N-Y``.
   * - 21
     - buf_8 A-X misses the joint-shift acceptance at 3.54 ns, 3 pF and (50, 50) mV by 9.6 ps against 8.3 ps. Listed as a left-out arc, it could be read as met, while the same alpha and beta build buf_8's aged tables.
     - high
     - The results page and the user guide count the arcs that meet the acceptance and name each miss with its error. The aged tables are judged at their own shifts. No fit is changed to pass the acceptance.
     - Covered. buf_8 A-X stands as ``arc:sensitivity/sky130_fd_sc_hd__buf_8/A-X`` and is in every aged library, since it passes at each age's shifts. The sensitivity page counts the arcs that meet the acceptance and names each miss with its error, in ``test_acceptance_count`` (the miss first and last) and ``test_missed_arc_named_and_dropped`` of ``tests/test_pages.py``, and the ages are judged apart in ``test_summarise_keeps_each_age_apart`` of ``tests/test_sensitivity_check.py``.
   * - 22
     - The plan claimed that the kit simulates ebufn_2's index as the external load. The kit indexes the whole net, Z's 2.7537 fF included, so OpenSTA would count Z's capacitance twice, about 23.5 ps on P2.
     - medium
     - Z's tables simulate the index minus Z's capacitance, and the index starts at Z's capacitance plus 0.5 fF. A ``signoff`` miss caused only by its loading of the index stands as a 'tool:' row with what was seen, and the project's own direct runs stand in.
     - Built. ``tests/test_index_load.py`` holds OpenSTA's driver load equal to the simulated external load plus Z's capacitance. ``signoff``'s ebufn_2 misses stand under the ``tool:`` rows ``fresh:arcs:sky130_fd_sc_hd__ebufn_2/*`` and ``aged:arcs:sky130_fd_sc_hd__ebufn_2/*``, and ``python -m wearpath.index_load`` holds each missed item to the project's own direct run (tests in ``tests/test_index_load_check.py``). The replay's capacitance stands with ``paths:P2-enable``.

Findings of the review of the third change
------------------------------------------

The review of the third change read the plan to time the disable delay at a held output, index each age's Z tables at its own Z capacitance, name each path's edges in OpenSTA and round-trip the SDF. It added three findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - no.
     - failing case
     - severity
     - fix
     - where it stands
   * - 23
     - A chain through buf_8, nor4_1, mux2i_2, fa_1 A to SUM and ebufn_2 timed 1127.5 ps in OpenSTA and 939.0 ps after ``write_sdf`` and ``read_sdf``, since OpenSTA writes a pin pair's IOPATHs in reverse library order and applies an unconditional IOPATH to every arc of the pair. ``write_sdf`` at three decimals moved a min arrival by 0.34 ps, and ``report_checks -format json`` prints four significant digits.
     - high
     - The library writer places every per-state group ahead of the group without ``when`` of its pin pair. SDF is written at ``-digits 6``, and arrivals are read from a text report at ``-digits 6``. The SDF holds no disable arc.
     - The writer's order is built and held by ``test_group_without_when_takes_the_slowest_aged_state`` in ``tests/test_ageing.py``, which wants the groups with ``when`` first. The SDF round trip is built for P2 and holds the arrival within 0.1 ps at every age, with every arc annotated once the enable arc's IOPATH takes the six-value form (Method, section Paths). The chain through fa_1 A to SUM waits for P1, which stands as ``paths:P1-mixed``.
   * - 24
     - P2's min analysis took TE_B rising through the disable arc, 145.6 ps, or Z falling through the enable arc, 230.1 ps, where the replay's edge is 258.7 ps. A disable arc left out in one age moves the min path by 84 to 113 ps.
     - high
     - Each path is reported by its named edges on every stage, for max and min. Disable arcs take no part in the path checks.
     - Built for P2, which is reported by its named edges for max and min at every age, and ``tests/test_timing.py`` holds each reported arc's timing type and edges to the stage's, with a swapped edge failing. No library writes a disable arc (finding 25). P1 stands as ``paths:P1-mixed``.
   * - 25
     - With a 10 % share the held-output disable delay misses the kit by about 31 % on ``cell_rise`` and 27 to 33 % on ``cell_fall`` in median, and the one kit median over all tables hides 98 disable points among about 13700. The kit's disable tables are not flat in load at the first index.
     - medium
     - Each disable table carries its own median gate at 25 % against the kit. The candidates (share 1, 5 and 10 %, held level 5, 10 and 20 %) are fixed before the comparison, and one candidate serves both edges. An arc with no passing candidate is left out and listed with its medians. The first and last load index are simulated.
     - Built (Method, section Disable delay). The best candidate, a held level of 20 % and a share of 5 %, gives 27.5 % on ``cell_rise`` and 5.8 % on ``cell_fall``, so ebufn_2's disable arc is left out of every library and stands as ``arc:sky130_fd_sc_hd__ebufn_2/TE_B-Z-disable``. The gate is held by ``test_kit_gate_just_inside_and_just_past`` (each table the worse in turn) and ``test_missing_or_garbled_kit_table_fails`` in ``tests/test_disable.py``, and the first and last index by ``test_first_and_last_load_index_agree``.

Cases of the third review
-------------------------

The third review ran the checks on a clean clone as a user would. Each case is fixed, and the test named beside it stays in the suite. A test named without its file is in ``tests/test_disable.py``.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - failing case
     - fix
     - test
   * - The disable tables stood in every written library though their check missed by 27.6 times the bound. Against the kit's tables their median error was 60.8 % on ``cell_rise`` and 126.8 % on ``cell_fall``. The rail fingers' current under the 100 kOhm pull was carried by the edge's feedthrough into the inner node, so the criterion fired before the rail device turned off.
     - The disable deck holds Z by a stiff source and times the current into Z falling for good to a share of its value before the edge. Each disable table must meet 25 % against the kit's on its own, and a second simulation with a 0 V probe in series with Z must agree at one point in both edges within 5 % or 2 ps. An arc that misses either is left out of every library and listed with its error, and the cell keeps its other groups.
     - ``test_second_simulation_agrees_on_both_edges``, ``test_second_deck_probes_in_series_with_the_output``, ``test_first_and_last_load_index_agree``, ``test_kit_gate_just_inside_and_just_past`` and ``test_verdict_lines``, with ``test_left_out_disable_arc_keeps_its_capacitance`` in ``tests/test_library_writer.py`` and ``test_library_without_a_disable_group_is_not_asked_for_one`` in ``tests/test_mapping.py``
   * - ``wearpath.pending`` let ``disable:ebufn_2`` stand with a reason that began "the stack-current delay and the pull's 10 % point".
     - The rule is gone. A measured check that misses never stands as a figure, and only a left-out arc stands, under its own key with its error.
     - ``test_disable_disagreement_fails`` and ``test_left_out_disable_arc_stands`` in ``tests/test_pending.py``
   * - nbti and bti wrote Z at 3.1054 fF on an index built from the fresh 3.1751 fF, so OpenSTA looked every aged Z table up 0.07 fF off the simulated point.
     - Each age's Z tables index the net with that age's own Z capacitance. The external loads stay those of the fresh grid, the index moves by the change of Z's capacitance, and Z's ``max_capacitance`` moves with it.
     - ``test_every_age_looks_z_up_at_its_simulated_load`` and ``test_every_age_limits_z_at_the_same_external_load`` in ``tests/test_index_load.py``, ``test_each_age_indexes_z_with_its_own_capacitance`` and ``test_aged_z_lookup_lands_on_the_simulated_external_load`` in ``tests/test_library_writer.py``, and ``test_z_check_decks_load_each_age_as_its_own_index_stands_for`` in ``tests/test_sensitivity_check.py``
   * - SIGTERM to ``python -m wearpath.disable`` or ``wearpath.index_load`` ended Python at once with exit 143 and no word, and left ngspice running with parent 1 and its run folder behind. SIGINT waited 9 to 12 s for running decks, cached the interrupted decks' rows and ended in a traceback. SIGTERM that landed while ``wearpath.mapping`` parsed a library was caught as an unreadable library, and the check wrote a report of one failed library.
     - Every module that starts ngspice, OpenSTA or Yosys runs under one shared handler, which ends each tool's whole session, caches nothing from an interrupted deck, removes the run folder, prints one line and exits with 130 or 143. The interruption is no ``Exception``, so no catch of an unreadable library can take it.
     - ``test_signal_ends_the_disable_check``, ``test_signal_ends_the_index_load_check``, ``test_signal_ends_the_mapping_tools``, ``test_sigterm_while_mapping_parses_a_library_is_no_failure`` and ``test_signal_while_a_tool_starts_ends_that_tool`` in ``tests/test_signals.py``
   * - ``index_load`` with an item whose load lay below Z's capacitance wrote a negative ``CLOAD``, and ngspice never ended. A report with no items passed with exit 0 and left the old result, items with a missing or non-string name were dropped without a word, and a report given twice counted its items twice.
     - A load at or below that age's Z capacitance, a missing, empty or repeated report and an item that cannot be read each fail with one line that names the file and item, before any deck runs. A check that checked nothing fails. The result is written by rename.
     - ``test_load_below_z_is_refused``, ``test_load_at_z_is_refused_and_just_past_it_is_taken``, ``test_missing_report_is_refused``, ``test_empty_report_is_refused``, ``test_report_named_twice_is_refused``, ``test_copied_report_is_refused``, ``test_unreadable_item_is_refused``, ``test_check_of_nothing_fails`` and ``test_result_is_written_by_rename`` in ``tests/test_index_load_check.py``
   * - ``--jobs 0`` and ``-1`` in the disable and index load checks, ``--kit nokit`` and an unset ``PDK_ROOT`` in the index load check, a report number of ``.`` or ``1e999`` and a sensitivity result whose shifts are strings each ended in a traceback. An empty or cut ``result.json`` and a report without an arcs check gave messages that named no file.
     - Each is one line that names the file or option, with exit 2, before any deck runs. An unknown corner or flavour says so. The user guide gives each command's exit codes in one table.
     - ``test_bad_option_is_refused_in_one_line`` and ``test_unset_pdk_root_is_refused_in_one_line``, with ``test_bad_option_is_refused``, ``test_unset_pdk_root_is_refused``, ``test_number_that_does_not_read_is_refused``, ``test_shifts_that_are_strings_are_refused``, ``test_unreadable_check_result_is_refused`` and ``test_report_without_arcs_check_names_the_file`` in ``tests/test_index_load_check.py``

The same review drew 336 points at random from the four libraries and compared 1344 values with no miss. The worst was fresh nand2_1 A-Y ``cell_fall`` at 1.32 ns and 11.2 fF, the library giving 252.5 ps against 261.7 ps simulated, 0.70 of the bound. These figures are the review's. The project did not repeat that draw.

Cases of the review of the aged libraries
-----------------------------------------

After the aged libraries landed, a review tried the aged stages as a new user would, with bad inputs, signals and runs at once, and held the libraries against a bench of its own at points drawn at random. Each case is fixed, and the test named beside it stays in the suite. Tests of ``tests/test_aged.py`` are named with that file, and tests of other files with theirs.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - failing case
     - fix
     - test
   * - The check read the tables at its start but hashed the file when it wrote its result. A characterise run that ended meanwhile stamped the check with its own tables, and the age stage then wrote three unchecked arcs. Two checks at once replaced each other's result without a word.
     - The check reads the tables once under a lock of its folder and records the SHA-256 of those bytes. The age stage refuses any other tables with one line and exit 2. A second check into the same build folder says that it waits for the first, and starts when the first has written its result.
     - ``test_age_refuses_tables_replaced_while_the_check_ran`` and ``test_second_check_waits_for_the_first`` in ``tests/test_aged.py``
   * - SIGTERM during the age stage left the nbti library at 12 years, pbti at 12 years with derates and netlists of 11 years, and bti at 11 years.
     - The stage writes every age's library, derates and netlists into a staging folder and renames them into place together, holding SIGINT and SIGTERM back during the renames.
     - ``test_interrupted_age_leaves_the_previous_set_whole`` and ``test_signal_while_the_set_is_put_in_place_waits_for_it`` in ``tests/test_aged.py``
   * - nor4_1 kept pin D with no D-Y timing group in every aged library. OpenSTA reported no path through D without a warning, and a nor4_1 chain timed 340.2 ps aged against 382.4 ps fresh.
     - A cell that loses any arc in an age is left out of that age's library whole, and its arc stands on the pending list with its measured error. OpenSTA must find a rising and a falling path from every input pin of every cell to its output in every library written.
     - ``test_age_writes_every_age_and_leaves_a_cell_out_of_one_age_alone`` in ``tests/test_aged.py``, ``test_missing_timing_group_fails_pin_paths`` and ``test_missing_rise_tables_fail_one_edge`` in ``tests/test_mapping.py``, and ``make mapping`` on the four libraries in CI
   * - ABC ended with status B mapping a 4-bit adder onto each aged library, which held no buffer once buf_8 was left out.
     - Yosys maps ``paths/adder4.v`` with ``abc -liberty`` onto every library written, and OpenSTA times the mapped netlist with the same library. A library that ABC cannot map fails. The svt and lvt libraries stand as ``paths:yosys-mapping:svt`` and ``paths:yosys-mapping:lvt``.
     - ``test_test_library_passes`` and ``test_library_without_buffer`` in ``tests/test_mapping.py``, and ``make mapping`` in CI
   * - The check judged the bti pair alone, though the stage also writes nbti and pbti, and it left an arc out of all three ages for a miss at the 50 mV pairs, which judge the sensitivity table rather than any age.
     - The check runs each age at its own pair, and a miss there leaves the cell out of that age alone. A miss at a 50 mV pair leaves the arc out of the sensitivity results and lists it as ``arc:sensitivity/CELLNAME/PIN-OUT``.
     - ``test_a_miss_at_one_age_leaves_the_cell_out_of_that_age_alone``, ``test_misses_name_every_missed_arc_with_its_worst_miss`` (the worse miss first and last) and ``test_summarise_keeps_each_age_apart`` (both orders) in ``tests/test_sensitivity_check.py``
   * - ``n = 100`` ended in a traceback, a lifetime of ``1e30y`` ran twelve decks before it failed, a result whose ``left_out`` was a list or a string wrote libraries before a traceback, a folder given as the stress file was "not found", ``10 y`` and a lifetime in Arabic-Indic digits were taken, and ``--flavour svt`` on a build of hvt said only "run characterize first".
     - Each is refused with one line and exit 2 before any deck runs and before anything is written, and a mean shift at or above the supply is refused. The message for a flavour with no tables names the command that makes them.
     - ``test_stage_refuses_a_bad_input_before_anything_runs`` (five inputs, both stages), ``test_age_refuses_a_left_out_listing_of_the_wrong_shape`` and ``test_stage_names_the_command_for_a_flavour_not_characterised`` in ``tests/test_aged.py``, with the reader's cases in ``tests/test_stress.py``
   * - The stages' help had no description, the placeholders read ``STAGE_KIT`` and ``STAGE_JOBS``, three options had no help, the PDK_ROOT message named a Python argument, and the user guide said that only ``characterize`` writes under the output lock.
     - Every stage and option says what it does, with plain placeholders, and the user guide follows the code.
     - ``test_every_stage_and_option_says_what_it_does`` in ``tests/test_cli.py`` and ``test_pdk_root_unset`` in ``tests/test_kit.py``

The same review drew points at random from every library and held them against its own bench. No value lay past the specification's bound, fresh (288 values, the worst at 0.46 of the bound) or aged (648 values, the worst at 0.78). The aged changes agreed with directly simulated changes within 0.11 of the bound, so the aged libraries' remaining error comes from the fresh tables. These figures are the review's. The project did not repeat that draw.

Second review of the plan
-------------------------

The second review of the plan gave three cases. Each stands here in short, and you find its rule in Method, section Rules for parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 22 34

   * - no.
     - case
     - holds
     - where it stands
   * - 1
     - In two inverter stages, such as those inside buf_8, let the device that drives an edge add 0.3 ps per mV and the one that opposes it remove 0.1 ps per mV, at 50 mV shifts. The four ages give 0, +10, +10 and +20 ps. An input parked low makes the next rising edge 10 ps early and one parked high makes it 30 ps late, so hold at 0 and setup at +20 both pass real violations.
     - It holds. The run ``python tools/parked_stress.py`` shifts the devices of buf_8 by 50 mV as a parked input would, at tt_025C_1v80 and hvt. At 1.5 ns and 200 fF an input parked low makes the rising edge 7.46 ps earlier than fresh and the falling edge 8.98 ps later than bti, and one parked high makes the rising edge 5.58 ps later than bti and the falling edge 11.64 ps earlier than fresh. At lighter points the gaps shrink to about 0.1 ps but keep their sign.
     - The rule Ages in Method, and the pending rows ``age:tt:early`` and ``age:tt:late``.
   * - 2
     - With a path of 1000 ps fresh and 1060 ps in its aged replay, OpenSTA given the fresh tables at an aged age reports 1000 ps, and doubled ageing reports 1120 ps. Both lie 5.7 % from the replay and pass the 10 % path limit, and no other planned check looks at the change in the library that OpenSTA reads.
     - It holds by the arithmetic of the case. It was not simulated, since the paths are not built.
     - The rule Paths in Method, and the pending rows ``paths:P1-mixed`` to ``paths:P4-hold``.
   * - 3
     - The size-law fault changes every drawn shift, so all 200 sample decks miss the cache. At 6.3 s of model loading per deck that is 10.5 minutes on two cores before any transient. A fault command that runs fewer decks fails on the sample count, so the fault looks caught without the size law being tested.
     - It holds by the arithmetic of the case. It was not simulated, since the spread is not built.
     - The rule Spread in Method, and the pending rows ``spread:monte-carlo`` and ``fault:size_scaling_inverted``.

Found while building
--------------------

These cases came up while the first cells were built. Each is fixed or stands on the pending list with its error, and the test named beside it stays in the suite.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - failing case
     - fix
     - test
   * - With both edges in one transient, the second edge starts from a state that depends on the hold before it. nor4_1's rising output at 10 ps and 0.5 fF moved by 4.2 % when only the hold before it was lengthened.
     - Each edge runs in its own transient from its own operating point.
     - ``test_window_does_not_move_results`` in ``tests/test_step.py``
   * - ngspice can abort a transient with "Timestep too small" on its tiny last step, after every measured instant, which rejected a whole nor4_1 deck.
     - The parser lets such an abort pass only when the window line that the deck prints after the transient shows a window that closed before the failing time.
     - the late-abort tests in ``tests/test_ngspice.py``
   * - Charge integrated from the exact start of the input edge read a known 2 fF capacitor 0.4 % low on the falling edge.
     - The integral starts at half the start delay.
     - ``tests/test_capacitance.py``
   * - The deck set every gate source to its condition's shift, so a deck over an aged netlist reset the netlist's written shifts to 0 in its fresh condition.
     - Each source is set to its written value plus the condition's shift.
     - ``test_deck_adds_each_condition_to_the_written_shifts`` and ``test_derate_matches_the_aged_netlist`` in ``tests/test_aged.py``
   * - Refinement on the fresh values alone left alpha and beta poorly interpolated where they bend and the fresh value does not. In the last load interval of inv_1 and nand2_1 the sensitivity check missed by up to 5 ps.
     - Refinement also compares the change of every value in each shifted condition, so cell centres run in all three conditions.
     - the refinement tests in ``tests/test_characterize.py`` and the sensitivity check
   * - The kernel handed SIGTERM to a worker thread while the main thread waited for a deck without a timeout. The handler ran only when the deck ended, so the interrupted deck was cached.
     - The main thread waits for each deck in slices of 0.1 s, so it runs the handler at once.
     - ``test_signal_ends_every_ngspice_child`` in ``tests/test_signals.py``
   * - In a run that is not kept, with cubic crossings and the tighter truncation, 5 of the 96 stored changes that ``tests/test_noise.py`` compares still lay outside 1 % or 0.25 ps of the converged runs, the worst buf_8's alpha of rise_transition at 2.979 ns and 2.321 pF, +0.722 ps against -0.030 ps. Each condition of a new grid point guessed its own transition from the round before, so the fresh and shifted runs took different steps and carried different integration errors.
     - Every later condition of a point takes the final step of its first condition, and runs again with its own only where its transition is more than 3 % shorter. The characteriser rejects a row that claims the shared step but took another.
     - ``tests/test_noise.py``, ``test_only_a_repeated_point_shares_its_step`` in ``tests/test_decks.py``, and the shared-step tests in ``tests/test_characterize.py``
   * - ``meas`` keeps a measured time to seven digits, so the crossing it reports can fall on the far side of a time point, and the pair of time points found from it then does not bracket the level. At a two-thousandth of the transition it put 4.4e-16 s between the crossing and its own straight line, 0.18 % of the interval.
     - The deck keeps six time points around each crossing, and the runner takes the pair that brackets the level nearest the measured crossing.
     - ``test_pair_one_over_from_the_middle_is_taken`` in ``tests/test_crossing.py``
   * - With the noise cancelled, o2bb2ai_1 A2_N-Y misses the joint-shift acceptance at 1.136 ns, 57.49 fF and (50, 50) mV by 1.05 times the bound, through an NMOS-PMOS interaction of +2.49 ps. The noisy tables had put it at 0.92.
     - None in the model, whose method stays the specification's. The arc is left out of the sensitivity tables and stands on the pending list with its error.
     - the sensitivity check, and ``tools/converged_point.py`` (Method, section Sensitivity check)
   * - In the first CI run of the mapping check, Yosys hung twice while it mapped the adder, with Yosys waiting on ABC's output pipe and ABC waiting on its input. Yosys 0.69 keeps one ABC process and feeds it commands through a pipe. The hang did not come back in 20 direct runs of the same script on two pinned cores.
     - ``synth`` runs with ``-noabc``, and the one ``abc`` call names its executable with ``-exe``, which makes Yosys start a new ABC on a script file for the call. The fix rests on leaving the mode that hung, since the hang could not be reproduced.
     - ``make mapping`` in CI, and ``test_missing_tools_are_refused`` in ``tests/test_mapping.py`` for a missing ``yosys-abc``
   * - The current of ebufn_2's data fingers next to Z (X1 and X11, X4 and X8) fell to 10 % only about 400 ps after the disable edge in a probe, since they stay on and go on charging the stack's inner node from Z through the pull. The rail fingers' current stopped in about 15 ps.
     - The disable delay summed the current of the stack's rail fingers. That measure was later replaced by the current into a held Z, which no finger sum enters (finding 25).
     - ``test_second_simulation_agrees_on_both_edges`` in ``tests/test_disable.py`` (Method, section Disable delay)
   * - ngspice gives a finger's drain current as a magnitude, positive whichever terminal the kit writes as the drain and whichever way it flows (X1 and X11 both read +8.87 uA). A fast TE_B edge couples into the stack's inner node and reverses the rail current for a moment, so an unsigned sum dipped through zero early and gave disable delays that jumped by 15 to 20 ps between neighbouring points.
     - The deck signed each finger's current by the voltage across it. The held-output deck that replaced it reads one source's current, ends the delay at the last fall through its share, and rejects a row whose current before the edge has the wrong sense or that still carries its share at the end of its window.
     - the disable rows' checks in ``Characterizer.store``, and ``test_garbled_row_fails`` in ``tests/test_disable.py`` for the second simulation's rows
   * - ``signoff`` loads each ebufn_2 table at its index as the external load, though the index holds Z's own capacitance as the kit's does. Its 9 fresh and 40 aged ebufn_2 items miss by up to 53 %, while the project's own direct runs at the index less Z's capacitance agree with the tables within 0.22 of the bound.
     - The items stand under ``tool:`` rows that say what was seen, and the index load check holds each to the project's own direct run.
     - ``make index-load`` in CI, and ``tests/test_index_load_check.py``
   * - Z's own capacitance measures 3.1751 fF with TE_B high, where the kit writes 2.754 fF, so the load index of the Z tables starts at 3.675 fF rather than the kit's 3.2537 fF.
     - The index follows the measured capacitance, which a second simulation by a constant current confirms within 0.13 %.
     - ``tests/test_output_capacitance.py``
   * - fa_1's SUM output crosses through two stages, about 300 ps after a fast input edge of 17 ps. The window closed five transitions after the ramp's end, before the output moved, so the edge ran again with a window four times as long. In the first-round deck of fa_1 A-SUM, 446 of 2040 edges ran a second time.
     - The window closes five transitions after the guessed output crossing, and no sooner than the ramp's end. The same deck then took 17 extra tries and 0.80 of the CPU, with the same values (Method, section Step and window).
     - fa_1 A-SUM in ``tests/test_step.py``, and ``tests/test_full_adder.py``
   * - mux2i_2's A0 to Y and A1 to Y missed the sensitivity check at the nbti shifts (0, 40) mV by 1.39 times the bound on ``cell_rise`` at 1.136 ns and 59.45 fF. The point lay in the last load interval, 44.1 to 108 fF, whose midpoint missed 3.45 allowances in the grid summary and which refinement could not split at 12 points per axis. Converged alpha and beta taken bilinearly from the four nodes missed by the same share, and alpha and beta simulated at the point itself gave 0.22 of the bound, so the miss lay in the interpolation of beta over that interval and not in step noise.
     - The grid's splits for the specification's bound now split that interval (Method, section Grid), and mux2i_2 meets the check and stands in every library.
     - the sensitivity check, and ``tools/converged_point.py`` (Method, section Sensitivity check)
   * - inv_1 ``cell_fall`` at 1.244 ns and 14.82 fF read 5.44 % fast, in a load interval that refinement left whole at 12 points.
     - Centres above 0.75 of the specification's bound split first, up to 24 points per axis.
     - ``tests/test_between_points.py``
   * - The check's points lay on the diagonal, so no slow input met a light load, where inv_1 A-Y's model misses by 1.87 times the bound.
     - The 50 mV pairs are judged at both off-diagonal corners too.
     - ``tests/test_joint_shift.py``
   * - fa_1 CIN-SUM, outside the CI sample, missed the joint-shift acceptance at the corners by 1.04 times the bound with no pending row, so ``make library`` wrote no aged library.
     - The arc stands on the pending list.
     - ``make library``
   * - The light corner's one point lay a third into the last slew interval, where fa_1 CIN-COUT passed at 0.96 of the bound, but it missed nearer the slowest slew at 1.08.
     - A second point lies two thirds in.
     - ``tests/test_joint_shift.py``
