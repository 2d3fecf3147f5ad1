Design review findings
======================

The plan was reviewed before design work, and again later from the plan and the specification alone. Each finding is listed with its failing case, its severity, the fix that went into the design (or the reason for none) and the test or run that now covers it. Runs named ``signoff sim ... BENCH`` are the configuration's benches on the schematic. Block testbenches are run by ``make test``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Replica does not start, or starts too late: a balanced circuit with silent devices grows from nothing, and a 1 mV seed needs 100 to 190 us.
     - Blocks replica_start and function.
     - Kick capacitors driven from TUNE and its complement leave about 0.15 V across one integrator as the holds release. The replica's NMOS side is switched at its source, so enabling it does not disturb BN (see the design notes).
     - Row replica_start (function bench, every corner); ``benches/blocks/replica_osc_tb.sp``.
   * - 2
     - Cells out of headroom at ff_hot after trim, and no VCM fits at ff, 85 C, 1.7 V with nominal passives.
     - Blocks thd at ff_hot and the crossing.
     - VCM comes from a replica of the input stack at the coded current, with a triode device in place of the tail. The headroom table at each code is printed by ``benches/blocks/trim_dac_tb.sp``.
     - Rows thd and thd_450 at every corner; row edge_crossing (ff_hot at 1.7 V); headroom table of the trim_dac testbench.
   * - 3
     - Replica swing of 0.15 V per side, twice the headroom table's allowance.
     - Degrades edge tracking.
     - Limiter sized for 0.15 V differential peak; comparator hysteresis 15 mV.
     - ``benches/blocks/replica_osc_tb.sp`` prints the amplitude at three corners.
   * - 4
     - Codes far from the searched one have no operating point (code 31 at ff_hot, untrimmed code 11 at ff_hot).
     - Blocks model_edge, and makes the untrimmed spread meaningless.
     - VCM follows the coded current; the model is to be compared at the searched code and four codes either side.
     - Trim bench prints the untrimmed edge beside the trimmed one (row edge_untrimmed). Row model_edge: the model bench compares the model with the whole ladder's AC at every code where the transistors' replica runs, and at codes 0 and 31, at every corner (see R4). ``make code-sweep`` (``doc/code_sweep.csv``) and ``make model-params`` (``doc/model_crossings.csv``).
   * - 5
     - Common-mode loop cannot be broken in one cell, because node 1 carries four cells.
     - Blocks cm_pm.
     - Cells on a node share one sense pair, and ladder_core brings out every node's sense pair.
     - Row cm_pm: the trim bench breaks each node in turn by Tian's method and prints the worst.
   * - 6
     - Comparator output never reaches a logic low with diode loads.
     - Blocks the function.
     - PMOS mirror into an NMOS sink ahead of the output inverter.
     - ``benches/blocks/hyst_comp_tb.sp`` (swing); the function bench, whose controller sees every replica edge.
   * - 7
     - Bridging C2 budgeted at a quarter of its value, stopband near 28 dB.
     - Blocks stopband.
     - Two 0.92 pF single-sided branches.
     - Row stopband; ``benches/blocks/ladder_core_tb.sp``.
   * - 8
     - Flicker noise at 2 um lengths gives 323 uV.
     - Blocks noise.
     - M1, M3 and M4 are 6 um long.
     - Row noise (.noise in the trim bench at tt).
   * - 9
     - Power count missed branches, 111 uW at code 12.
     - Blocks power at a likely code.
     - Every branch counted; the BN and VCM stacks run at a quarter of the cell current.
     - Row power (trim bench, mean supply current with TUNE low, reference included).
   * - 10
     - Mismatch takes more than twice its edge budget.
     - Leaves almost no margin on edge_mismatch.
     - 6 um devices, and the replica biased from the core's own BN and BP.
     - Row edge_mismatch (12 fixed-seed samples of the trim bench).
   * - 11
     - Clocked searches fill the CI time.
     - Threatens the CI time limit.
     - Trim and frozen search the replica in plain ngspice by the controller's rule and target; only the function bench runs the controller through d_cosim.
     - The CI time printed by ``.ci/run``; the function and trim benches print their codes, which agree at every corner (see the README).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The final step tries code 0 after code 31.
     - Wrong code at the slow end.
     - The code + 1 step is skipped at 31.
     - Controller testbench, case that ends at 31 (``make test-rtl``); the ctrl bench's search that ends at code 31 on a die drawn from the model (row ctrl_bench).
   * - 13
     - A negative model error passes a maximum by its sign.
     - False pass of model_edge.
     - The model bench prints the largest magnitude of the error over the nine codes as edge_err_pct.
     - Row model_edge; ``tests/test_model.py`` (an error of -4% reads 4, and the worst is taken in either order).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The first trial code 16 on a fast die at 85 C and 1.7 V leaves the loads in triode, the replica dies and the controller times out.
     - Trim fails on such a die.
     - Confirmed by the trim bench at ff_hot and 1.7 V (no replica edge at code 16). The loads were widened from 8/6 to 24/6 um and the VCM stack's triode pair shortened from 2 x 12 um to 2 x 9 um, which lowers VCM's rise with code.
     - Row edge_crossing of the project's configuration (trim bench at ff_hot and 1.7 V).
   * - A2
     - A VCM stack fed the same current as the BN stack sets no voltage.
     - VCM undefined, near 1.6 V at tt.
     - The stack's tail replica is a triode pair with its gates on VCM.
     - ``benches/blocks/trim_dac_tb.sp`` prints VCM and the headroom margins from code 0 to 31.
   * - A3
     - Edge budget over 5% at the fast corner with mismatch.
     - edge_mismatch at a fast die between two codes.
     - No change aimed at it. Mismatch samples run at the slow and fast corners as well as at tt.
     - Rows edge_mismatch (tt), edge_mismatch_slow (ss_cold) and edge_mismatch_fast (ff_hot), 12 samples each.
   * - A4
     - A mismatch run that trims one drawn sample and measures another.
     - edge_mismatch judged on the wrong die.
     - The trim, trim_edge and frozen benches search on the bias, replica and comparator in one deck and measure the whole circuit at the searched code in a second deck of the same run. A mismatch sample draws its devices in netlist order, so the ladder comes last in the circuit and every other block keeps its draws without it: the replica's operating point at a sample of tt reads the same in both decks to seven digits, and read 0.86 mV apart while the ladder sat between trim_dac and the replica (design notes, section "Trim benches' search on the replica alone, in one transient").
     - Row edge_mismatch; ``tests/test_trim_bench.py`` holds the search circuit to the whole circuit's prefix.

