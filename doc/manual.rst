fewer-nodes manual
==================

fewer-nodes reduces the RC networks that Magic extracts from sky130_fd_sc_hd layouts with the super node algorithm (On Passivity of the Super Node Algorithm, section III), writes each reduced network as an ngspice subcircuit with the cell's devices unchanged, and characterises the cells with their reduced parasitics into one Liberty library for each corner. The sign-off command ``signoff`` judges that Liberty against fresh ngspice runs of the full extraction and against the kit's own tables.

Flow
----

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - reads
     - writes
   * - extract
     - ``extract/extract.sh CELL...``
     - kit layout (.mag), kit CDL
     - ``build/extracted/CELL.spice`` with nrd, nrs, sa and sb on every device, ``build/extracted-c/CELL.spice``, ``build/lvs/CELL.out``
   * - reduce
     - ``fewer-nodes reduce NETLIST...``
     - an extracted netlist (f_max 100 GHz unless ``--f-max`` is given) or a case file, which states its f_max
     - ``build/reduced/CELL.spice``, ``build/reports/CELL.json``, ``.md`` and ``.png``
   * - characterise
     - ``fewer-nodes characterise CELL --netlist N --corner C --out DIR``
     - a cell netlist, the kit's Liberty header of the corner
     - ``DIR/CELL.lib`` (the cell group) and ``DIR/CELL.json`` (every side state's raw figures)
   * - library
     - ``fewer-nodes library --corner C --out FILE GROUP...``
     - cell groups
     - ``build/lib/fewer_nodes__CORNER.lib``

The Makefile drives these stages. ``make`` extracts and reduces the ten planned cells, characterises the library cells of the sample (a221oi_1 and inv_1) at each corner into ``build/cells`` and merges the committed groups of ``lib/CORNER`` into each corner's library. ``make commit-lib`` copies those fresh groups into ``lib/``. ``make striplines`` and ``make interconnect`` reduce the stripline and RC cases of ``tests/cases`` at the f_max each states, ``make benchmark`` times the two scaling cases against their own transients (Interconnect cases, Scaling benchmark), and ``make commit-reports`` copies the sample's and the cases' reduction reports into ``reports/``.

Layout
------

The package ``fewer_nodes`` is split by stage, and a folder imports only from the folders below it in the table, which ``tests/test_layout.py`` holds every module to. ``fewer_nodes/cli.py`` is the ``fewer-nodes`` command.

.. list-table::
   :header-rows: 1

   * - folder
     - content
     - imports
   * - ``spice/``
     - the netlist reader, the ngspice runner, a case's stated bench and its playback, and their errors
     - nothing of the package
   * - ``reduction/``
     - network, super nodes, admittance, model, fit, passivity, enforcement, Foster realisation, PRIMA, moments, terminated responses, the reduce stage, SPEF and the reduction report
     - ``spice/``
   * - ``extraction/``
     - device parameters (access resistance, sa and sb), coupling, the table of kits
     - ``spice/``
   * - ``liberty/``
     - characteriser, deck templates, refinement, flip-flops, writer, library
     - ``spice/``, ``reduction/``, ``extraction/``
   * - ``timing/``
     - timed paths, the OpenSTA helpers, mapping
     - any
   * - ``studies/``
     - kit agreement (the ladder, ebufn_8's sa and sb, the model sets and the medians they share), on-resistance, histograms
     - any

Extraction
----------

``extract/extract.tcl`` runs Magic 8.3 with the kit's magicrc on the cell's .mag. It extracts with ``extresist`` and writes coupling capacitors of every size (``cthresh 0``), in the kit's port order, which the script takes from the CDL. Magic writes w, l, pd and ps in micrometres and ad and as in square micrometres, which is the kit's scale, so the netlist runs as it is with the combined models. The reader still rewrites a length with an SI suffix (the ``ngspice(si)`` extraction style) to that scale.

``extresist`` adds every coupling capacitor of a net to the net's own capacitance and spreads that sum over the net's resistor nodes as capacitance to the substrate, while ``ext2spice`` still writes the coupling capacitors whose nodes survive, so that coupling is counted twice (Magic issue 550). ``fewer_nodes.extraction.coupling`` removes the written coupling of each net from that net's substrate capacitance, in proportion to each node's share. After the correction the per-net capacitance of inv_1 equals Magic's capacitance-only extraction within 1e-3 (``tests/test_coupling.py``). Coupling to a net whose node ``extresist`` removed stays as substrate capacitance.

Device parameters
~~~~~~~~~~~~~~~~~

The kit's device subcircuits take two sets of parameters from the instance that Magic does not write, so ``fewer_nodes.extraction.devices`` adds them to every device line before ``build/extracted/CELL.spice`` is written. The characteriser, the benches and the sign-off all simulate that file, and the reducer writes the devices back unchanged.

.. list-table::
   :header-rows: 1

   * - parameter
     - written
     - reason
   * - nrd, nrs
     - 0
     - The models default to 0.14/w squares of source and drain resistance with a sheet resistance set from w, about 259 ohm on each side of a 1 um hvt pfet. Magic's extraction already holds the diffusion and diffusion-contact resistance between every terminal and its net, for that terminal's own contacts and diffusion shape, so the models must add none.
   * - sa, sb
     - measured on the layout, in micrometres
     - The BSIM4 cards carry length-of-diffusion stress parameters referred to saref and sbref of 1.1 um or more, which act only where the instance gives sa and sb. Without them every device runs at the reference distance, and the layouts run from 0.25 to 7 um.

sa and sb are the BSIM4 width-weighted values for irregular diffusion. The gate is cut into strips at every vertex of its diffusion across the width, each strip is measured along the channel from the gate edge to the end of its diffusion, across other gates of the same diffusion, and the strips are combined by 1/(SA + L/2) = sum of (w_i/W)/(sa_i + L/2), and likewise for SB. SA lies on the side of the smaller coordinate along the channel. In 78 of the 202 gates of the eight cells the diffusion ends at different distances across the width. They are written in plain micrometres, the unit of w and l under the kit's ``scale=1e-6``, because a ``u`` suffix would be scaled twice, and the reader takes a length with a suffix as metres.

Each device is matched to its gate through Magic's ``.res.ext`` file, whose device lines carry the gate's lower-left corner and the same terminal names (``A.t3``) as the written netlist. The ``.ext`` file gives only net names, which cannot tell identical parallel fingers apart. The gate is read from the cell's ``.mag`` file. The stage stops with an error where a device matches no device line or more than one, where its corner lies in no gate, where the matched gate's width and length are not the device's w and l, where a gate is not a rectangle, or where sa or sb reaches past the diffusion that holds the gate.

The kit's CDL gives every device sa = sb = 0.265 um. The layout's values are written because they are the physics of the layout. inv_1's layout distances (0.26 um) lie within 5 nm of the CDL's. ebufn_8's fingers are where the two differ, and the kit agreement report gives both.

``extract/lvs.tcl`` compares a netlist without parasitics with the kit's CDL in netgen, with the kit's setup file. netgen exits 0 on a mismatch, so ``extract.sh`` reads the report's final result and stops the flow unless the circuits match uniquely.

Reduction
---------

The reader takes R, C, L and K elements as the network and every X or M card as a device whose terminals become ports. A capacitor may be negative, because ``extresist`` writes a few small negative capacitors (ebufn_8 has one of -0.018 fF). A resistor or inductor of zero or negative value (the nets bench reads a written fitted model, which may hold negative resistors, with that check off), an unknown element, a control card, a node name that cannot be parsed and a missing ``.ends`` are errors that name the line, and nothing is written.

A netlist without devices (no X or M card) is a case. Its header must state f_max in a ``* f_max = VALUE Hz`` line and, where it has no inductor, name its nets and pins in ``* net`` and ``* pin`` lines, because its SPEF needs them. The header is read and checked before the netlist itself, so a missing or garbled line stops the reduction before anything is assembled, with the file and line, and nothing is written. ``--f-max`` overrides a case's stated value but does not excuse the line. A netlist with devices is a cell's parasitics and takes an f_max of 100 GHz unless ``--f-max`` gives another.

The network is assembled as in section II of the paper, with R, L, C and the incidence P as scipy sparse matrices. The datum is node 0 where the netlist has one, else VNB, because Magic returns substrate capacitance to VNB. Every part of the network must have a resistive or inductive path to a port or the datum. In a network with inductance, a node that joins only two R or L elements, and is no port, touches no capacitor and no device, is not a node of the network. The series chain through it is one branch whose resistance is the sum of its resistors and whose inductance, mutual terms included, is that of its inductors carrying one current. A case written with a resistor and an inductor for each segment therefore has the paper's nodes and branches.

Super nodes
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - reason
     - rule
   * - port
     - every subcircuit pin and every device terminal
   * - datum net
     - every node with a resistive path to the datum, because its capacitance cannot be moved with non-negative elements and exact port sums
   * - island rule
     - an island of eliminated nodes (joined by resistors) whose slowest pole, with its super nodes grounded, lies below 10 x 2 pi f_max has its node of largest Elmore time constant promoted, until every island passes
   * - admittance error
     - while the port-admittance error of the model exceeds 1 percent at any of the report's frequencies from f_max/1e3 to f_max, every cluster of eliminated nodes whose own term misses 1 percent (or the worst cluster, where none does on its own) has its node of largest Elmore time constant promoted, at most 20 passes
   * - fill rule
     - in minimum-degree order, a node whose elimination would add more written resistors and capacitors than it removes is kept (networks without inductance)
   * - electrical length
     - with inductance, the node farthest from every super node in electrical length, the sum of sqrt(L_b C_b) along the shortest path, is promoted while that length exceeds a tenth of the period at f_max; C_b is the mean total capacitance of the branch's ends off the datum

f_max is 100 GHz for cell parasitics. The island rule depends on time constants and not on how finely a wire is cut, and gives only the starting set. An island at its pole limit has omega R C near 1 at f_max, so a uniform wire there is about 16 percent off and the promotion loop is the normal path for interconnect. A cluster is a set of eliminated nodes joined by resistors or coupling capacitors, so the internal block is block diagonal by cluster and each cluster's term, the exact Schur complement against G_red plus the lumped capacitance, is measured on its own small matrices. A network that still misses after the last pass stops with its error, and nothing is written. The ten cells meet the bound at the starting set.

An island's slowest pole is bounded before it is computed. One sparse solve gives the island's Elmore time constants, tau = G^-1 C 1 with its super nodes grounded. Since G tau = C 1, the Rayleigh quotient of tau is tau^T C 1 / tau^T C tau, and the slowest pole lies at or below it, so the island fails where the quotient lies below the limit. With the super nodes grounded G^-1 is non-negative, so no eigenvalue of G^-1 C exceeds the largest entry of G^-1 \|C\| 1, and the island passes where 1 / max(G^-1 \|C\| 1) reaches the limit. \|C\| counts coupling between two nodes of the island by its absolute value, which keeps the bound valid and costs a second solve only where such coupling exists. The eigensolve (dense up to 400 nodes, shift-invert ``eigsh`` above) runs only where neither bound decides. Both bounds decide as the eigensolve would, so the super nodes are the same. The plain Elmore bound, 1 / max(tau), is not used, because it can only pass an island and it passes wrongly where coupling lies inside one (a two-node island whose pole is 4.8e10 rad/s reads 1e12 in ``tests/test_supernodes_bounds.py``). Islands are found afresh on every pass and are not cached (Design review findings, row 38). The reduce report counts the islands that each bound and the eigensolve settled, summed over the passes.

Each cluster's G and C are cut from the cluster's columns of the network's sparse matrices, so their cost grows with the cluster and not with the network.

With inductance the same loop runs on Y3 = Y_RL + s Y_C. Mutual inductance joins every branch, so the islands (eliminated nodes joined by branches or coupling capacitors) only say where to look. Each island's term is measured on the branches and capacitors that touch it, with the mutual terms among those branches, and the node of the island farthest in electrical length is promoted. The pass's verdict is always the error of the whole model at the ports. The fill rule does not apply, because Y_RL is dense.

Model and realisation
~~~~~~~~~~~~~~~~~~~~~

Y1(s), Y1(0) and Y1'(0) are the Schur complement of equation 10, from a sparse LU factorisation of the internal block. Without inductance the model is G_red = Y1(0), exact, and a lumped capacitance. Each capacitor moves to the super nodes in proportion to the product of the DC weights of its two ends. A share to the datum becomes grounded capacitance and a share between two super nodes becomes coupling capacitance. A coupling share under 1e-3 of its net pair's total joins that pair's largest share. Each port therefore keeps its exact DC conductance and its exact total grounded capacitance, each pair of nets its exact coupling, and every element is non-negative. A lumped capacitance that comes out negative is an error.

The realisation writes one resistor for each non-zero branch conductance and one capacitor for each non-zero capacitance, with the devices unchanged and the ports in the original order. The passivity test of such a model is the sign of every element. The least eigenvalue of Re Y at the ports, from f_max/10^6 to 10 f_max with DC and f_max, goes into the report, against the round-off floor -n eps ||G||_2.

The report gives element and node counts before and after, the super nodes by reason, a lower bound on the slowest pole of the eliminated islands with the islands settled by each bound and by the eigensolve, the passivity verdict, the model's largest error against Y1 in DC conductance and grounded capacitance, and the port-admittance error from f_max/1e3 to f_max, which is also plotted.

Networks with inductance
~~~~~~~~~~~~~~~~~~~~~~~~

Y_RL has the pole-residue form of equation 14. Psi spans the null space of P_N'^T, the poles are the eigenvalues of -A x = lambda B x with A = Psi^T R Psi and B = Psi^T L Psi (scipy.linalg.eigh, so they are real and negative), and H_i = v_i v_i^T with v_i = P_N^T Psi x_i. A and B must be positive definite, so every loop of branch currents needs resistance and inductance, and a network where they are not stops with an error. Y_C is the lumped capacitance of the RC model.

Each branch of Y3 (equations 16 and 17) is fitted to y(s) = d + s e + sum of c_l/(s - lambda_l), with poles common to the network. Poles within 1e-9 of each other are merged. For order m the slowest ceil(m/2) and the fastest floor(m/2) distinct poles are kept, and the branch is solved by least squares at m+1 points on the negative real axis under two equalities, y(0) equal to Y3's DC branch value and y'(0) equal to its first moment. One point lies at a hundredth of the slowest pole, and m lie log-spaced from twice the fastest kept pole to 2 pi f_max. The DC end is already held by the equalities, and on the real axis one point cannot tell d from s e, so the points go where the branch rises to f_max. Each point is weighted by the inverse of the largest branch value there, one weight for all branches, so every branch is solved by the same linear map. A mode that Y_RL takes to zero at every frequency, the common mode of a strip with no R-L path to the datum, therefore stays out of every fitted residue as it is out of the data, up to the accuracy of the solve (1.3e-7 of the largest residue on ``stripline_indefinite``). With a weight of each branch's own, the paper's mesh fitted at m = 5 had 6 percent of its residues on those modes, and Re Y went negative near the slow poles by more than enforcement could follow. m starts at 2 and rises one step at a time, to 8 or the number of distinct poles, until the port-admittance error of the fit is under 1 percent at every report frequency. A network that misses at every order stops with each order's error, and nothing is written. A case file may state one fit instead of the order loop, in a line ``* fit = 6 poles at 31652 ... rad/s`` with the m + 1 match points as magnitudes on the negative real axis, and that fit alone is tried under the same limit. A residue under 1e-13 of the network's largest is round-off, and it becomes an exact zero after the fit and after every enforcement pass, with its branch's equalities closed again. Written as an arm it was a resistor of some tera-ohms on a fraction of an attofarad, and such arms gave the pencil of the written ``stripline_indefinite`` a right-half-plane eigenvalue of 1.3e10 rad/s that changed from run to run.

An arm whose admittance stays under 1e-3 of its branch's at every report frequency is then dropped. If its pole lies above 10 x 2 pi f_max, its DC value and first moment are folded into d and e. Otherwise the branch is solved again without that pole, under the same equalities, because the folded replacement c/sigma - s c/sigma^2 of a slow arm swings e far beyond the branch (the unit test's arm at -1e5 rad/s, under 1e-6 of its branch, moves e by 5 pF against a 1 pF branch when folded). The error is measured after every drop, and a drop that would take it over 1 percent is undone.

Each branch is written in Foster form (equation 19). A residue c > 0 gives a series R-L arm with R = sigma/c and L = 1/c. A residue c < 0 gives a series R-C arm with R = sigma/|c| and C = |c|/sigma^2, whose conductance at high frequency, |c|/sigma, is taken off d. d and e are written as a resistor and a capacitor where they exceed 1e-12 of the network's largest DC branch value and first moment, so they may be negative. Every arm adds a node, and every pair of super nodes has a branch, so the counts are reported beside the original's and are not a limit. The report adds the fit's order, poles, match points and the error at each order tried, and the arms dropped, folded or kept.

Passivity of a fitted model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each order that meets the admittance limit, the small arms are dropped first, so that the test and enforcement see exactly the model that is written. The test takes Y(s) = D + s E + sum of C_l/(s - lambda_l) with D, E and C_l the nodal forms of the branch values (On Passivity of the Super Node Algorithm, section V).

.. list-table::
   :header-rows: 1

   * - condition
     - how it is tested
   * - no pole in the right half plane, finite values
     - every lambda_l negative, and every value of the model finite
   * - D and E non-negative
     - eigenvalues of D down to -n eps ||G||_2, of E down to -n eps ||C||_2, with G the super nodes' DC conductance Y1(0) and C the lumped capacitance Y_C
   * - Re Y(j omega) non-negative
     - where D clears its floor's size, the frequencies at which an eigenvalue of Re Y crosses zero are the square roots of the real positive eigenvalues of the half-size test matrix S = A (B D^-1 C - A), with A = diag(lambda_l I), B = [I ... I] and C = [C_1 ... C_m], and each interval between them is searched for its minimum; otherwise every local minimum of the least eigenvalue over 200 points from f_max/10^6 to ten times the fastest pole (never short of f_max) is refined by a golden-section search of 40 steps in log frequency; DC and f_max are taken too, against the floor of D

A model that fails is corrected by the linearised least-squares method of Gustavsen and Semlyen (section VI). The poles stay fixed. The unknowns are the changes of d, e and the residues of every branch, in the null space of that branch's two equalities, so that each port keeps its exact DC conductance and total grounded capacitance. The objective is the squared change of every branch admittance over the 200 sweep points, each branch's change at a point weighed against that branch's own size there, or against a hundredth of the largest branch there where it is smaller, so its Hessian is block diagonal by branch. This is the scale on which the scattering error holds each entry. Weighed against the largest branch alone, as the fit weighs its match points, enforcement of ``stripline_indefinite`` moved its small coupling branches by a large share of themselves and took the scattering error from 0.82 to 1.37 percent; weighed against each branch's own size it stays under 1 percent (``test_passivity_fit.py::test_enforcement_keeps_the_terminated_responses_of_the_indefinite_case``).

The constraints are of three kinds.

.. list-table::
   :header-rows: 1

   * - quantity
     - constraint
   * - every residue on the common modes (the null space of Y1(0) within its floor)
     - its change takes it to zero, so that round-off of the fit and a branch solved again for a dropped arm are cleared
   * - D and E, from the first pass
     - every eigenvalue of their Schur complement on the other modes must reach a level, and the change of that complement is held diagonal in its own eigenvectors, so that each eigenvalue moves by exactly its row, since D and E are linear in the unknowns
   * - Re Y at each point where the test found a violation, in every later pass
     - every eigenvalue of its complement on the other modes must reach a level

A violated eigenvalue must rise above zero by half its depth and at least ten floors, and every other may fall to ten floors above zero and no lower than it is. The equalities are eliminated through their least-norm solution and an orthonormal basis of their null space, and the step is the least-distance point of the inequalities in that basis, found through its dual by non-negative least squares (Lawson and Hanson). It is halved, at most ten times, until the worst violation in units of its floor falls. A dual with no solution, or a model that still fails after 20 passes, is not passive at that order, and the loop goes on to the next order. Without the common-mode rows a strip's common-mode eigenvalue, which is zero at every frequency, was pushed below the floor by each step, and the paper's mesh at m = 5 to 7 was still 1e-5 to 1e-7 S short after 20 passes. Without the diagonal rows D crept from one pass to the next through the eigenvalues that its own step moved.

The last order is the number of distinct poles, where the fit is the model itself (the merged residues of equation 14, d = 0 and e = Y_C), which is passive because every H_i is semidefinite and Y_C has non-negative elements. There a residue under 1e-13 of the largest is an exact zero, since it is round-off where the model has none (a floating strip's path to the datum). Where the fit with its small arms dropped fails the test but the fit without the drops passes, the drops are undone, because solving a branch again by least squares can leave an exact fit short of passive. A network with no passive order stops with each order's outcome, and nothing is written.

The report gives, for each order tried, its error, the least eigenvalue the test found, and the enforcement's passes, time and result.

.. list-table:: Passivity of the stripline cases (one run of ``make striplines -j3`` and ``signoff run signoff/nets.toml`` in a fresh clone and .venv (NumPy 2.4.6, SciPy 1.17.1) of the code committed as e8f4d7d, in ``reports/stripline_*.md``)
   :header-rows: 1

   * - case
     - order written
     - before enforcement (Re Y, D, E)
     - after
     - passes, time
     - admittance and scattering error after
   * - stripline_coarse
     - 5 of 8 (m = 4 missed at 1.6 percent)
     - -5.8e-11 S, -9.7e-9 S, +1.8e-13 F
     - -7.5e-13 S, -5.9e-14 S, +1.8e-13 F, against floors of -4.4e-12 S and -1.1e-27 F
     - 1, 1.2 s
     - 0.02 and 0.16 percent
   * - stripline_fine
     - 6 of 13 (m = 5 met 1 percent, but enforcement took the worst of the three errors to 4.3 percent)
     - -5.8e-8 S, -3.2e-6 S, +1.0e-13 F
     - -1.2e-12 S, -3.3e-13 S, +2.6e-14 F
     - 10, 18.3 s (and 14, 40.1 s at m = 5)
     - 0.29 and 0.73 percent
   * - stripline_indefinite
     - 6 of 8, stated
     - -2.4e-4 S, -2.6e-4 S, -1.4e-14 F
     - -6.8e-13 S, +1.1e-20 S, +6.7e-15 F
     - 2, 1.3 s
     - 0.38 and 0.84 percent

No crossings were found on these fits, because D is singular wherever a strip floats, so the sweep path ran. The paper reports 1.06 s for enforcement on 100 samples; most of the time here goes on the test after each pass.

``stripline_indefinite`` is the paper's mesh at an f_max of 2 GHz, where it keeps every node, with a stated fit of six poles chosen by its pole count and match points so that its E has a negative eigenvalue (-14 fF). Written without enforcement, its netlist has two right-half-plane poles (1.4e10 and 1.0e13 1/s) and ngspice stops the transient with a time step too small. The fault ``enforcement_skipped`` of ``signoff/nets.toml`` is caught by the pole row. Its network rows and its transient run as two benches, since a simulation that fails voids every row of its bench, and a voided row is an error to the sign-off rather than a failure. Its stimulus has 250 ps edges, stated in the case file, so that the edge's knee lies near f_max. With the paper's 1 ps edges it fails the 2 percent row (3.63 percent of the 179 mV full peak in the run of the table above, listed on ``signoff/pending``). Most of that edge's spectrum lies far above the case's 2 GHz band.

Characterisation
----------------

The characteriser runs the deck templates in ``fewer_nodes/liberty/decks`` in ngspice 45 with the kit's combined models, one folder and one thread for each run, many points to a process through a ``.control`` loop that alters each input's PWL source and the load. Thresholds, slew derate, units and operating conditions are read from the header of the kit's Liberty of the same corner.

.. list-table::
   :header-rows: 1

   * - item
     - definition
   * - slews
     - 7, geometric from 10 ps to 1.5 ns, the 20 to 80 percent time of a straight ramp, and the points that refinement adds
   * - loads
     - 7, geometric from 0.5 fF to the cell's maximum capacitance, and the points that refinement adds
   * - load index top
     - the load at which the slowest arc's output slew reaches 1.5 ns at the typical corner, with a 1.5 ns input slew, found by a secant search of at most 8 rounds, and taken by the other corners from the typical group
   * - ``max_capacitance`` of an output
     - at the typical corner the load index top; at the other corners the least load at which any timing group's transition at the 1.5 ns slew reaches 1.5 ns, read linearly between the group's loads, and the last load where none reaches it (at ff_n40C_1v95 that load would lie up to 1.25 times past the table)
   * - ``max_transition`` of an input
     - the last slew index, 1.5 ns
   * - delay and slew
     - at every point, the slowest of all sensitising side states, with the slew from that same state
   * - pin capacitance
     - input charge over the input ramp divided by the swing, rise and fall apart, at the middle slew and the least load
   * - three-state output capacitance
     - charge over swing with the driver off, the mean of both edges, in the output's index_2 and ``max_capacitance``

Each deck takes the models of its corner from the lines of the kit's library section (``.lib`` of ``libs.tech/combined/sky130.lib.spice`` at the corner's process), with every include made absolute, as the sign-off's own header does. One inv_1 delay deck of 18 points, run both ways one after the other on one core of this machine, took 0.44 s with those lines and 9.46 s with ``.lib``, nearly all of it in reading the library, and gave the same figures at every point; ``tests/test_kit.py`` holds the two to the same figure on inv_1.

A measurement that fails stops the cell with an error that names the cell, arc, side state, corner and point. The loads of the ss and ff corners come from the typical corner's group (``--max-cap-from``). OpenSTA's ``report_check_types -max_slew -max_capacitance`` then names every pin of a design that leaves the tables, where OpenSTA would otherwise extrapolate them without a word.

Beside each group the characteriser writes ``CELL.states.json``, the slowest side state at every node of each delay table, because a table without ``when`` cannot say which state it holds and ``set_case_analysis`` cannot choose another table. ``make commit-lib`` commits it with the group.

The arcs come from each output's function. For every input the function depends on, each assignment of the other inputs is a sensitising side state where changing that input changes the output, and its sense is positive where the output follows the input. An input with states of one sense gets one timing group. An input with states of both senses (every input of xnor3_1, S0 and S1 of mux4_2, every input to SUM of fa_2) gets a positive_unate and a negative_unate group for the same related pin, each with a ``when`` that lists its own states. The characteriser prints the count of groups and side states for each cell.

.. list-table:: Arcs of the characterised cells
   :header-rows: 1

   * - cell
     - timing groups
     - side states
     - cases with both input edges
   * - inv_1
     - 1
     - 1
     - 2
   * - a221oi_1
     - 5, negative unate
     - 21
     - 42
   * - xnor3_1
     - 6, A, B and C in both senses
     - 12
     - 24
   * - mux4_2
     - 8, A0 to A3 positive unate, S0 and S1 in both senses
     - 64
     - 128
   * - fa_2
     - 9, A, B and CIN positive unate to COUT and in both senses to SUM
     - 18
     - 36
   * - buf_1
     - 1
     - 1
     - 2
   * - nand2_1
     - 2, negative unate
     - 2
     - 4
   * - ebufn_8
     - 3, A to Z positive unate with TE_B low, TE_B to Z three_state_enable and three_state_disable
     - 5
     - 6
   * - dfrtp_1
     - 3, CLK to Q rising_edge, RESET_B to Q clear with the clock low and with it high (each with its when)
     - 4 stored states
     - 4, and 72 constraint searches
   * - sdfrtp_4
     - 3, as dfrtp_1, CLK to Q over the eight states of D, SCD and SCE
     - 10 stored states
     - 10, and 180 constraint searches (D and SCD in one side state each, SCE in two)

Three-state outputs
~~~~~~~~~~~~~~~~~~~

A three-state output carries ``three_state`` (Z of ebufn_8 is off while TE_B is high) and a ``capacitance`` of its own, measured with the driver off as charge over swing. The output is driven through a 1 ohm switch by a ramp at the middle slew, with TE_B high and A low, and the capacitance is the mean of both edges. OpenSTA counts this capacitance in the load of the output's net, as the kit's own Z tables do, so every index_2 of a three-state output and its ``max_capacitance`` hold the external load plus that capacitance. The simulated loads run from 0.5 fF like every other output's, and ``CELL.json`` records both.

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type
     - start
     - delay and slew
   * - A to Z
     - combinational, positive_unate
     - TE_B low
     - as for any output
   * - TE_B falling to Z
     - three_state_enable, negative_unate
     - Z held at the other rail by the switch until 10 to 15 ps, before the TE_B ramp starts at 20 ps
     - cell_rise and rise_transition with A high, cell_fall and fall_transition with A low
   * - TE_B rising to Z
     - three_state_disable, positive_unate
     - Z driven by the cell against a 10 kohm resistor to the other rail
     - from TE_B's threshold to the time Z has moved 10 percent of the supply from its level at the ramp's start; cell_rise is 0 to Z (A low) and cell_fall is 1 to Z (A high), and the group has no transition tables

Without the resistor only leakage (about 4 nA) moves a disabled output, and no transient reaches a threshold. With 10 kohm the driven level sits off its rail by the drop that the resistor's current makes across the driver, which is why the move is measured from that level, and the resistor adds its RC time to the disable delay at large loads.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
   * - ff_n40C_1v95
     - ff
     - 1.95 V
     - -40 C

Each corner has one library, ``fewer_nodes__CORNER``, merged from the committed groups in ``lib/CORNER`` of the cells that meet the kit median and all their arcs at that corner. The Makefile names them in ``LIBRARY_CORNER``. ``make characterise`` characterises those groups afresh. ``make characterise-all`` characterises every cell that has arcs (a221oi_1, xnor3_1, mux4_2, fa_2, ebufn_8, inv_1, dfrtp_1, sdfrtp_4, buf_1 and nand2_1) at every corner, including the corners where a cell is left out, and ``make commit-lib`` commits all of those groups, since the reduction bench takes each cell's load index from its typical group. CI runs ``make characterise-sample``, a221oi_1 and inv_1 at tt_025C_1v80 and ss_n40C_1v60, which the sign-off's rebuilt check compares with the committed groups. ``make baseline`` characterises the sample from the full extraction at every corner on the committed load index.

Flip-flops
~~~~~~~~~~

A flip-flop (dfrtp_1) is described by its ``ff`` group: ``next_state`` (D), ``clocked_on`` (CLK) and ``clear`` (!RESET_B), and Q follows IQ. Its arcs come from that group. CLK to Q is ``rising_edge`` and non_unate, with Q rising where the data pins store a 1 and falling where they store a 0, and RESET_B to Q is ``clear`` and positive_unate, Q falling with the clock low or high. Every transient first stores the opposite state through the cell's own pins: a clock pulse at 0.05 to 0.65 ns stores it, the data pins then move to the measured state at 0.8 ns, and the measured edge starts at 2 ns. Q's load is charged to the stored level through a 1 ohm switch that opens 0.4 ns before the measured edge, because the cell alone would take many transitions of the largest load to settle it. The deck templates are ``flop_delay.sp`` and ``flop_probe.sp``. The CLK to Q and clear tables are refined like any other group.

Constraints are 3 x 3 tables over the related and the constrained pin's slew (10 ps, 122.5 ps and 1.5 ns), and pulse widths are tables of 3 over the pin's own slew. Each is found by a search on the constrained edge, the pulse width or the release, which ends where its interval is 0.5 ps wide, and the bound is the end that passed. A probe runs with the least load of Q's index and a 5 ps step, and it is judged by its outcome at the end of the window, 1.5 ns after its last edge. Q has captured a value where it ends within 10 percent of the swing of that value's rail and crossed its threshold after the clock. A probe whose output never moves has not captured.

The search first runs a probe at the generous end of its kind's range, which gives the settled clock-to-Q, and then tries brackets in turn until the ends of one pass above and fail below: the last interval of the committed search of the same entry, 16 ps either side of its committed bound, and the kind's whole range. A search without a committed bound starts at the whole range, and one that no bracket serves is an error. Inside a bracket it takes Brent's method on the probe's margin, which is zero at the bound: clock-to-Q over its settled value less 1.1 for setup, hold, recovery and the clock's pulses, Q's excursion from its reset rail less 10 percent of the swing for removal and the reset's pulse, and infinite where Q does not capture. Each step is the inverse quadratic interpolation of the margin through both ends and the end replaced last, or the secant through both ends, where that lies inside the interval and the interval has halved over the last two steps, and otherwise the middle; a step is kept 0.25 ps inside either end, so that each narrows the interval and the last closes it. Near the bound the margin is smooth, so a search closes in fewer probes than a bisection, and where the flop stops capturing it falls back to halving. A search may take at most 26 steps in a bracket, twice a bisection's count over the widest range. The committed bounds come from the states file beside the committed group at the same corner (``--constraints-from``, which the Makefile passes where it exists); a states file written before the failing end of each search was kept starts at the 16 ps bracket. The setup of D at 10 ps slews, found this way over the whole range, passes a plain deck 1 ps early and fails it 1 ps late (``tests/test_flops.py``).

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - a probe passes where
     - range
   * - ``setup_rising`` of D (rise and fall)
     - CLK's threshold crossing less D's
     - Q captures D's new level with clock-to-Q within 10 percent of its value at the generous end
     - -1.5 to 2.5 ns
   * - ``hold_rising`` of D (rise and fall)
     - D's crossing after CLK's, D leaving the level to be captured
     - Q captures the level D held through the clock edge, clock-to-Q as for setup
     - -1.5 to 2.5 ns
   * - ``recovery_rising`` of RESET_B
     - CLK's crossing less RESET_B's release
     - Q captures a 1, clock-to-Q as for setup
     - -1.5 to 2.5 ns
   * - ``removal_rising`` of RESET_B
     - RESET_B's release after CLK's crossing
     - Q stays within 10 percent of the swing of its low rail from the clock edge to the end
     - -2 to 2.5 ns
   * - ``min_pulse_width`` of CLK, rise_constraint
     - a high pulse between threshold crossings
     - the rising edge of the pulse captures a new level, clock-to-Q as for setup, the larger bound of either level
     - 0 to 2.5 ns
   * - ``min_pulse_width`` of CLK, fall_constraint
     - a low pulse that ends in the capturing edge, the clock high before it
     - as for the high pulse
     - 0 to 2.5 ns
   * - ``min_pulse_width`` of RESET_B, fall_constraint
     - a low pulse
     - Q ends within 10 percent of the swing of its low rail, the larger bound with the clock low or high
     - 0 to 2.5 ns

A flop with several data pins (sdfrtp_4, ``next_state : "(D&!SCE) | (SCD&SCE)"``) has setup and hold groups on each. The characteriser finds, from the function, the states of the other data pins in which a pin sets the next state. Where those states share a level of some pins, that is the group's ``when``: D is searched with SCE low (``when : "!SCE"``) and SCD with SCE high (``when : "SCE"``), each in the first such state, the other data pin low. Where the pin captures either level across those states, as the select SCE does (D low and SCD high, or D high and SCD low), it has no ``when``, each edge is searched storing either level, and the table holds the larger bound. A probe moves the constrained pin alone, with the other data pins at its side state from 0.8 ns. The states file beside a flop's group (``CELL.states.json``) holds the bound and the failing end of every search, from which the next characterisation and the reduction bench start; ``fewer-nodes bounds RECORD --out lib/CORNER`` adds them from the characteriser's record to the states file of a group. The CLK to Q table holds the slowest of the eight states of D, SCD and SCE at each point, and the clear tables store a 1 through the first state that stores one.

Removal asks whether the flop stays reset, so its bound lies on the not-captured side. Taking it from the clock-to-Q push-out would put it on the captured side, where a flop can capture one cycle early while STA passes. Where a pulse is shorter than its two ramps, the ramps meet at a peak below the rail, and the width is still the time between the two threshold crossings. Pin capacitance of each input (CLK, D and RESET_B; SCD and SCE on the scan flop) is charge over swing with the other inputs held at clock low, data low and RESET_B high.

Grid refinement
~~~~~~~~~~~~~~~

Each timing group starts on the 7 x 7 grid and gains index points where a reading between its nodes would miss.

Its side states are screened first. Every sensitising state runs at the nine nodes of rows and columns 0, 3 and 6 of the first grid, and a state is carried to the other 40 nodes where, at one or more of those nine, its delay or its slew lies within the bound of the slowest state's. The tables take their slowest state from the carried ones. The checked points of refinement still run every state, and where a state that the screen left out is the slowest at a checked point, the group goes back to its first grid and is characterised again with every state at every node, keeping every figure measured so far; the record names such groups and the points that sent them back. ``CELL.json`` counts the states carried and left out, and the first-grid transients run and saved. Its four tables share one index_1 and one index_2, so a group that gains points is written with a larger template (``delay_9x8``, for example) and the other groups of the cell keep theirs. The bound is the arcs check's, 5 percent or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - rule
     - when
     - where the point goes
   * - the slowest state changes
     - once, on the first grid, between two neighbouring nodes whose slowest side states differ, unless the two states lie within a tenth of the bound of the table's value in both delay and slew at both nodes (such states count as one, as mux4_2's exact ties do)
     - the interval between the two nodes
   * - a checked point misses
     - in each round, at a point whose bilinear reading of any of the four tables misses the slowest side state run there by more than half the bound
     - the point's interval in the index whose nodes show more than twice the other's interpolation error there (a parabola through three neighbouring nodes against the straight line), else in both

