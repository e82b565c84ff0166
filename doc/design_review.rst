Design review findings
======================

The design review of the fewer-nodes plan reported twelve findings in its first round and seventeen in its second (13 to 29), of which 13 to 18 also came in as the six cases of a second reading of the plan. Its third, fourth and fifth rounds (30 to 50) are added here as their parts are built. This table keeps, for each, the failing case, its severity, the fix, and the test or run that covers it in this project. A finding whose part is not built yet says so. Tests are named by file and function under ``tests/``; sign-off rows are named by their ``[[spec]]`` name in ``signoff/cells.toml`` or ``signoff/nets.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The passivity test added D to the residues, and its sweep stopped below every cell pole, so a fit with a negative Re Y at 700 THz passed.
     - high
     - The value at infinity is D. The test checks D and E and sweeps to ten times the fastest kept pole.
     - ``test_passivity_fit.py::test_negative_d_fails`` (D), ``test_dip_above_ten_times_f_max_below_ten_times_the_fastest_pole_fails`` (the sweep reaches ten times the fastest pole: a dip at 30 f_max is found), ``test_stripline_e_with_a_negative_tenth_picofarad_fails_where_a_conductance_floor_passes`` (E), and for RC models ``test_model.py::test_passive_ladder_passes_the_test`` and ``test_branch_with_negative_conductance_fails_the_test``.
   * - 2
     - Eliminating a capacitive node between two super nodes gave a negative first moment, so RC nets needed R-L arms or negative capacitors and no SPEF could be written.
     - high
     - RC networks use equation 13 without poles: G_red is exact and the capacitance of eliminated nodes moves to super nodes by DC weights.
     - ``test_ladder.py::test_reduced_ladder_has_only_non_negative_elements``, ``test_model.py::test_rc_tree_reduces_to_non_negative_elements`` and the invariants rows (``dc_conductance_*``, ``grounded_capacitance_*``) for all ten cells. SPEF is written for the seven RC cases of ``tests/cases/interconnect.py`` and the nets of the path designs (``test_spef.py`` checks the writer on the ladder by hand), and the nets rows ``spef_*`` have OpenSTA read each written SPEF onto the case's Verilog with the typical library, with no warning and every case net annotated.
   * - 3
     - The RC distance rule summed R_b C_b, which falls as a wire is cut finer, so a 1000-segment wire promoted no node.
     - high
     - A node is promoted until the slowest pole of every eliminated island lies above 10 x 2 pi f_max.
     - ``test_supernodes.py::test_finer_cut_wire_gets_the_same_super_nodes`` (same super nodes at 100, 500 and 1000 segments). The island rule alone leaves that wire 4.7 to 9.4 percent off at f_max (``test_island_rule_alone_misses_the_admittance_bound_on_a_cut_wire``), and the promotion loop of finding 13 brings it under 1 percent (``test_finer_cut_wire_meets_the_admittance_bound``).
   * - 4
     - With every device terminal kept and pole arms on each branch, a221oi_1 grew from 140 to about 600 elements.
     - high
     - RC models carry no pole arms, the fill rule counts written elements, and counts are held to the extraction's.
     - The invariants bench prints both counts for every cell, and the rows ``elements_*`` and ``nodes_*`` bound their ratios to the extraction's at 1. ``test_supernodes.py`` tests the fill rule on either side of its limit.
   * - 5
     - Per-cell Liberty files with copied headers named one library, and OpenSTA warned on a path through two cells.
     - medium
     - One library for each corner, fewer_nodes__CORNER, merged from committed cell groups.
     - ``test_liberty_library.py::test_merged_library_reads_in_opensta_and_yosys_without_warning``, the sign-off's liberty check, and the paths bench (``benches/paths.py``), which reads each corner's merged library beside the SPEF of every net of a path through every cell kind of that library and fails on any OpenSTA warning (rows ``path_tt``, ``path_ss`` and ``path_ff`` of ``signoff/cells.toml``; ``test_paths.py::test_missing_or_garbled_sta_report_fails`` takes a warning as a failure). ``test_three_state.py::test_opensta_counts_z_in_the_load_of_its_net`` reads a library of ebufn_8 and inv_1 with no warning.
   * - 6
     - The paper-sized stripline mesh resonates inside its band and its RL pencil had repeated poles, so no netlist was written.
     - high
     - f_max is set for each case, a fine stripline mesh, repeated poles merged, m no larger than the number of distinct poles.
     - Each case states its f_max and reason (``tests/cases/striplines.py``). ``test_rlc.py::test_repeated_poles_are_merged_and_order_follows_the_distinct_count`` and ``test_fit_with_every_pole_is_exact``. A passive netlist is written for both cases, and both meet the admittance row (``admittance_error_pct_stripline_coarse`` 0.40 percent at 5 of 8 poles, ``..._fine`` 0.81 percent at 4 of 6, in ``signoff run signoff/nets.toml`` at commit 5654991). ``test_striplines.py::test_fine_stripline_keeps_fewer_super_nodes_than_nodes``: the fine mesh keeps 8 of 34 nodes at 1 GHz. Not met in full: the paper's mesh keeps all 10 nodes at its f_max of 4 GHz, where its transient passes (0.16 percent), and the fine mesh's transient misses (43.9 percent); both stand as ``miss:`` rows.
   * - 7
     - A setup probe after the capture window left Q still, and a failed measure was taken as an error, so no constraint could be written.
     - medium
     - Probes are judged by outcome, and the bisection checks that its two ends differ.
     - Not built yet: sequential cells and constraints are not characterised.
   * - 8
     - The reduction bench printed one worst ratio over every cell and corner, so one rightly left-out cell failed the gate.
     - medium
     - One figure for each cell and corner; only cells in the written library are gated.
     - The reduction bench prints ``reduction_ratio_CELL`` once for each corner it runs at, and ``test_reduction_bench.py`` tests the bound, the worst pick and the slowest side state. Finding 23 later made every sampled cell's row binding, in the library or not, since the row judges the reducer: ``reduction_a221oi_1``, ``..._inv_1``, ``..._xnor3_1``, ``..._mux4_2`` and ``..._fa_2`` are binding at every corner.
   * - 9
     - The reduction bench and full characterisation needed far more transients than the budget allows.
     - high
     - Transient step from the input slew, 3 x 3 constraint tables, faults aimed at cheap rows, and a planned run count for each stage.
     - The characteriser prints its planned transients and ngspice processes for each cell, and ``.ci/run`` prints each stage's time. CI characterises only the sample that the rebuilt check names, and the other cells' groups are committed from ``make characterise-all``. The reduction bench runs every side state once, at the centre midpoint on the full extraction, and the slowest of each timing group and edge at the 9 midpoints (416 transients for mux4_2 at a corner, against 2304 for every state). Constraint tables are not built yet.
   * - 10
     - Judged against the kit's tables, the full RC extractions at tt had median errors of 10.9 to 17.8 percent.
     - high
     - The baseline is measured first from the full extraction, and cells that miss are left out and listed. The wider class bound was not taken, because the sign-off's reference limit can only be tightened.
     - The sign-off's reference check at every corner the kit ships, and ``reports/kit-agreement.md``, which gives each cell's median at each corner from the full extraction and from the reduced netlist, and the ladder of netlists from the kit schematic to the reduced netlist that splits the miss by cause. Cells that miss at a corner stand on ``signoff/pending`` with their figure.
   * - 11
     - The Liberty could sit 2 ps from the reduced netlist and that 2 ps from the extraction, so a short delay could be far off with every gate passing.
     - high
     - The sign-off's netlist is the full extraction, so its arcs check judges reduction and characterisation together.
     - ``netlist = "build/extracted/{cell}.spice"`` in ``signoff/cells.toml``. The arcs check judges every cell in each corner's written library. For ebufn_8 it simulates index_2 as Z's external load (finding 31), so the three-state bench (``benches/three_state.py``, rows ``three_state_ebufn_8`` and ``disable_ebufn_8``) judges its tables against the full extraction at index_2 less Z's capacitance, and the reduction row ``reduction_ebufn_8`` judges the reduced netlist against the full one.
   * - 12
     - The 100 x 100 mesh kept 3,018 super nodes, and each passivity pass needed 202 dense eigenproblems.
     - medium
     - Pure RC models are passive by construction, the least eigenvalue of the sparse Re Y is found by shift-invert, and meshes are ordered by nested dissection.
     - The element-sign test decides an RC model's passivity, and the report's Re Y sweep and every port-admittance error go through a sparse LU of the model (``admittance.eliminate``), and the floor's norm through a sparse singular value. A model of more than 1,000 super nodes takes its DC weights island by island (``admittance.IslandAdmittance``, ``test_model.py::test_island_admittance_equals_the_dense_schur_complement``). ``make mesh-benchmark`` (``benches/mesh_scale.py``) reduced ``rc_mesh_100x100`` to 4,961 super nodes in 53.9 s with a peak of 0.21 GB, SPEF, moments and the PRIMA comparison included, against 60 s and 2 GB. Meshes are not ordered by nested dissection; SuperLU's own column ordering serves.
   * - 13
     - An RC wire whose slowest island pole lies just above the limit loses every internal node and is 16 percent off at f_max.
     - high
     - The island and electrical-length rules give the starting set, and islands are promoted until the port-admittance error is under 1 percent, for RC and RLC networks alike.
     - Built for RC networks: ``test_supernodes.py::test_finer_cut_wire_meets_the_admittance_bound`` (100, 500 and 1000 segments under 1 percent), ``test_only_the_failing_wire_is_promoted``, ``test_promotion_stops_at_its_pass_count``, ``test_cluster_error_of_one_node_against_a_hand_calculation`` and ``test_cluster_lumping_is_the_models_own``. The RLC side comes with the stripline issues (``part:super-nodes``).
   * - 14
     - The round-off floor for E came from the conductance norm, so a stripline E with a negative eigenvalue of 0.1 pF counted as non-negative.
     - high
     - E has its own floor, -n eps ||C||_2, with C the nodal capacitance matrix.
     - ``test_passivity_fit.py::test_stripline_e_with_a_negative_tenth_picofarad_fails_where_a_conductance_floor_passes``: the paper's mesh at full order with E lowered to -0.1 pF fails, and that eigenvalue lies above the conductance floor -4.4e-12. ``test_e_just_past_its_own_floor`` takes the E floor from both sides. An indefinite E is repaired by enforcement on ``stripline_indefinite`` (E from -1.8e-15 to +6.1e-15 F, ``test_indefinite_e_is_caught_and_repaired_by_enforcement``).
   * - 15
     - A removal bound taken from clock-to-Q push-out lies on the captured side, so STA passes a release that captures one cycle early.
     - high
     - Removal is the latest release for which Q stays within 10 percent of its reset rail.
     - ``fewer_nodes/liberty/sequential.py`` judges a removal probe by Q staying within 10 percent of the swing of its low rail from the clock edge to the end of the window, and the bisection keeps the last release that did. ``test_flops.py::test_removal_is_placed_on_the_not_captured_side`` runs a hand-built outcome table where the push-out rule gives 150 ps and removal 250 ps. The sign-off's arcs check simulates dfrtp_1's removal at one grid point and 30 percent short of it in every library that holds it. sdfrtp_4 is not characterised yet and stands on ``signoff/pending``.
   * - 16
     - An arm dropped after the passivity test removed real conductance where enforcement left the least eigenvalue at zero, so the written netlist was active.
     - high
     - Arms are dropped before the test, and the sign-off rows come from the written netlist.
     - ``reduce.fit_inductive`` drops arms before ``passivity.test_fitted``. The nets rows ``least_eigenvalue_stripline_coarse`` and ``..._fine`` come from the written netlist assembled again from its own elements (-0.015 and -0.022 floors, against a limit of -1, in ``signoff run signoff/nets.toml`` at the head that added them), and ``rhp_poles_*`` from its own pencil (0 for every stripline case). ``test_passivity_fit.py::test_indefinite_e_is_caught_and_repaired_by_enforcement`` drops the arms of ``stripline_indefinite`` as the reduce stage does, and its realisation without enforcement has right-half-plane poles.
   * - 17
     - A one-port with a dip between two sweep samples passed a sampled test and sampled enforcement.
     - high
     - Crossings come from the half-size test matrix where D is positive definite, otherwise every local minimum is refined, and constraints sit at each violating interval's minimum.
     - ``test_passivity_fit.py::test_one_port_dip_between_samples_is_found_at_its_crossings``: the half-size test matrix gives crossings at 3.081 p and 3.245 p and the test fails with -0.182 uS at 3.162 p. ``test_one_port_with_a_capacitance_is_repaired_and_keeps_both_equalities``. Not met as written: the one-port with no capacitance cannot be repaired with both equalities kept (``test_one_port_without_capacitance_has_no_correction_that_keeps_both_equalities``, listed as ``miss:one-port-without-capacitance``). On the stripline cases the violations lay at sweep minima near the slow poles, and enforcement reaches the floor in 2 to 8 passes (``test_indefinite_e_is_caught_and_repaired_by_enforcement``).
   * - 18
     - The Foster realisation of the coarse stripline has more elements than the original.
     - medium
     - The count limit holds for RC networks only, and RLC counts are reported.
     - The invariants rows ``elements_*`` and ``nodes_*`` hold every cell's RC network to the extraction's counts. The stripline reports (``reports/stripline_coarse.md`` and ``reports/stripline_fine.md``) print the written counts beside the original's and bound neither: 59 elements to 644 on the paper's mesh, 611 to 303 on the fine one.
   * - 19
     - The models' default nrd and nrs added access resistance on top of Magic's extracted diffusion and contact resistance, so it was counted twice.
     - high
     - The extract stage writes nrd=0 nrs=0 on every device and keeps Magic's resistance.
     - ``test_devices.py::test_inv_1_on_resistance_is_channel_plus_extracted_resistors`` (within 2 percent of the channel with nrd=nrs=0 plus the extracted series resistors) and ``test_on_resistance_fails_where_access_resistance_is_counted_twice`` (13 and 16 percent off without the fix), the fault ``access_resistance_twice`` and the row ``device_parameters``.
   * - 20
     - Had only the characterised netlist carried nrd=0, the sign-off's own simulation of the extraction would have counted access resistance twice.
     - high
     - The rewrite happens in the extract stage, before ``build/extracted``, and the reducer keeps devices unchanged.
     - The row ``device_parameters``, which counts device lines without nrd=0 nrs=0, sa and sb in both the full and the reduced netlist of every cell, and ``test_reduce_cells.py``, which requires the reduced devices to equal the extracted ones.
   * - 21
     - Folding a small arm with a slow pole into d and e set a stripline's E to -123 nF.
     - high
     - Only arms with poles above ten times 2 pi f_max are folded; others are removed by solving the branch again.
     - ``test_rlc.py::test_small_slow_arm_is_solved_away_and_folding_it_fails``: an arm at -1e5 rad/s under 1e-6 of its branch is solved away with the error under 1 percent, and a copy that folds it is over 100 percent off. ``test_only_an_arm_above_ten_times_f_max_is_folded`` and ``test_arm_just_past_the_small_share_is_kept`` take each bound from both sides, and ``test_drop_that_would_pass_the_limit_is_undone``.
   * - 22
     - Measuring the promotion loop's error against the dense Y1 of the 100 x 100 mesh took 18 to 20 minutes a pass.
     - high
     - The error is computed island by island, and every failing island is promoted in one pass.
     - The error is computed cluster by cluster (eliminated nodes joined by resistors or coupling capacitors, by which the internal block is block diagonal), and every failing cluster is promoted in one pass. The mesh cases and their time and memory come with the interconnect issue (``part:cases-meshes``).
   * - 23
     - a221oi_1, left out for its kit median, also dropped out of the reduction gate.
     - medium
     - The reduction rows gate every sampled cell, in the library or not.
     - ``reduction_a221oi_1`` and ``reduction_inv_1`` in ``signoff/cells.toml`` are binding at every corner.
   * - 24
     - With the count rule as a fallback, a fine stripline written unreduced would let the enforcement fault pass unseen.
     - medium
     - No fallback for RLC networks; a case that cannot be realised stops with an error.
     - ``reduce_inductive`` has no count rule and no fallback; a network whose loop currents lack R or L (``test_rlc.py::test_branch_without_inductance_is_refused``) or whose fit misses at every order (``test_fit_that_misses_at_every_order_is_an_error``) stops with an error. The fault ``residue_sign_flipped`` runs on the written reduced model of ``stripline_coarse`` and fails ``admittance_error_pct_stripline_coarse``. The fault ``enforcement_skipped`` runs on the written reduced model of ``stripline_indefinite``, whose stated fit has an indefinite E, and fails ``rhp_poles_stripline_indefinite``.
   * - 25
     - Without sa and sb on the instance, every device ran at the models' reference length of diffusion, so the hvt pfet was too weak and the nfet too strong.
     - high
     - The extract stage measures sa and sb of every device on the kit's layout and writes them.
     - ``test_devices.py::test_a221oi_1_sa_sb_from_layout`` (all ten gates against the layout's coordinates, 0.26 to 1.1 um), the fault ``sa_sb_dropped`` and the row ``device_parameters``.
   * - 26
     - In 78 of the 202 gates of the eight cells the diffusion ends at different distances across the width, so neither a bounding box nor the nearest end gives sa and sb.
     - medium
     - sa and sb are the BSIM4 width-weighted values over strips cut at every diffusion vertex.
     - ``test_devices.py::test_sdfrtp_4_gate_of_three_diffusion_ends`` (0.659 and 0.577 um) and ``test_irregular_diffusion_by_the_width_weighted_rule``.
   * - 27
     - inv_1's layout distances (0.26 um) lie within 5 nm of the CDL's uniform 0.265 um, so it cannot show that layout values are the right ones.
     - medium
     - The choice rests on the physics of the layout and is written down, and the kit agreement report records what ebufn_8 shows.
     - The ebufn_8 rows of ``reports/kit-agreement.md`` and the reasons in the manual's section on extraction.
   * - 28
     - The plan gave the wrong reference distance and range, and sa=0.26u was scaled twice.
     - low
     - Text corrected, sa and sb checked against the diffusion's own extent and written in plain micrometres.
     - ``test_devices.py::test_sa_sb_past_the_diffusion_fail`` and ``test_reader_takes_sa_with_a_unit_suffix_as_metres``.
   * - 29
     - ext2spice numbers devices in its own order and the .ext file gives net names only, so identical parallel fingers could not be told apart.
     - low
     - Devices are matched through the .res.ext file, which carries the gate corner and the written terminal names.
     - ``test_devices.py::test_ebufn_8_identical_fingers_each_get_their_own_gate``, ``test_device_matching_no_line_fails`` and ``test_device_matching_two_lines_fails``.
   * - 30
     - ``abc -liberty`` failed on the five combinational cells of the tt library (status B), on the same with nand2_1 and with buf_1 alone, and mapped only with both buf_1 and nand2_1; the ss set had the same gap, and after ``dfflibmap`` ``equiv_simple`` stopped for want of a model of an asynchronous-reset flop.
     - high
     - buf_1 and nand2_1 join inv_1 and dfrtp_1 as mapping cells, characterised at every corner; the proof runs ``async2sync`` on both netlists; a library that cannot map is a listed miss naming the cells it lacks.
     - ``make mapping`` in CI on every written library (``fewer_nodes.mapping``, ``synth/map.tcl``, ``synth/prove.tcl``). ``test_mapping.py``: two gates mapped onto inv_1, buf_1 and nand2_1 and proven, with the area of two nand2_1 from the LEF; the misses of inv_1 alone, of inv_1 with nand2_1 and of buf_1 with nand2_1, each naming the cell it lacks with ABC's message; the proof failing on a copy with one cell swapped; the registered top left unmapped without a flip-flop.
   * - 31
     - OpenSTA counts Z's own capacitance in its net's load (12.14 fF for ebufn_8 driving inv_1), and the sign-off's arcs check puts index_2 on Z as the external load, so the plan's grid less Z's capacitance gave negative loads and a correct table read 26 percent fast in the check.
     - high
     - External loads run from 0.5 fF as for every cell, Z's capacitance is measured with the driver off, index_2 and max_capacitance are written as external load plus that capacitance, the failed sign-off items stand on ``signoff/pending`` as ``tool:`` rows with their figures, and an own three-state bench stands in.
     - ``test_three_state.py::test_opensta_counts_z_in_the_load_of_its_net`` (``report_dcalc`` gives Z's capacitance plus inv_1's rise and fall capacitance), ``test_z_capacitance_agrees_with_a_plain_deck`` and ``test_typical_limit_is_the_external_load``; the rows ``three_state_ebufn_8`` and ``disable_ebufn_8`` of ``signoff/cells.toml`` at every corner, one grid point and one between for every table.
   * - 32
     - A disable delay into a capacitor alone never completes, because only leakage moves Z, and the sign-off does not simulate three_state_disable.
     - medium
     - The disable deck has a 10 kohm resistor from Z to the other rail (doc/manual.rst, Three-state outputs), and the delay runs until Z has moved 10 percent of the supply.
     - ``test_three_state.py::test_disable_delays_agree_with_a_plain_deck_of_each_level`` against a hand-written ngspice run at both levels of A, ``test_disable_delay_fails_on_a_wrong_start_or_an_early_move``, and the row ``disable_ebufn_8``.
   * - 33
     - max_capacitance was the load for a 1.5 ns slew, but the load index comes from tt, so at ff that load lay past the last index and OpenSTA extrapolated between them with ``report_check_types -max_capacitance`` passing.
     - medium
     - max_capacitance is never more than the last load index.
     - ``test_liberty_maxcap.py::test_slew_at_the_last_load_under_the_limit_gives_the_last_load`` (a corner whose slowest slew at the last load is 1.4 ns gets the last load, one at 1.5001 ns a load inside the table), ``test_crossing_between_loads_by_hand`` and ``test_slowest_row_sets_the_limit_in_both_orders``. Every input carries ``max_transition`` at the last slew index, and the paths bench fails on any pin that ``report_check_types -max_slew -max_capacitance -violators`` lists (``test_paths.py::test_missing_or_garbled_sta_report_fails``).
   * - 34
     - An S-matrix error relative to each row's largest entry misses the stripline bench, whose output bridges the upper strip, and the written stripline_fine model was 0.81 percent in the admittance norm, 2.37 percent in that S error and 2.67 percent in the bench's response.
     - medium
     - Each S entry is held to 1 percent of its own size with a floor of 1 percent of its row's largest, and a case that states its bench's circuit also holds that response to 1 percent of its in-band peak.
     - Built: promotion and the fit order of an RLC network meet the worst of the port-admittance, scattering and bench-response errors (``fewer_nodes/reduction/reduce.py``, ``Sweep.rlc_error``), and enforcement weighs each branch's change against its own size, down to a hundredth of the largest branch, so that it does not undo the scattering bound. ``test_coupled_lines.py``: the scattering and bench figures by hand, ``test_rlc_error_is_the_worst_of_its_parts`` in every order, ``test_promotion_at_one_gigahertz_meets_the_terminated_errors``. ``test_passivity_fit.py``: ``test_enforcement_keeps_the_terminated_responses_of_the_indefinite_case`` (1.37 percent with the largest branch alone), ``test_branch_weight_is_its_own_size_down_to_the_floor`` just under and over the floor in both orders, and a point with no branch failing. The fault ``admittance_norm_alone`` of ``signoff/nets.toml``. ``stripline_fine`` now keeps 15 of 34 nodes and its bench response is within 0.57 percent (``reports/stripline_fine.md``); its transient with 350 ps edges is a binding row, 1.96 percent in ``signoff run signoff/nets.toml``, both in the run named in the fewer-nodes manual, Stripline cases.
   * - 35
     - A random draw of off-grid points found fa_2's CIN to COUT fall_transition at tt 1.02 times the bound at (687.8 ps, 21.696 fF), because a neighbouring node held the slew of another side state that was slowest there by 2.8 ps.
     - medium
     - Index points are added where neighbouring nodes hold different slowest states, and each table is read at fixed midpoints against ngspice, with a point added wherever one misses half the bound, for a fixed number of rounds and points.
     - ``test_liberty_refine.py``: the switch between two states in both orders, two states that tie within a tenth of the bound and two just past it, a midpoint just past and just under half the bound, a curvature along one index that adds points to that index only, a group that needs one more point than allowed, a step in the slowest state's slew that is left out after three rounds, and a missing or garbled state record. ``test_liberty_tables.py`` tests the bilinear lookup off the grid in both indices and in the last interval on a table whose corners all differ, and ``test_liberty_ngspice.py::test_midpoint_record_agrees_with_a_plain_deck_and_the_written_table`` compares a checked midpoint with a second simulation. fa_2's case is ``test_fa_2_cin_to_cout_step_at_the_drawn_point``. ``reports/grid-refinement.md`` gives the points added and the worst checked midpoint of every cell and corner.
   * - 36
     - Two coupled lossy lines (20 segments each) at 2 GHz stopped after 20 promotion passes at 2.85 percent with no model, where 1 and 4 GHz wrote one, and at 1 GHz the quiet line's far end was 38.7 percent off its own peak in a 50 ohm transient.
     - high
     - The loop is bounded by the number of internal nodes, and the RLC error of finding 34 is used.
     - The loop bound: ``test_coupled_lines.py::test_promotion_at_two_gigahertz_ends_with_a_model`` (more than 20 passes) and ``test_every_node_kept_reproduces_the_admittance_to_round_off``. The cases ``coupled_lines_1ghz``, ``_2ghz`` and ``_4ghz`` with their network and transient rows in ``signoff/nets.toml``, all binding; with the error of finding 34 the 1 GHz model keeps 29 of 42 nodes (``reports/coupled_lines_1ghz.md``) and its transient passes (0.84 percent in ``signoff run signoff/nets.toml``, both in the run named in the fewer-nodes manual, Stripline cases), while the quiet line's far end against its own peak stays a listed miss (``miss:coupled_lines_1ghz-quiet-far-end``). At 2 GHz every node is kept.
   * - 37
     - The plain Elmore bound on an island's slowest pole can only pass an island, and 577 of the 579 islands solved on a 20,000-segment tree failed, so it settled none of them; on an island with coupling inside it the bound is wrong (two nodes with a pole of 4.8e10 rad/s read 1e12).
     - high
     - A fail bound from the Rayleigh quotient of the Elmore vector, a pass bound from G^-1 \|C\| 1 with coupling inside the island counted by its absolute value, and the eigensolve only where neither decides.
     - ``test_supernodes_bounds.py::test_bounds_hold_the_slowest_pole_from_eigh`` on a random tree, a mesh with loops, two coupled wires and a coupled two-node island; ``test_elmore_bound_passes_a_coupled_island_that_the_new_bounds_do_not`` (4.8e10 rad/s against 1e12, left to the eigensolve and promoted); ``test_quotient_just_over_the_limit_fails_by_its_bound``, ``test_quotient_at_the_limit_leaves_the_island_to_the_eigensolve``, ``test_max_bound_reaching_the_limit_passes``, ``test_max_bound_just_short_of_the_limit_goes_to_the_eigensolve``, ``test_island_without_a_path_to_its_super_nodes_fails`` and ``test_capacitance_that_is_not_a_number_fails``. A comparison of the super nodes chosen by commit a514ccb and by commit 1051fd0, at the starting set and after promotion, found them equal on all 32 netlists of ``tests/cases`` (on the two scaling cases after promotion only), the 6 of ``tests/fixtures`` and the 10 cells of ``build/extracted``. On ``rc_tree_20k`` the fail bound settled 460 islands, the pass bound 3,505 and the eigensolve 106, over its four choices (doc/manual.rst, Scaling benchmark).
   * - 38
     - Recomputing only the islands that a pass changed gave 71 island-rule nodes on a 3,000-segment tree where the rule gives 18, and an exact memo hit once in 36 evaluations.
     - high
     - No cache of islands across passes; the bounds make most evaluations one sparse solve.
     - ``supernodes.choose`` finds the islands afresh on every pass. The comparison of finding 37 found the same super nodes as before on every case and cell.
   * - 39
     - A budget of a tenth of one full transient is set by the bench: the same tree's transient took 4.2 s or 44 s by its stop time and step, with the same delay.
     - high
     - Each scaling case states its benchmark transient in its header (stimulus, a 1 ps step and a largest step of a tenth of the period at f_max, and a stop time at which the last sink has settled within 1 percent), and the reduction and both transients run on one thread in the same run.
     - ``make benchmark`` (``benches/scale.py``), which stops with an error where a sink of the full run has not settled by the stated stop; ``test_interconnect_cases.py::test_large_case_states_its_benchmark``, ``test_benchmark_lines_missing_or_garbled_fail``, ``test_benchmark_transient_of_the_ladder`` and ``test_settling_of_one_rc_section_against_its_time_constant``. The figures are in doc/manual.rst, Scaling benchmark.
   * - 40
     - Even with a free island rule the tree's reduction kept 121 s, three times the budget, and ``cluster_matrices`` alone took 48 s, looping over every element of the network for each cluster.
     - high
     - Cluster matrices are cut from the network's sparse matrices.
     - ``test_supernodes.py::test_cluster_matrices_are_cut_from_the_network_matrices`` (equal to the stamps of every element that touches the cluster, with the network's element lists taken away) and the comparison of finding 37. ``make benchmark`` at commit 1051fd0 reduced ``rc_tree_20k`` in 65.0 s against a full transient of 1,721 s (ratio 26.5, budget met); ``rc_mesh_100x100`` took 116.0 s against 154.0 s (ratio 1.33) and stands on ``signoff/pending`` as ``miss:rc_mesh_100x100-reduction-budget``. Run side by side with commit a514ccb, the tree's reduction fell from 99.0 to 72.3 s and its ``supernodes.refine`` from 74.0 to 46.7 s (doc/manual.rst, Scaling benchmark).
   * - 41
     - A case without its ``* net`` line was taken for a cell's parasitics (no SPEF, no moments), one without ``* f_max`` fell back to 100 GHz, both without an error, and a missing ``* pin`` line was caught only after the reduction.
     - high
     - A netlist without devices is a case; its f_max line, and for an RC case its net and pin lines, are required and checked before the netlist is read.
     - ``test_reduce_header.py::test_case_with_a_missing_or_garbled_header_line_fails_at_once`` (the f_max, net and pin lines missing in turn, and garbled, each named by file and line within a second), ``test_failed_header_writes_nothing``, ``test_large_case_without_a_pin_line_fails_before_it_is_read`` (``rc_tree_20k``), ``test_cell_keeps_the_default_f_max`` and ``test_case_with_inductance_needs_no_net_or_pin_lines``. Every netlist of ``tests/cases`` reduces with its header.
   * - 44
     - CI on a clean clone pinned to 2 cores took 5,838 s against its 60 minutes, 2,880 s of it in the cells sign-off's spec benches; the tests ran on one core (1,096 s) and the sample's characterisation took 948 s.
     - high
     - Tests run with one worker a core, the flop rows' constraint searches start from the committed bound, and every stage has a budget. The screened side states and the search by Brent's method come with the characterisation speed.
     - ``.ci/run`` prints each stage's wall and CPU time; on 2 cores it took 4,290 s at commit 1c46c71 and 2,779 s at 2e9527e, with both sign-off runs in 1,867 s and the tests in 315 s (doc/manual.rst, CI and its budgets). The kit's models are read from the section's own include lines, about 0.4 s a process against 9 s for ``.lib`` (``test_kit.py::test_section_lines_give_the_results_of_lib``). A flop row probes the committed search's last interval first, and only a search that it does not bracket runs over 16 ps (``test_reduction_bench.py::test_full_extraction_is_probed_at_the_ends_of_the_reduced_interval``, ``test_reduced_bound_outside_the_committed_interval_is_searched_about_it``, ``test_only_the_search_that_disagrees_runs_again``; ``test_flops.py::test_lenient_search_marks_a_search_that_no_bracket_serves_and_goes_on``).