Steps beyond the specification
------------------------------

These cases came from the review of the plan's steps beyond the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - A fast die with low passives at -20 C and 1.9 V trims near the low end of a linear mirror, where a six-bit step still moves the edge 2.5% and the code + 1 rule leaves 1.25%.
     - The 2% edge goal cannot close where fast dies trim.
     - The budget is taken at the worst code, and the code law changed: a segmented mirror of four segments, each 1.5 times the one below, steps the current by at most 3.09% (edge 1.70%) against a linear six-bit law's 5.6% at code 4. The worst-code budget closes as a root sum of squares (1.88%) and not as a sum; design notes, section "Five-bit step too coarse for a 2% edge".
     - Rows edge_2pct (every corner), edge_2pct_mismatch (tt, 12 samples), edge_2pct_mismatch_slow and edge_2pct_mismatch_fast (ss_cold and ff_hot, 12 samples each), edge_2pct_crossing, edge_2pct_slow_hot and edge_2pct_fast_cold; ``make crossings`` (``doc/crossings.csv``); ``benches/blocks/trim_dac_tb.sp`` holds the block to the law.
   * - 16
     - The window moved up brings the first trial near the current at which the replica stops on a slow, hot die with low passives, and a dead trial fails the whole search.
     - A die fails trim.
     - trim_ctrl reads a trial with no replica edge for 2048 clock periods as too fast: its bit is cleared with no count, TUNE drops for 16 clock periods to re-arm the replica's kick, and the search goes on from the settle wait. It fails only when no trial gave an edge. The segmented law also puts the first trial, code 32, at 1.6 IREF, below the five-bit first trial's 1.92 IREF.
     - ``tests/test_rtl.py`` (dead first trial, dead above and below a code, dead everywhere, and planted bugs that keep a dead trial's bit or its stale count, or skip the re-arm); ``tests/test_replica_search.py`` (the benches' search on a behavioural replica, with the five-bit fail-on-dead-trial rule as a planted bug that must be caught); ctrl bench cases "dead above, best beyond", "dead above, best below", "dead first trial" and "dead at every code" (row ctrl_bench).
   * - 17
     - Each trial restarts a 115 us transient with 50 us of start-up, and every search carries the whole extracted ladder, so CI takes 40 to 52 minutes on 8 cores and about 14,700 core-seconds.
     - CI past its aim, and past its limit on a 2-core machine.
     - The trim, trim_edge, frozen, model and cm_schematic benches search on the bias, replica and comparator alone, every trial in one transient, with the code switched on replica edges by the controller's rule. The start-up bench runs no search, the planted faults run short benches, the function bench clocks the controller inside the co-simulation, and CI runs the tests and both configurations side by side. ``make bench-time`` prints each bench's core-seconds.
     - .ci/run on a clean clone (its time and ``make bench-time``); ``tests/test_replica_search.py`` (the search on a behavioural replica with known counts).
   * - 20
     - code_inside reads the six-bit code divided by two and so accepts codes 2, 3, 60 and 61.
     - The sixth bit is not gated.
     - The function bench prints the whole code as function.code6, and a project row holds it to 4 to 59 at every corner. The stuck-bit case of dac_dnl comes with the drawn mirror.
     - Row function_code6; rows code_spare, code_slow_hot and code_fast_cold (trim bench, 4 to 59).