A new point is the geometric midpoint of its interval, rounded as the index is, and the new row or column is run in every side state of the group. The points checked in the first round are the 9 midpoints of rows and columns 1, 3 and 5 of the first grid's midpoint grid, and the midpoints of the halves of every interval where the slowest state changes, at the midpoints of the intervals on either side of the switching node in the other index. A later round checks the midpoints of the halves of every interval that a miss split. Each round runs its new nodes and its checks in one set of ngspice processes. A group that still misses after 3 rounds, or that needs more than 12 added points, is left out of the cell group, which names it in a comment with the reason and the worst ratio, and it stands on ``signoff/pending`` as ``leftout:CELL/CORNER/RELATED-PIN-SENSE``.

The slew of a table comes from the state of largest delay, so where the slowest state changes, the slew table has a step of the two states' slew difference. Points narrow the interval that holds the step but cannot remove it, and a group whose step exceeds the bound keeps missing at the checked point nearest the step until it is left out.

Refinement costs transients. In the ``make -j3 characterise-all JOBS=2`` run of commit 0f6bc3f on an 8-core machine, the five cells at three corners ran 34,104 transients on their first grids and 24,108 more for refinement, and took 62 minutes. ``reports/grid-refinement.md`` gives each cell and corner as last characterised, with the time and workers of that run; for commit 68055cc those runs shared the machine with others, so their times are not a budget.

