PYTHON ?= .venv/bin/python
FEWER_NODES = $(PYTHON) -m fewer_nodes.cli
JOBS ?= 2
# one test worker a core that this process may use; nproc would also heed OMP_NUM_THREADS, which CI sets to 1
TEST_WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
KIT = sky130_fd_sc_hd
CELLS = $(addprefix $(KIT)__,a221oi_1 xnor3_1 mux4_2 fa_2 ebufn_8 sdfrtp_4 inv_1 dfrtp_1 buf_1 nand2_1)
SAMPLE = $(addprefix $(KIT)__,a221oi_1 inv_1)
# the cells whose arcs the characteriser builds, at every corner, the slowest first so that make -jN starts them
# first
CHARACTERISED = $(addprefix $(KIT)__,sdfrtp_4 dfrtp_1 mux4_2 fa_2 a221oi_1 xnor3_1 ebufn_8 inv_1 buf_1 nand2_1)
STRIPLINES = stripline_coarse stripline_fine stripline_indefinite
COUPLED_LINES = coupled_lines_1ghz coupled_lines_2ghz coupled_lines_4ghz
INTERCONNECT = rc_ladder rc_tree_balanced rc_tree_unbalanced rc_mesh_10x10 coupled_wires_2 coupled_wires_3 rc_wire_li1
# the scaling cases, each timed against its own benchmark transient outside CI
BENCHMARKS = rc_mesh_100x100 rc_tree_20k
# the nets of the timed paths, each an RC case under the path's pin names (tests/cases/paths.py)
PATH_NETS = $(basename $(notdir $(wildcard tests/cases/path_*.spice)))
TYPICAL = tt_025C_1v80
CORNERS = tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95

# the cells that meet the kit median at each corner, as reports/kit-agreement.md gives them
LIBRARY_tt_025C_1v80 = $(addprefix $(KIT)__,a221oi_1 xnor3_1 mux4_2 fa_2 inv_1 dfrtp_1 sdfrtp_4 buf_1 nand2_1)
LIBRARY_ss_n40C_1v60 = $(addprefix $(KIT)__,a221oi_1 xnor3_1 inv_1 nand2_1)
LIBRARY_ff_n40C_1v95 = $(addprefix $(KIT)__,ebufn_8 dfrtp_1 sdfrtp_4)

EXTRACTED = $(CELLS:%=build/extracted/%.spice)
REDUCED = $(CELLS:%=build/reduced/%.spice)
GROUPS = $(foreach corner,$(CORNERS),$(LIBRARY_$(corner):%=build/cells/$(corner)/%.lib))
# the groups that CI characterises afresh and signoff/cells.toml's rebuilt entries compare with lib/
REBUILT_CORNERS = tt_025C_1v80 ss_n40C_1v60
SAMPLE_GROUPS = $(foreach corner,$(REBUILT_CORNERS),$(SAMPLE:%=build/cells/$(corner)/%.lib))
ALL_GROUPS = $(foreach corner,$(CORNERS),$(CHARACTERISED:%=build/cells/$(corner)/%.lib))
LIBRARIES = $(CORNERS:%=build/lib/fewer_nodes__%.lib)
REDUCTION_RECORDS = $(foreach corner,$(CORNERS),$(SAMPLE:%=build/reports/%.reduction.$(corner).json))

.PHONY: all setup test extract reduce striplines interconnect benchmark mesh-benchmark characterise characterise-sample characterise-all library mapping reduction-errors commit-lib commit-reports baseline clean

all: reduce striplines interconnect library characterise

setup: .venv/installed

# a stamp of its own, since .venv/bin/python links to an interpreter outside the project
.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

test: setup
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadscope --durations=30

extract: $(EXTRACTED)

build/extracted/%.spice:
	extract/extract.sh $*

reduce: $(REDUCED)

build/reduced/%.spice: build/extracted/%.spice | setup
	$(FEWER_NODES) reduce $<

# the stripline and coupled-line cases, reduced at the f_max that each case file states
striplines: $(STRIPLINES:%=build/reduced/%.spice) $(COUPLED_LINES:%=build/reduced/%.spice)

build/reduced/stripline_%.spice: tests/cases/stripline_%.spice | setup
	$(FEWER_NODES) reduce $<

# the RC interconnect cases, with their SPEF and PRIMA peers; the scaling cases are left to the benchmark
interconnect: $(INTERCONNECT:%=build/reduced/%.spice) $(PATH_NETS:%=build/reduced/%.spice)

build/reduced/rc_%.spice: tests/cases/rc_%.spice | setup
	$(FEWER_NODES) reduce $<

build/reduced/coupled_%.spice: tests/cases/coupled_%.spice | setup
	$(FEWER_NODES) reduce $<

build/reduced/path_%.spice: tests/cases/path_%.spice | setup
	$(FEWER_NODES) reduce $<