Crossings of the specification's ranges
---------------------------------------

These cases came from the trim and whole-circuit benches run at crossings of process, passives, temperature and supply beyond the three sign-off corners. Every crossing is now run by ``make crossings`` (trim bench, 36 points) and recorded in ``doc/crossings.csv``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - ss transistors, low passives, 85 C, 1.7 V: no replica edge at the first trial code 16, the search fails and holds code 11 (edge 291.5 kHz, THD -40.9 dBc). The controller never raises DONE.
     - Trim fails on such a die.
     - The cell's g/I was raised so that the same transconductance needs less current, the loads were widened to 32/6 um and the VCM triode pair shortened to 2 x 8 um (see the design notes).
     - Own corner slow_lowrc_hot of the project's configuration, where every row runs, the whole-circuit bench included. Row code_spare at every corner.
   * - C2
     - ss transistors, high passives, 85 C, 1.7 V: the search needs a code near 30, the replica stops at codes 25 to 28 and the search fails (edge 185.6 kHz).
     - Trim fails on such a die.
     - Seven always-on units in place of nine and the reference resistor re-centred, so codes 2 to 29 span a current ratio of 4.0. The headroom changes of C1 keep the replica running at the top codes.
     - Rows edge_slow_hot and code_slow_hot (trim bench at ss_cold moved to 85 C).
   * - C3
     - ff transistors, low passives, -20 C, 1.9 V: code 3 and edge 258.6 kHz (+3.4%), three codes from the bottom of the range.
     - Little margin on the edge row with mismatch.
     - The wider range moves this die to code 4. The replica is built from the core's capacitor unit, and the drawn cells and the replica's cells use the same finger widths, so the replica tracks the ladder within 0.6% over the crossings run.
     - Rows edge_fast_cold and code_fast_cold (trim bench at ff_hot moved to -20 C); row edge_mismatch_fast.
   * - C4
     - ff transistors, high passives, -20 C, 1.7 V: code 19 and edge 251.1 kHz, but the replica needs 33 us of the 50 us allowed to settle.
     - Little margin on replica_start.
     - No change aimed at it; the figure is held by a row at this crossing.
     - Own corner fast_highrc_cold, where replica_start runs with the whole-circuit bench.
   * - C5
     - After search_failed = 1 the trim bench printed code 11's figures, which at tt would pass the edge row with the search broken, and the whole-circuit reduction never read FAIL. A trial with fewer than nine edges also gave a negative count, read as a fast replica.
     - A broken search could be signed off.
     - A count of zero or less fails the search. The trim, frozen and trim_edge reductions fail the run after a failed search, and the whole-circuit reduction fails the run when FAIL is high.
     - ``tests/test_trim_post.py`` and ``tests/test_function_post.py`` (failed, good, missing and garbled search results).

Model, logic and curves
-----------------------