``CELL.json`` keeps, for each group, the added points with their reasons and every checked point with its ratio to the bound in each table, as first checked and read again on the written tables. ``fewer-nodes refinement build/cells --out reports/grid-refinement.md`` tabulates them, and ``make commit-lib`` runs it.

Stripline cases
---------------

``tests/cases/striplines.py`` writes the two parallel printed striplines of the paper (sections IV and VII.A): strips 1 mm wide and 15 mm long in 35 um copper, 0.5 mm apart, on 0.8 mm of FR-4 with a relative permittivity of 4.4. Each segment is a resistor from the copper section in series with an inductor. Self and mutual partial inductances come from the parallel-filament formula with the rectangular bar's geometric mean distance, and every pair of inductors is coupled. Capacitance to the plane comes from the Hammerstad-Jensen microstrip formulas and capacitance between the strips from the Garg and Bahl coupled-microstrip formula, each lumped half to the ends of its segment.

.. list-table::
   :header-rows: 1

   * - case
     - segments a strip
     - nodes, branches
     - f_max
     - reason
   * - ``stripline_coarse``
     - 4
     - 10, 8 (the paper's mesh)
     - 4 GHz
     - near the mesh's first resonance, so that the model follows the paper's stimulus; no node can be eliminated at this band
   * - ``stripline_fine``
     - 16
     - 34, 32
     - 1 GHz
     - low enough that the promotion loop eliminates nodes; the stimulus's 1 ps edges put much of the output's spectrum above it

The strips' R/L poles lie near 1e6 rad/s, decades below either f_max and below f_max/1e3, where the report's admittance sweep starts. Each case states the circuit its bench puts on the ports in ``* bench`` lines: the source and its resistance, every load between two ports or to ground (0), and each observed pair. ``fewer_nodes.spice.playback`` plays the stimulus back in ngspice (``benches/terminated.sp``) on the full case and on the written model with that circuit, a trapezoid of 1 V and 1 ns width, with the paper's 1 ps edges or the edge a case states, at a fixed 0.1 ps step to 4 ns. For the striplines, IN1 is driven through 50 ohm, OUT1 returns to ground through 50 ohm, a 50 ohm resistor joins IN2 and OUT2, and v(IN2) - v(OUT2) is the output. The transient figure is the worst difference over the observed pairs in percent of the largest full peak among them, and the bench also prints each pair against its own peak.

``tests/cases/coupled_lines.py`` writes two coupled lossy lines, 20 segments each, with 0.5 ohm and 0.5 nH a segment, k = 0.3 between facing segments, 0.2 pF to ground and 0.04 pF between the lines a segment (half at each end), and a port at each end of each line. The three cases differ in f_max only (1, 2 and 4 GHz). Their bench drives IN1 through 50 ohm with edges of 0.35 / f_max, loads every other port with 50 ohm and observes all four.

The promotion loop runs until the model's error is under 1 percent, one node of each failing island at least in every pass, so it ends by the time every internal node is kept, where the model is exact. For an RLC network that error, which the fit order meets as well, is the worst of three figures, each over its own scale: the port-admittance error; the worst scattering entry with a 50 ohm reference, over the larger of its own size and a hundredth of its row's largest entry; and, where the case states its bench, the response of every observed pair, computed from Y at each sweep point, over that pair's own in-band peak. With the admittance norm alone the coupled lines at 1 GHz stopped at 16 super nodes with the norm at 0.92 percent, the scattering entries 6.7 percent off their scale, and the quiet line's far end 38.7 percent off its own 20 mV peak in the transient; the fault ``admittance_norm_alone`` of ``signoff/nets.toml`` puts that back and is caught by the transient row.

.. list-table:: RLC cases under the three errors (one run of ``make striplines -j3`` and ``signoff run signoff/nets.toml`` in a fresh clone and .venv (NumPy 2.4.6, SciPy 1.17.1) of the code committed as e8f4d7d; the reduce reports are ``reports/stripline_*.md`` and ``reports/coupled_lines_*.md``)
   :header-rows: 1

   * - case, f_max
     - super nodes of nodes, passes
     - m of distinct poles
     - elements before, after
     - admittance (from f_max/1e3 to f_max), scattering, bench error (percent)
     - transient, edges
   * - ``stripline_coarse``, 4 GHz
     - 10 of 10, 2
     - 5 of 8
     - 59, 511
     - 0.02, 0.16, 0.01
     - 0.16 percent, the paper's 1 ps edges
   * - ``stripline_fine``, 1 GHz
     - 15 of 34, 9
     - 6 of 13
     - 611, 1440
     - 0.29, 0.73, 0.57
     - 1.96 percent with 350 ps edges; 37.3 percent with the paper's 1 ps edges
   * - ``stripline_indefinite``, 2 GHz
     - 10 of 10, 3
     - 6 of 8, stated
     - 59, 640
     - 0.38, 0.84, 0.62
     - 0.45 percent with 250 ps edges; 3.63 percent with the paper's 1 ps edges
   * - ``coupled_lines_1ghz``
     - 29 of 42, 20
     - 2 of 3
     - 163, 375
     - 0.13, 0.89, 0.48
     - 0.84 percent, 350 ps edges
   * - ``coupled_lines_2ghz``
     - 42 of 42, 26
     - 2 of 2
     - 163, 528
     - 0.00, 0.00, 0.00
     - 0.00 percent, 175 ps edges
   * - ``coupled_lines_4ghz``
     - 42 of 42, 9
     - 2 of 2
     - 163, 528
     - 0.00, 0.00, 0.00
     - 0.00 percent, 87.5 ps edges

The transient row of each case is the worst difference over its observed pairs in percent of the largest full peak. The coupled lines' bench prints each port against its own peak beside it: at 1 GHz the quiet line's far end is off by 21.8 percent of its own 20 mV peak, which no row of the specification bounds and ``signoff/pending`` lists. ``stripline_fine`` keeps its row with the paper's 1 ps edges, whose spectrum lies mostly above its f_max, as a listed miss, and has a second, binding row with edges of 0.35 over f_max. ``stripline_indefinite`` keeps its row with the paper's 1 ps edges as a listed miss too, beside its binding row with the 250 ps edges of its case file. The same code can write a different RLC model in another environment, for example with other NumPy, SciPy or BLAS builds, so the figures of this table are those of the named run.

Interconnect cases
------------------

``tests/cases/interconnect.py`` writes RC cases in sky130 first metal (0.125 ohm per square at 0.14 um, 0.15 fF/um to ground, 0.05 fF/um between neighbouring wires) and one in local interconnect, each with a Verilog design whose instances are cells of the written library, so that OpenSTA can read the case's SPEF against it.

.. list-table::
   :header-rows: 1

   * - case
     - content
   * - ``rc_ladder``
     - the three-section ladder of the unit tests
   * - ``rc_tree_balanced``, ``rc_tree_unbalanced``
     - a binary tree of 129 nodes with 16 sinks, and a random tree of 143 nodes with 10 sinks
   * - ``rc_mesh_10x10``, ``rc_mesh_100x100``
     - square grids at 5 um pitch, driven at a corner, with sinks at the other corners and the centre; the larger is a scaling case
   * - ``rc_tree_20k``
     - a random tree of 20,000 segments (seed 23) to 16 sinks at its leaves, each sink branching off a random edge of the tree before it, with 0.5 to 20 ohm and 0.05 to 0.5 fF a segment, half of each capacitance at either end; a scaling case
   * - ``coupled_wires_2``, ``coupled_wires_3``
     - two and three parallel wires of 100 segments, each its own net with a driver and a sink, coupled between neighbours
   * - ``rc_wire_li1``
     - a 100 um li1 wire at minimum width in 50 segments, whose resistance (7.5 kilo-ohm) makes its own delay a large share of the delay of an inv_1 that drives it

Each case states its f_max, from its driver edge (20 ps, 20 to 80 percent, gives a knee of 0.5/t_10-90 = 15 GHz), and names its nets and the instance pin of each port in ``* net`` and ``* pin`` lines. For such a case the reduce stage also writes:

.. list-table::
   :header-rows: 1

   * - output
     - content
   * - ``build/spef/CASE.spef``
     - IEEE 1481 SPEF of the written model: a ``*D_NET`` for each net with its total capacitance (grounded plus every coupling with an end on it), ``*CONN`` with the instance pins and their directions, ``*CAP`` with grounded and coupling entries (a coupling capacitor in both nets' sections) and ``*RES``. A model with an inductor, a negative element or a device gets none, and the report says why.
   * - moments in the report
     - for each sink, the Elmore delay m1 and D2M = ln 2 m1^2 / sqrt(m2) of the full and the reduced network, with the net's driver stepped, the other drivers held at 0 and the other ports open, and a histogram of the differences (``build/reports/CASE.sinks.png``)
   * - ``build/prima/CASE.spice``
     - the PRIMA peer (block Arnoldi about 2 pi f_max/1000 on the internal block, congruence projection, port rows kept) at one block of the port count or at the super-node model's internal count, whichever is larger, realised with resistors and capacitors; the report compares its order, elements, admittance error and the time of one ngspice AC run with the super-node model's

A model of more than 1,000 super nodes, such as the 100 x 100 mesh's 4,961, takes its DC weights island by island as sparse columns, because solving every super node as a dense column took 4.4 GB there in a ``make mesh-benchmark`` run before this was built. The super-node model keeps each port's DC conductance and first moment, so the Elmore delays agree to round-off, and D2M, which also reads m2, differs by up to 8.6 percent on the unbalanced tree (reports/rc_tree_unbalanced.md).

Scaling benchmark
~~~~~~~~~~~~~~~~~

``rc_tree_20k`` and ``rc_mesh_100x100`` are left out of CI. Each states its benchmark transient in ``* benchmark`` lines of its header: the driver ramps from 0 to 1.8 V in 33.3 ps (the driver edge from 0 to 100 percent) with every sink open, the step is 1 ps and the largest step a tenth of the period at f_max (6.67 ps), and the stop time is one at which the last sink has settled within 1 percent of the rail. The case generator finds that time by backward Euler with a doubling step, which errs on the slow side, and rounds it up to two figures (550 ns on the tree, 930 ps on the mesh). ``make benchmark`` (``benches/scale.py``) reduces each case and then runs that transient in ngspice on the full and on the reduced netlist, all on one thread and one after another in the same run, keeping only the port voltages. It measures every sink's delay from the driver's 50 percent point to the sink's 90 percent point, stops with an error where a sink of the full run has not settled by the stop, and prints the full transient's time over the reduction's and over the reduced transient's. Peak memory is the resident peak of the reducing process itself and of each ngspice run, the latter from ``wait4`` in a fresh interpreter that starts ngspice, because a child forked from the reducing process would carry that process's peak. The budget is a reduction under a tenth of the case's own full transient, in under 2 GB.

.. list-table::
   :header-rows: 1

   * - figure
     - ``rc_tree_20k``
     - ``rc_mesh_100x100``
   * - elements, full and reduced
     - 40,001 and 3,603
     - 29,800 and 24,728
   * - reduction at commit a514ccb and at commit 1051fd0, side by side in one paired run
     - 99.0 s and 72.3 s (``supernodes.refine`` 74.0 s and 46.7 s)
     - 104.4 s and 96.3 s (``supernodes.refine`` 14.6 s and 11.9 s)
   * - reduction in the benchmark run
     - 65.0 s
     - 116.0 s
   * - full transient, and its ratio to the reduction (at least 10)
     - 1,721 s, 26.5
     - 154.0 s, 1.33
   * - reduced transient, and the full transient's ratio to it
     - 54.3 s, 31.7
     - 170.3 s, 0.90
   * - 90 percent delay, full, and the reduced net's error, at three sinks (least, median and largest delay)
     - sink11 118.7296 ns, sink13 231.6731 ns and sink16 280.7795 ns; 0, 0 and +3.6e-7, within the 0.1 ps that ngspice prints
     - sink4 426.05 ps, sink2 429.39 ps and sink3 436.82 ps; +1.15e-5, +1.19e-5 and +1.17e-5
   * - islands settled by the fail bound, the pass bound and the eigensolve, over every pass
     - 460, 3,505 and 106 (3 promotion passes)
     - 35, 0 and 2 (no promotion pass)
   * - peak memory: reduction, full transient, reduced transient
     - 1.26 GB, 0.064 GB and 0.026 GB
     - 0.209 GB, 0.055 GB and 0.049 GB

The figures come from ``make benchmark`` at commit 1051fd0 on a machine of the ``chip`` kind (8 cores of an Intel Xeon at 2.0 GHz under KVM, 23 GiB), which other work shared while it ran. Times move between machines and with the machine's load, while the ratios hold, because the reduction and both transients ran on one thread of the same machine in the same run. The tree meets its budget. The mesh misses it and stands on ``signoff/pending`` with its ratio. Its full transient is short (930 ps), and little of its reduction goes into the choice of super nodes: a cProfile run of its reduction with this code put 78 of 183 s in the two ngspice AC runs that the report times, 39 s in the passivity sweep of the 4,961-node model and 22 s in ``supernodes.refine``. Its reduced netlist, with half the nodes and fewer elements, also ran more slowly in ngspice than the full grid.

Timed paths
-----------

A path design is a chain of cells from an input port to an output port through one corner's library, with one stage for each cell kind that the library holds, and an RC interconnect case as every net. ``tests/cases/paths.py`` writes each design's Verilog (``path_CORNER.v``), a description that the bench reads (``path_CORNER.json``), and one case file for each net (``path_CORNER_NET.spice``), which is the named case's network with its ports renamed to the path's pins. A case's first sink is the next stage's input, and every other sink is loaded by an inv_1 whose output is left open. ``make interconnect`` reduces the net cases like the others and writes their SPEF. The li1 wire case ``rc_wire_li1`` (100 um at 0.17 um, 12.8 ohm per square, 0.09 fF/um) follows the first stage in every path, so that the wire's own delay is a large share of the stage that drives it.

.. list-table::
   :header-rows: 1

   * - design
     - stages
     - nets from the input port
   * - ``path_tt`` (tt_025C_1v80)
     - inv_1 A to Y, a221oi_1 A1 to Y, xnor3_1 A to X (positive unate), mux4_2 A0 to X, fa_2 A to COUT
     - rc_ladder, rc_wire_li1, rc_ladder, rc_tree_unbalanced, rc_mesh_10x10, rc_ladder
   * - ``path_ss`` (ss_n40C_1v60)
     - inv_1 A to Y, a221oi_1 A1 to Y, xnor3_1 A to X (positive unate), inv_1 A to Y
     - rc_ladder, rc_wire_li1, rc_ladder, rc_ladder, rc_tree_unbalanced
   * - ``path_ff`` (ff_n40C_1v95)
     - ebufn_8 A to Z, ebufn_8 A to Z, each with TE_B tied low
     - rc_ladder, rc_wire_li1, rc_ladder

``benches/paths.py`` times each design of its corner for a rising and a falling input. OpenSTA (``sta/paths.tcl``) reads the corner's merged library, the Verilog and every net's SPEF, sets the input transition (0.1 ns, in the library's slew measure) and the output load (5 fF), ties every side input with ``set_case_analysis`` and reports the path with its default delay calculator, dmp_ceff_elmore. A side input takes the level of the state that its stage's table holds at the stage's own input slew and load, read at the nearest node of ``CELL.states.json``. The first run takes the state held at most nodes of each table, and the ties are chosen again from each run's points until they no longer change, in at most 3 runs. Any OpenSTA warning, a path net without parasitics in ``report_parasitic_annotation`` or a pin in ``report_check_types -max_slew -max_capacitance -violators`` stops the bench with an error, because the figures would then come from extrapolated tables.

ngspice runs the same path with every cell's full extraction and every net's full network from ``tests/cases``, the same ties, an ideal ramp at the input port whose 20 to 80 percent time is the input transition, the same load, the sign-off's models and a 1 ps step, and measures 50 percent crossings. OpenSTA's arrival at the output port is its path delay, and the ngspice path delay runs from the input port's crossing to the output port's.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - limit
   * - ``path_error_pct_CORNER``
     - the larger over both input edges of abs(OpenSTA - ngspice) / ngspice
     - 10 percent
   * - ``long_wire_share_pct_CORNER``
     - the li1 wire's delay in OpenSTA over the delay of the stage that drives it, the less over both edges
     - at least 20 percent
   * - ``sdf_complaints_CORNER``
     - warnings when OpenSTA reads the SDF that it wrote for the design (``write_sdf``) back onto the same netlist (``sta/read_sdf.tcl``), and arcs that ``report_annotated_delay`` finds without a delay
     - 0

OpenSTA's ``write_sdf`` gives a three-state pin's arcs one IOPATH with the two enable delays, and its ``read_sdf`` annotates neither the three_state_enable nor the three_state_disable arc from that. The settled run therefore prints every three-state arc's delays (0Z, Z1, 1Z and Z0) from OpenSTA's own delay calculation, and the bench writes each such IOPATH in SDF's six-value form, 01 10 0Z Z1 1Z Z0, keeping OpenSTA's first two values. An arc without its IOPATH, or a pin pair without all four delays, is an error.

The bench prints each stage's delay and output slew from both tools as comments, which are not gated.

Mapping
-------

``synth/datapath.v`` holds a small design: a 4-bit adder, a less-than and an equality comparator, and a two-level mux tree of four words (``datapath``), and a second top that registers every output on a clock with an asynchronous active-low reset (``datapath_registered``). ``make mapping`` runs ``fewer_nodes.timing.mapping`` on each corner's merged library, which runs Yosys twice and OpenSTA once for each top.

.. list-table::
   :header-rows: 1

   * - step
     - script
     - what it does
   * - map
     - ``synth/map.tcl``
     - ``synth -flatten``, ``dfflibmap`` where the library holds a flip-flop, ``abc -liberty``, a check that no cell outside the library is left, ``stat -liberty`` and the mapped netlist
   * - prove
     - ``synth/prove.tcl``
     - the RTL and the mapped netlist, whose cells come from the library's own functions (``read_liberty``), each flattened with ``async2sync``, then ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``
   * - time
     - ``sta/mapped.tcl``
     - OpenSTA reads the mapped netlist with the same library and reports its longest path, from and to a virtual clock of 10 ns (or the design's clock), with 0.1 ns input transitions and 5 fF output loads

``async2sync`` is needed on both sides because ``equiv_simple`` has no model of a flip-flop with an asynchronous reset. ABC needs an inverter, a buffer and a NAND2 or AND2 equivalent in the library, so a library without inv_1, buf_1 and nand2_1 cannot be mapped. Where ABC fails, the run prints a miss that names the mapping cells the library lacks with Yosys's own error line, and exits 0, since the corner's missing cells already stand on ``signoff/pending``. A library without a flip-flop maps only the combinational top. Flattening the registered top leaves a ``$scopeinfo`` record of the datapath it instantiates, which ``synth/map.tcl`` deletes before it checks that no cell outside the library is left. With dfrtp_1 in the tt_025C_1v80 library the registered top maps onto 62 cells (11 dfrtp_1) of 608.083 um2 and is proven equal to the RTL, with a longest path of 0.7445 ns, in the ``.ci/run`` of commit 68055cc. Any other failure, a cell outside the library or an equivalence that does not hold, stops the run with an error.

Sign-off and benches
--------------------

``signoff run signoff/cells.toml`` judges the library of each corner with ``netlist = "build/extracted/{cell}.spice"``, so its arcs check compares the Liberty made from the reduced netlist with ngspice runs of the full extraction. A cell that misses the kit median or any arc is left out of the library and stands on ``signoff/pending`` with its measured error.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - limit
   * - invariants (``benches/invariants.py``)
     - worst relative error of each port's DC conductance and of its total grounded capacitance, from ngspice runs of the written and the full network with the devices removed
     - 1e-6
   * - invariants
     - written elements and nodes over the extraction's
     - 1
   * - reduction (``benches/reduction.py``)
     - worst ratio of delay or slew error to max(5 percent, 2 ps), reduced against full, at the 9 midpoints of rows and columns 1, 3 and 5 of the midpoint grid, for the slowest side state of every timing group and output edge, at each corner; the slowest state is the one of largest delay when every state of the full extraction is run at the centre of those midpoints. For a flop, also every constraint and pulse width at the middle of its slews, each with its settled clock-to-Q from a probe at the generous end of its kind's range. Each search's bound comes from the states file beside the committed group, and the largest bound of each table's searches (a pulse width over its levels or clock states, the select SCE over its side states) must give the table's entry, or the bench stops. Both netlists are searched by the characteriser's own search (Flip-flops): the reduced netlist from the last interval of the committed search of the same entry, then 16 ps either side of its committed bound, then the kind's whole range, and the full extraction from the reduced netlist's final interval, then the same wider brackets. Where the full extraction passes at the upper end of that interval and fails at the lower, its bound is the same, so a search that both netlists confirm takes three probes on each
     - 1
   * - three-state (``benches/three_state.py``)
     - worst ratio of a table's error to max(5 percent, 2 ps) at the middle grid point and at the geometric middle of the interval above it, against ngspice of the full extraction with index_2 less the output's own capacitance as the external load, at each corner; the combinational and enable tables (``three_state_ratio_CELL``) and the disable tables (``disable_ratio_CELL``) apart
     - 1

``python -m fewer_nodes.studies.agreement`` splits each cell's kit median by cause, outside CI. Its ``ladder`` runs a ladder of netlists from the kit's schematic through Magic's device lines, the layout's sa and sb, grounded capacitance, coupling and resistance to the reduced netlist, characterises every rung on one load index, judges each rung's library with the sign-off's reference check and names the rung that moves each figure most. ``figures`` gives each cell's median and the signed median of each table kind from the sign-off's table of entries, in which a negative kit delay keeps its sense through |kit|. ``ebufn_8`` measures that cell's A-to-Z arcs with the layout's and the CDL's sa and sb at the kit's own index points. ``models`` runs the kit's schematics of a221oi_1 and inv_1 with the kit's continuous models and with its binned ones at the kit's own index points of each corner, and compares each corner's delays over the typical corner's with the kit's. The results are in ``reports/kit-agreement.md``.

The DC conductance of a port is the current into it at 1 V with every other port at 0 V. Its total grounded capacitance is the imaginary part of its current divided by omega with every port driven together at 1 MHz. ``benches/reduction.py --all`` runs every midpoint.

``signoff run signoff/nets.toml`` judges the stripline cases through the nets bench (``benches/nets.py``), which reads the written model as a netlist and assembles it again from its own elements.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
     - limit
   * - ``rhp_poles_CASE``
     - eigenvalues of the written netlist's pencil -G^ x = s C^ x with the ports shorted, after the unknowns that no L or C touches are eliminated; a pole counts where its real part exceeds 1e-9 of the largest pole's magnitude
     - 0
   * - ``admittance_error_pct_CASE``
     - worst relative 2-norm error of the written port admittance against the full case's, at the report's 20 frequencies from f_max/1000 to f_max
     - 1 percent
   * - ``least_eigenvalue_CASE``
     - least eigenvalue of Re Y at the written netlist's ports over the sweep, in units of its round-off floor
     - -1 (at least)
   * - ``transient_error_pct_CASE``
     - worst difference of the written model's output from the full case's over the playback, the model's waveform interpolated onto the full one's times, in percent of the full peak
     - 2 percent

The rows ``least_eigenvalue_CASE`` give the least eigenvalue of Re Y at the ports of the written netlist over 200 points from f_max/10^6 to 10 f_max, at DC and at f_max, in units of the round-off floor -n eps ||G||_2 of the written netlist's own resistors (n its node count), through whose solve every port admittance goes. The limit is -1, the floor. Element values are written with 17 significant digits, because with 12 the rounding alone took the paper's mesh below the floor.

For the RC cases the nets bench also prints, as the invariants bench does for cells, the worst relative errors of each port's DC conductance and total grounded capacitance from ngspice runs of the written and the full network (limit 1e-6) and the written elements and nodes over the case's (limit 1), and it has OpenSTA (``sta/read_spef.tcl``) read the written SPEF onto the case's Verilog with the typical corner's library. Any OpenSTA warning or error, or a case net that ``report_parasitic_annotation`` lists as not annotated, fails the bench; the row ``spef_CASE`` counts the unannotated case nets.

A row that misses stands on ``signoff/pending`` as a ``miss:`` row with its figure, and is printed with ``stretch = true`` until it passes, because signoff's lock keeps rows of the nets configuration off the pending list.

The invariants bench also counts the MOS device lines of the full and the reduced netlist of every cell that lack nrd=0 nrs=0 or a positive sa and sb, and the row ``device_parameters`` allows none.

.. list-table::
   :header-rows: 1

   * - fault
     - what it plants
     - what must fail
   * - ``port_dropped``
     - one device terminal dropped from the ports, and so from the super-node set, with a221oi_1 alone reduced again
     - the invariants row ``dc_conductance_a221oi_1``
   * - ``sa_sb_dropped``
     - the extract stage writes no sa or sb
     - ``tests/test_devices.py::test_a221oi_1_sa_sb_from_layout``
   * - ``residue_sign_flipped`` (nets)
     - the largest residue of a fitted model is written with its sign flipped
     - ``admittance_error_pct_stripline_coarse``
   * - ``access_resistance_twice``
     - the extract stage writes no nrd=0 nrs=0
     - ``tests/test_devices.py::test_inv_1_on_resistance_is_channel_plus_extracted_resistors``, which compares the on-resistance of each inv_1 device's path, from a DC run at 10 mV with the gate held on, with the channel alone at nrd=nrs=0 plus the extracted series resistors, within 2 percent

CI and its budgets
~~~~~~~~~~~~~~~~~~

CI (``.ci/run``) must end within 60 minutes on 2 cores, of which the two sign-off runs may take 35 and the tests 10. It prints each stage's wall time and the user and system time of the stage's processes, and every bench prints its ngspice processes and CPU time in a comment line. The tests run one pytest-xdist worker for each core that the run may use, each test module on one worker so that its fixtures run once. Under the sign-off each bench runs its ngspice points one at a time, because signoff runs one item a core, and ``signoff/cells.toml`` lists the slowest benches first, because signoff starts them in that order. A planted fault reduces again only the cell or case whose row must catch it.

The figures are from ``.ci/run`` on a clean clone with an empty HOME, pinned to two cores of an 8-core machine of the ``chip`` kind (``taskset -c 0,1``, JOBS=2) while other work ran on the other cores, at commit 1c46c71 (the review's commit ed4d475 with the CPU times added) and at commit 2e9527e.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - 1c46c71: wall, user + system CPU
     - 2e9527e: wall, user + system CPU
   * - install
     -
     - 65 s, 64 s
     - 77 s, 75 s
   * - tests
     - 10 min
     - 767 s, 920 s (one worker)
     - 315 s, 569 s
   * - extract, reduce, striplines, interconnect
     -
     - 221 s, 350 s
     - 241 s, 378 s
   * - characterise (the sample)
     -
     - 472 s, 822 s
     - 269 s, 473 s
   * - library and mapping
     -
     - 8 s, 9 s
     - 10 s, 9 s
   * - sign-off of cells
     - 35 min for both
     - 2,542 s, 4,926 s
     - 1,712 s, 3,371 s
   * - sign-off of nets
     -
     - 215 s, 401 s
     - 155 s, 253 s
   * - CI
     - 60 min
     - 4,290 s, 7,486 s
     - 2,779 s, 5,128 s

Most of the cells sign-off is the reduction rows of the two flip-flops (sdfrtp_4 418 to 466 s of CPU a corner, dfrtp_1 113 to 152 s, at 2e9527e), and nearly all of those go into transients: a flop's delay transient runs at its output's fine step through the 2 ns in which the prior state is stored, and each constraint probe runs to 1.5 ns past its last edge. The characteriser and the benches read the kit's models from the section's own include lines, so a process costs well under a second of model loading and the number of processes no longer matters much.
