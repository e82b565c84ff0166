Design review findings
======================

The design review of the fewer-nodes plan reported twelve findings. This table keeps, for each, the failing case, its severity, the fix, and the test or run that covers it in this project. A finding whose part is not built yet says so. Tests are named by file and function under ``tests/``; sign-off rows are named by their ``[[spec]]`` name in ``signoff/cells.toml``.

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
     - Built for RC models only: ``test_model.py::test_passive_ladder_passes_the_test`` and ``test_branch_with_negative_conductance_fails_the_test`` (a negative branch conductance, which is D of an RC branch). The pole-residue test with D, E and the sweep to ten times the fastest pole belongs to the fit, which is not built yet.
   * - 2
     - Eliminating a capacitive node between two super nodes gave a negative first moment, so RC nets needed R-L arms or negative capacitors and no SPEF could be written.
     - high
     - RC networks use equation 13 without poles: G_red is exact and the capacitance of eliminated nodes moves to super nodes by DC weights.
     - ``test_ladder.py::test_reduced_ladder_has_only_non_negative_elements``, ``test_model.py::test_rc_tree_reduces_to_non_negative_elements`` and the invariants rows (``dc_conductance_*``, ``grounded_capacitance_*``) for all eight cells. SPEF output is not built yet.
   * - 3
     - The RC distance rule summed R_b C_b, which falls as a wire is cut finer, so a 1000-segment wire promoted no node.
     - high
     - A node is promoted until the slowest pole of every eliminated island lies above 10 x 2 pi f_max.
     - ``test_supernodes.py::test_finer_cut_wire_gets_the_same_super_nodes`` (same super nodes at 100, 500 and 1000 segments). The admittance bound of 1 percent is not met: ``test_finer_cut_wire_meets_the_admittance_bound`` measures 4.7 to 9.4 percent at f_max and stands as ``miss:wire-admittance-error`` on ``signoff/pending``.
   * - 4
     - With every device terminal kept and pole arms on each branch, a221oi_1 grew from 140 to about 600 elements.
     - high
     - RC models carry no pole arms, the fill rule counts written elements, and counts are held to the extraction's.
     - The invariants bench prints both counts for every cell, and the rows ``elements_*`` and ``nodes_*`` bound their ratios to the extraction's at 1. ``test_supernodes.py`` tests the fill rule on either side of its limit.
   * - 5
     - Per-cell Liberty files with copied headers named one library, and OpenSTA warned on a path through two cells.
     - medium
     - One library for each corner, fewer_nodes__CORNER, merged from committed cell groups.
     - ``test_liberty_library.py::test_merged_library_reads_in_opensta_and_yosys_without_warning`` and the sign-off's liberty check. The paths bench is not built yet.
   * - 6
     - The paper-sized stripline mesh resonates inside its band and its RL pencil had repeated poles, so no netlist was written.
     - high
     - f_max is set for each case, a fine stripline mesh, repeated poles merged, m no larger than the number of distinct poles.
     - Not built yet: the stripline cases and the fit come with the stripline issue.
   * - 7
     - A setup probe after the capture window left Q still, and a failed measure was taken as an error, so no constraint could be written.
     - medium
     - Probes are judged by outcome, and the bisection checks that its two ends differ.
     - Not built yet: sequential cells and constraints are not characterised.
   * - 8
     - The reduction bench printed one worst ratio over every cell and corner, so one rightly left-out cell failed the gate.
     - medium
     - One figure for each cell and corner; only cells in the written library are gated.
     - The reduction bench prints ``reduction_ratio_CELL`` once for each corner it runs at, and ``test_reduction_bench.py`` tests the bound and the worst pick. Both characterised cells are left out of the library, so their rows ``reduction_a221oi_1`` and ``reduction_inv_1`` are printed and gate nothing.
   * - 9
     - The reduction bench and full characterisation needed far more transients than the budget allows.
     - high
     - Transient step from the input slew, 3 x 3 constraint tables, faults aimed at cheap rows, and a planned run count for each stage.
     - The characteriser prints its planned transients and ngspice processes for each cell, and ``.ci/run`` prints each stage's time. Constraint tables are not built yet.
   * - 10
     - Judged against the kit's tables, the full RC extractions at tt had median errors of 10.9 to 17.8 percent.
     - high
     - The baseline is measured first from the full extraction, and cells that miss are left out and listed. The wider class bound was not taken, because the sign-off's reference limit can only be tightened.
     - ``make baseline`` and the report in ``reports/kit-baseline.md``, at tt only so far. The ss and ff corners are not characterised yet.
   * - 11
     - The Liberty could sit 2 ps from the reduced netlist and that 2 ps from the extraction, so a short delay could be far off with every gate passing.
     - high
     - The sign-off's netlist is the full extraction, so its arcs check judges reduction and characterisation together.
     - ``netlist = "build/extracted/{cell}.spice"`` in ``signoff/cells.toml``. The arcs check judges every cell in the written library, which is empty at tt while both cells miss the kit median.
   * - 12
     - The 100 x 100 mesh kept 3,018 super nodes, and each passivity pass needed 202 dense eigenproblems.
     - medium
     - Pure RC models are passive by construction, the least eigenvalue of the sparse Re Y is found by shift-invert, and meshes are ordered by nested dissection.
     - Not built yet: the mesh cases come with the interconnect issue. The element-sign test is built, and the sweep is dense, which serves cells only.