These cases came from the model bench, the ctrl bench and the datasheet's curves.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - Model cells fitted with their inputs at VCM, while the ladder's nodes sit about 0.11 V lower: model edge 3.4% low at code 2 on ff_hot.
     - model_edge near its limit at the fast corner.
     - The block runs bias their cells from a cell wired as a termination, at the nodes' common mode.
     - Row model_edge at every corner; ``make model-params`` over the corners and 36 crossings (``doc/model_crossings.csv``).
   * - M2
     - Cell output conductance fitted as a line in current: negative at low codes on a slow, hot die with low passives, model edge 6.2% high at code 3.
     - False model figures at that crossing.
     - The model interpolates the block run's table at the mirror's 32 currents.
     - ``make model-params`` (``doc/model_crossings.csv``); ``tests/test_model.py``.
   * - M3
     - A 40 ns glitch on OSC during a count near the target ends the count one period early and leaves the search one code off.
     - Wrong code on a noisy tester.
     - Two-sample level filter on OSC in trim_ctrl; OSC high and low times of at least two clock periods in the datasheet. The trim_ctrl testbench's 70 ns pulses are now dropped, and that case stays in as a listed miss.
     - Case "glitch on OSC" of the ctrl bench (row ctrl_bench); planted fault ctrl_count_nine_periods.
   * - M4
     - The trim bench's noise sweep stopped at 223.9 kHz, so its total (129.9 uVrms at tt) left out the top of the band.
     - Noise figure low by 8%.
     - The sweep runs to 300 kHz and the density is integrated over exactly 1 kHz to 250 kHz (140.65 uVrms at tt).
     - Row noise; ``tests/test_trim_post.py`` (white and 1/f densities with known integrals, a band that must end at 250 kHz and not at a grid point beside it).

Review of the landed design
---------------------------