# reduction, full and reduced transient of each scaling case, one after another on one thread
benchmark: | setup
	$(PYTHON) benches/scale.py $(BENCHMARKS:%=tests/cases/%.spice)

mesh-benchmark: | setup
	$(PYTHON) benches/scale.py tests/cases/rc_mesh_100x100.spice

characterise: $(GROUPS)

characterise-sample: $(SAMPLE_GROUPS)

# every characterised cell at every corner, outside CI; make -j1 JOBS=N runs one cell at a time on N workers
characterise-all: $(ALL_GROUPS)

# the other corners take their load index from the typical corner's group, and a flop's searches start from
# the constraint bounds of its committed group at the same corner
define corner_rules
build/cells/$(1)/%.lib: build/reduced/%.spice $(if $(filter $(TYPICAL),$(1)),,build/cells/$(TYPICAL)/%.lib) | setup
	$$(FEWER_NODES) characterise $$* --netlist $$< --corner $(1) --out build/cells/$(1) \
	    --jobs $$(JOBS) --work build/work/$(1)/$$* $(if $(filter $(TYPICAL),$(1)),,--max-cap-from build/cells/$(TYPICAL)/$$*.lib) \
	    $$(if $$(wildcard lib/$(1)/$$*.states.json),--constraints-from lib/$(1)/$$*.states.json)

build/lib/fewer_nodes__$(1).lib: $$(LIBRARY_$(1):%=lib/$(1)/%.lib) | setup
	$$(FEWER_NODES) library --corner $(1) --out $$@ $$(LIBRARY_$(1):%=lib/$(1)/%.lib)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

library: $(LIBRARIES)

# Yosys maps synth/datapath.v onto each corner's library and proves it; a library that cannot map is a miss
mapping: $(LIBRARIES) | setup
	$(PYTHON) -m fewer_nodes.timing.mapping $(LIBRARIES) --out build/map

# the sample reduced against its full extraction at every corner, as signoff compares them, with the
# error histograms in each cell's report
reduction-errors: $(REDUCTION_RECORDS) $(SAMPLE:%=build/reports/%.errors.png)

define reduction_rules
build/reports/%.reduction.$(1).json: build/reduced/%.spice build/extracted/%.spice lib/$(TYPICAL)/%.lib | setup
	$$(PYTHON) benches/reduction.py $$* --corner $(1) --full build/extracted/$$*.spice --jobs $$(JOBS) \
	    --work build/work/reduction/$(1) --record build/reports
endef
$(foreach corner,$(CORNERS),$(eval $(call reduction_rules,$(corner))))

build/reports/%.errors.png: $(foreach corner,$(CORNERS),build/reports/%.reduction.$(corner).json) | setup
	$(FEWER_NODES) histograms $* --records build/reports --corners $(CORNERS) --report build/reports/$*.md --plot $@

# every characterised group is committed, in the library or not, since the reduction bench takes each
# cell's load index from its typical group
commit-lib: $(ALL_GROUPS)
	$(foreach corner,$(CORNERS),mkdir -p lib/$(corner) && cp $(CHARACTERISED:%=build/cells/$(corner)/%.lib) $(CHARACTERISED:%=build/cells/$(corner)/%.states.json) lib/$(corner)/;)
	$(FEWER_NODES) refinement build/cells --out reports/grid-refinement.md

commit-reports: reduction-errors $(SAMPLE:%=build/reduced/%.spice) build/reduced/$(KIT)__sdfrtp_4.spice $(STRIPLINES:%=build/reduced/%.spice) $(COUPLED_LINES:%=build/reduced/%.spice) $(INTERCONNECT:%=build/reduced/%.spice)
	mkdir -p reports
	cp $(SAMPLE:%=build/reports/%.md) build/reports/$(KIT)__sdfrtp_4.md $(STRIPLINES:%=build/reports/%.md) $(COUPLED_LINES:%=build/reports/%.md) $(INTERCONNECT:%=build/reports/%.md) reports/

# the sample characterised from the full extraction at every corner, on the committed load index
baseline: $(EXTRACTED) | setup
	for corner in $(CORNERS); do \
	    for cell in $(SAMPLE); do \
	        $(FEWER_NODES) characterise $$cell --netlist build/extracted/$$cell.spice --corner $$corner \
	            --out build/baseline/cells/$$corner --jobs $(JOBS) --work build/baseline/work/$$corner/$$cell \
	            --max-cap-from lib/$(TYPICAL)/$$cell.lib || exit 1; \
	    done; \
	    $(FEWER_NODES) library --corner $$corner --out build/baseline/lib/fewer_nodes__$$corner.lib \
	        $(SAMPLE:%=build/baseline/cells/$$corner/%.lib) || exit 1; \
	done

clean:
	rm -rf build
