# fewer-nodes

fewer-nodes reduces the parasitic networks that Magic extracts from sky130_fd_sc_hd layouts with the super node algorithm (On Passivity of the Super Node Algorithm, sections III and VI), writes the reduced networks as ngspice subcircuits, and characterises the cells with their reduced parasitics into Liberty for OpenSTA and Yosys.

## Setting up and running

A fresh machine needs ngspice 45, Magic 8.3, netgen, OpenSTA (`sta`), Yosys, the sky130A kit in `$PDK_ROOT`, Python 3.11 with venv, and the sign-off command `signoff`. The Python packages (numpy, scipy, networkx, liberty-parser, matplotlib, pytest, pytest-xdist) come from PyPI into `.venv`, because scipy is on no Python of the machine.

The main job extracts and checks every planned cell, reduces them and the interconnect and stripline cases, characterises each corner's library cells and merges the library of each corner:

    make JOBS=2

The tests, with one pytest-xdist worker for each core the run may use:

    make test

Both commands create `.venv` first where it is missing. CI runs `.ci/run`, which runs the tests, builds the cells, cases and libraries afresh (characterising only the sample, a221oi_1 and inv_1 at tt_025C_1v80 and ss_n40C_1v60), maps synth/datapath.v onto each corner's library (`make mapping`), prints `signoff/pending`, and runs `signoff run signoff/cells.toml` and `signoff run signoff/nets.toml` whole.

## Sign-off

`signoff` is the project's sign-off tool and must be on the PATH. `signoff run signoff/cells.toml` judges the written Liberty against fresh ngspice runs of the full extraction and against the kit's own tables, and runs the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures, each of which stands on `signoff/pending` with its reason. No release is cut while that list holds a row.

## Flow

| stage | command | writes |
|---|---|---|
| extract | `make extract` (Magic, extract/extract.tcl; netgen, extract/lvs.tcl) | build/extracted/CELL.spice, build/lvs/CELL.out |
| reduce | `make reduce` (`fewer-nodes reduce`) | build/reduced/CELL.spice, build/reports/CELL.json, .md and .png |
| characterise | `make characterise` (`fewer-nodes characterise`, ngspice) for each corner's library cells; `make characterise-all JOBS=N` for a221oi_1, xnor3_1, mux4_2, fa_2, ebufn_8, inv_1, dfrtp_1, buf_1 and nand2_1 at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95, outside CI; `make characterise-sample` for the sample that CI runs | build/cells/CORNER/CELL.lib and .json, with index points added where a table's slowest side state changes or a midpoint misses |
| library | `make library` (`fewer-nodes library`) | build/lib/fewer_nodes__CORNER.lib from the committed groups in lib/CORNER |
| paths | `.venv/bin/python benches/paths.py --corner CORNER`, which `signoff run signoff/cells.toml` runs at each corner (OpenSTA with sta/paths.tcl, ngspice) | the path delay of each design in tests/cases/path_CORNER.json from OpenSTA over the written SPEF against ngspice on the full extractions and nets, and the design's SDF, written and read back |
| mapping | `make mapping` (`fewer_nodes.timing.mapping`: Yosys with synth/map.tcl and synth/prove.tcl, OpenSTA with sta/mapped.tcl) | build/map/CORNER_TOP.v and a line for each library and top: mapped with its cell count, area and longest path and proven equal to the RTL, or a miss naming the cells that the library lacks |
| kit agreement | `make baseline`, `make characterise-all` and `python -m fewer_nodes.studies.agreement`, outside CI | build/baseline/lib from the full extractions, the sample at every corner, and the ladder of netlists in build/agreement |

The extract stage writes nrd=0 nrs=0 and the layout's sa and sb on every device, as the manual's section on extraction explains. `make commit-lib` copies every freshly characterised group into lib/CORNER, in the library or not, because the reduction bench takes each cell's load index from its typical group, and writes reports/grid-refinement.md, the index points that each group gained and the worst midpoint it was checked at. The Makefile's `LIBRARY_CORNER` lists name the cells that meet the kit median at each corner, and only those are merged into the corner's library. `make commit-reports` copies the sample's and the cases' reduction reports into reports/, where both are committed. The sign-off's `rebuilt` check holds the committed groups to the ones that CI characterises afresh. reports/kit-agreement.md gives the kit median of every characterised cell at each corner, and for the sample it gives the figure from the full extraction and from the reduced netlist and splits the miss by cause.

The design is described in doc/, with the project's table of the design review's findings in doc/design_review.rst.