These cases came from a review of the landed design that read the cells, benches, drawn core, model and logic, and ran DRC, LVS, extraction and single benches. Runs named ``make ...`` are outside CI, and their files name the revision that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The eight cells sit unmirrored in netlist order with every P device on the left, so a gradient along the row moves every node the same way.
     - Systematic offset and edge error on every die with a gradient.
     - A floorplan table places the cells with orientations that follow their wiring (XG23, XG12 mirrored, XIN1, XT1 mirrored, XT3 mirrored, XIN2 mirrored, XG21, XG32). Every node's P and N centroids coincide and its centroid lies within 0.5 um of the row's centre. An order of two mirrored halves leaves node 1 unbalanced, since four of its cells take the N side on INP.
     - The layout script prints each node's centroids and its terminals left and right of their twins; ``tests/test_layout.py``.
   * - R2
     - M1P's fingers are lone islands while M1N's share their drain, so the kit's stress model gives 1.71 mV of VGS difference, the same sign in every cell, which the extraction cannot show.
     - Offset common to every cell, unseen by any row.
     - Every finger of M1 and M2 has an island of its own with a dummy gate at each end (sa = sb = 1.37 um), M1 in the top row away from the well. M2 keeps one finger a side in the schematic and is drawn AB, paired across the row by the mirrored cells.
     - The layout script prints every finger's sa and sb; ``tests/test_layout.py`` checks that the two sides of every pair see the same set.
   * - R3
     - The P and N tracks are ordered alike: node 1 couples 19.5 fF to BN and BP on one side and 41.2 fF on the other, and BN couples 26.5 fF to S1N against 0.7 fF to S1P.
     - Common-mode to differential conversion on the bias lines.
     - Every channel keeps each P net beside its twin with VSS shields between pairs, BN runs with the other bias lines, and every row track spans the row. The largest P/N difference fell from 10.5% to 0.9% of a node's wiring.
     - ``make coupling`` (``tools/coupling.py`` on the extracted core, before and after in the design notes); ``tests/test_coupling.py``. The replica's wire loads and the target (495) were taken again from the redrawn core, and the reference resistor was shortened to re-centre the codes.
   * - R4
     - The model's mirror law is anchored at code 0 and runs 5.2% high at code 31 on a slow, hot die with low passives, so the model's edge is 3.3 to 5.1% high at codes 29 to 31 and its replica runs where the transistors' stops. model_edge saw only nine codes.
     - False model figures at the top codes.
     - The model takes the cell current at every code from the trim_dac block run at its corner. The model bench runs the transistors' replica and the ladder's AC at all 32 codes and compares the edge at every code where the replica runs. The mirror's departure from its law is printed on its own, and each corner gives the last code at which the replica runs, above which the model's replica stops.
     - Rows model_edge (every code where the replica runs, and codes 0, 31, the trial codes and the searched code with four either side) and model_mirror (at most 5%), at every corner; the planted fault trim_dac_always_on_unit, now caught by model_mirror; ``make model-params`` (``doc/model_crossings.csv``); ``tests/test_model.py``.
   * - R5
     - One replica factor, taken at tt, serves every corner, so the model's replica runs 0.1 to 2.6% fast.
     - Trim yield and controller cases drawn on a biased replica.
     - The factor is fitted at each corner as the geometric mean over the codes at which the transistors' replica runs, from the replica's own block run, and the replica's node capacitances are read from its netlist.
     - Row model_replica (at most 1%) at every corner; ``make model-params``; ``tests/test_model.py``.
   * - R6
     - The model's replica takes a new code at its next half period with no settling, so the ctrl bench passes a controller with no skipped edges or with a count one clock short.
     - Two real controller faults uncaught.
     - The model's replica relaxes to each new code's frequency with a time constant of 1.1 us, taken from the whole circuit's replica at tt (function bench), and starts after the fitted number of periods. The ctrl bench stamps every OSC edge with the clock cycle that samples it and holds each search to the code that the controller's rule gives on those counts. The tolerance of one code where two codes lie within 4 counts stays, and the bench prints how often it was used.
     - Row ctrl_bench; the test bugs tests/bugs/ctrl_skip_no_edges.patch and tests/bugs/ctrl_count_one_short.patch, applied to copies of the RTL by ``tests/test_ctrl.py``; the planted fault ctrl_count_nine_periods.
   * - R7
     - make trim-yield draws dies at the ends of the temperature and supply ranges rather than at the trim condition, and counts code 30 as inside.
     - Yield figure of the wrong population.
     - Dies are drawn at the nine trim points of process and passives at 27 C and 1.8 V with the measured mismatch, searched by the controller's RTL on the model, held to the test limits (done within 1 ms, fail low, code 2 to 29), and then given their edge with the code frozen at -20, 27 and 85 C from the field points.
     - ``make trim-yield`` (``doc/trim_yield.csv``, ``doc/trim_yield.png``); ``tests/test_ctrl.py``.
   * - R8
     - The flow times both corners with one extraction at typical RC, and hold slack (0.092 ns) lies under the flow's own margin of 0.1 ns. The 6.0 ns setup figure is the bound on the asynchronous inputs.
     - Timing judged on the wrong parasitics.
     - Each corner is extracted with its own rules (max at slow, min at fast) and read for that corner alone. Hold is repaired 0.05 ns above the margin, because the flow's estimate read the reset synchroniser's net 30 ps slower than the extraction. The worst register-to-register setup slack is printed beside the input bound.
     - Rows flow_hold, flow_hold_margin (at least 0.1 ns) and flow_register_setup; ``tests/test_flow_report.py``.
   * - R9
     - The common-mode margin is judged on the extracted core, whose bottom plates add margin, while the specification names the schematic. On a fast, hot die node 2's loop changes sign at code 2, where one node broken alone shows nothing.
     - cm_pm judged on the wrong netlist; stability at low codes unshown.
     - The bench cm_schematic runs the schematic core with its stated wire estimates at the searched code, breaks each node alone, and breaks the three sense lines together on a fast die at codes 0 to 3, counting closed-loop poles in the right half plane.
     - Rows cm_pm_schematic (at least 55 deg) and cm_poles_schematic (none) at every corner; ``tests/test_cm_bench.py``.
   * - R10
     - The start-up bench loads the reference with trim_dac alone. With the whole macro's load the bias lines settle in 19.1 us on a fast, cold die with high passives at 1.7 V, against 20 us.
     - reference_start with no margin.
     - trim_dac pulls BP down while BN is still low, so every stack starts hard. The bench simulates natal_ladder with TUNE low at the searched code and at code 11, and settles in 3.7 to 4.5 us at the five sign-off corners (CI on revision 69a2730) and in 3.4 to 4.8 us at the 36 crossings (revision 9af0f9d, before the core's redraw and the shorter reference resistor).
     - Rows reference_start and startup_margin (at most 8 us, which also catches the planted start-up fault); ``make startup-crossings`` (``doc/startup_crossings.csv``); ``tests/test_settle.py``.
   * - R11
     - Stale reasons in ladder_core (capacitors sized for 4.74 uA/V at 2.7 uA), hyst_comp (drains 0.06 to 0.14 V above the tail at ss_cold, where the operating point shows 0.29 V) and trim_ctrl (a half period of at least 20 clocks, where the model gives about 16).
     - Misleading sizing notes.
     - The comments state the figures as run (hyst_comp's operating point at ss_cold in its block testbench, the model's shortest half period).
     - Reading of the cells and the logic.
   * - R12
     - .ci/run installs Python packages with pip into the system's Python, which a distribution's Python refuses as externally managed.
     - CI stops at its first step on a fresh machine.
     - .ci/run makes a virtual environment of its own, installs the packages there and puts it first on PATH.
     - .ci/run, run with PATH limited to /usr/local/bin, /usr/bin and /bin and an empty HOME through its installation and tool check.

Second review of the landed repairs
-----------------------------------

These cases came from a second review of the landed repairs, which read the cells, benches, drawn core, model and logic and made short runs of its own. Every locked row was met; none of these cases was caught by a row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - XDETP in trim_dac (pfet_01v8 w=0.42 l=20) lies in a model bin that is invalid at ss: with ngspice's model checks on, the operating point stops on a negative Pclm at -20, 27 and 85 C, while sign-off runs with the checks off.
     - Every ss figure involving trim_dac rests on a device with a negative Pclm.
     - The start-up that held XDETP was replaced (S2), and no cell device lies in an invalid bin.
     - ``tests/test_device_bins.py``: every device size of every cell through ngspice with the checks on at tt, ss, ff, sf and fs and at -20, 27 and 85 C, failing on any fatal check.
   * - S2
     - The start-up bench judged each line against its own final average, so a line held by a start-up that never let go passed. Its new codes 0, 11 and 31 also showed code 0 settling in 8.34 us on a fast, cold die with high passives, over the project's 8 us.
     - A stuck bias line passes sign-off; startup_margin missed at code 0.
     - trim_dac's start-up stops BP's pull-down at a load copy against a sink from IREF and charges BN and VCM through followers until a BN replica overtakes a second load copy (design notes, section "Bias lines' start-up stopped at BP's settled value"). The bench solves each code's operating point after its ramp and writes the start-up devices' currents and the nodes' common mode at the end.
     - Rows startup_margin (5.95 us at most at the sign-off corners, 6.20 us over the 60 crossings), startup_settled_op, startup_off and startup_node_cm; the planted fault trim_dac_pull_down_held_on (the pull-down's gate on VDD) fails startup_off; ``tests/test_settle.py``.
   * - S3
     - Stale reasons in trim_dac's detector, ladder_core's wiring share, cgm_ref's branch current and overdrive, and the design notes' hold slack.
     - Misleading sizing notes.
     - trim_dac's start-up comments give the redrawn start-up's measured stops and currents, ladder_core gives 11 to 13% of wiring and 5.07 uA/V at code 12, cgm_ref gives 0.76 uA a branch and 0.24 V of overdrive from its tt operating point, and the design notes give each run's hold slack.
     - Reading of the cells and notes.
   * - S4
     - The core's slot order put the gyrator's forward cells at one end and its return cells at the other, so a linear gradient of g moved the passband gain by -6e and the notch by -3e, and the supplies were one 1 um track fed from one end.
     - Ratios open to a gradient; 1.09 mV of supply drop across the row.
     - The slots are the order of least first-order error among the 40,320 with the same mirror flags, which the layout script prints from the ladder's nodal equations (0 for gain and notch and -0.0045% for the edge at 1%/mm in x). The rails are 3 um wide with a pin at each end, 0.091 mV of drop at tt.
     - The layout script's report and ``tests/test_layout.py``; ladder_core's sign-off.
   * - S5
     - M3, M4 and M5 shared one diffusion without dummies, so the kit's stress model moved the drawn devices against their schematic copies in the replica and trim_dac, and no extracted run sees stress.
     - Core and replica apart by a stress no run shows.
     - Every pair has one finger an island between dummies, with sa = sb = 1.37 um printed for every device. The design notes table every device's current change for its diffusion, for the replica and the mirror to copy when they are drawn.
     - The layout script's report and ``tests/test_layout.py``.
   * - S6
     - The capacitor array's trunks ran unshielded beside other nodes' twins, and inside each cell OUTN faced SN across the M1 islands' gaps.
     - Largest P/N imbalance in the core.
     - The trunks run between VSS shields, the islands face a net's twin or itself, and the pairs' stubs, tracks and trunks end level. The worst P/N difference is 0.17% of a node's wiring.
     - ``make coupling``; ``tests/test_coupling.py``.
   * - S7
     - Row model_replica compared the model's replica at the searched code, inside the set of codes over which its factor was fitted.
     - The row reads back its own fit.
     - The model bench runs the transistors' search first and fits the replica factor over the running codes without the search's trial codes, so the row compares the searched code against a fit that never saw it. A factor fitted at other points would need to follow process and temperature, which the model's factor (0.973 to 0.989 over the points) does not.
     - Row model_replica; ``make model-params``; ``tests/test_model.py`` (``test_fitted_codes_hold_out_the_compared_ones``, ``test_held_out_factor_sees_an_error_at_the_trial_codes``).
   * - S8
     - The model's edges with the code frozen, on which the trim yield's field edges rest, were never compared with transistors, and the field at 1.7 and 1.9 V was never applied.
     - The field figures rest on an unchecked model.
     - The bench model_frozen searches at 27 C and compares the model's edge at the frozen code with the transistors' at the corner's temperature and supply, and the field points now cover 1.7, 1.8 and 1.9 V.
     - Row model_frozen_edge (at most 3%) at every corner; the field points of ``make model-params``; ``make trim-yield``; ``tests/test_model.py`` (``test_frozen_codes_*``, ``test_field_points_cover_three_supplies_and_share_the_crossings``) and ``tests/test_ctrl.py`` (``test_trim_yield_takes_the_field_extremes_over_supply``).
   * - S9
     - The ctrl bench held each trial to its own copy of the controller's rule, and the model's replica played no part in why edges are skipped.
     - A controller that skips fewer edges passes.
     - The datasheet states the count rule and the bench holds the controller to it. The model's replica keeps the share of each period step that the function bench shows in the first whole period after a code change (3.58% after a fall, 0.52% after a rise, none in the second), and each search is also judged, bit by bit and at its end, on the replica's settled counts, with dies that put a count just above the target after a fall. A controller that skips no edges fails those cases. No case shows a search ending off the best code, because the tail moves a count by at most half a clock period and the final step brings those searches back; a controller that skips one edge is not seen.
     - Row ctrl_bench (cases "count after a fall"); ``tests/bugs/ctrl_skip_no_edges.patch`` applied to a copy by ``tests/test_ctrl.py``; ``tests/test_ctrl.py`` (``test_bench_holds_the_datasheet_count_rule``, ``test_ctrl_bench_sees_the_settling_in_a_short_skip``) and ``tests/test_model.py`` (``test_settling_shares_known_answer``).
   * - S10
     - The crossing grid and every bench ran tt, ss and ff only, while skewed dies searched code 28 and, under other mismatch seeds, up to 30.
     - Skewed dies outside the characterised window.
     - ``make crossings`` runs sf and fs at both passive corners, both temperature ends and both supplies (60 points), and the worst skewed point, fs with high passives at 85 C and 1.7 V, is a sign-off corner (fs_highrc_hot).
     - Every row at corner fs_highrc_hot; ``doc/crossings.csv``; ``doc/startup_crossings.csv``.
   * - S11
     - The README did not open with the results.
     - Readers could not see the worst figures and margins at a glance.
     - The README's results table gives each row's limit, worst figure, where it occurs and its margin, generated from the sign-off run's table.
     - ``make results-table`` (``tools/results_table.py``, ``tests/test_results_table.py``).
   * - S12
     - The datasheet gave the replica's settling, taken from the operating point, as holding after power-up.
     - The first trial is counted on a growing replica.
     - The datasheet says so; no ramp run exists.
     - Datasheet, Specification and Production trim (step 4).
