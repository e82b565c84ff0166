PYTHON ?= .venv/bin/python
FEWER_NODES = $(PYTHON) -m fewer_nodes.cli
JOBS ?= 2
KIT = sky130_fd_sc_hd
CELLS = $(addprefix $(KIT)__,a221oi_1 xnor3_1 mux4_2 fa_2 ebufn_8 sdfrtp_4 inv_1 dfrtp_1)
SAMPLE = $(addprefix $(KIT)__,a221oi_1 inv_1)
CORNER = tt_025C_1v80
# a221oi_1 and inv_1 miss the kit median at tt and are left out, as signoff/pending lists
LIBRARY_CELLS =

EXTRACTED = $(CELLS:%=build/extracted/%.spice)
REDUCED = $(CELLS:%=build/reduced/%.spice)
GROUPS = $(SAMPLE:%=build/cells/$(CORNER)/%.lib)

.PHONY: all setup test extract reduce characterise library commit-lib commit-reports baseline clean

all: reduce library characterise

setup: .venv/bin/python

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

test: setup
	$(PYTHON) -m pytest -q

extract: $(EXTRACTED)

build/extracted/%.spice:
	extract/extract.sh $*

reduce: $(REDUCED)

build/reduced/%.spice: build/extracted/%.spice | setup
	$(FEWER_NODES) reduce $<

characterise: $(GROUPS)

build/cells/$(CORNER)/%.lib: build/reduced/%.spice | setup
	$(FEWER_NODES) characterise $* --netlist $< --corner $(CORNER) --out build/cells/$(CORNER) \
	    --jobs $(JOBS) --work build/work/$(CORNER)/$*

library: build/lib/fewer_nodes__$(CORNER).lib

build/lib/fewer_nodes__$(CORNER).lib: $(LIBRARY_CELLS:%=lib/$(CORNER)/%.lib) | setup
	$(FEWER_NODES) library --corner $(CORNER) --out $@ $(LIBRARY_CELLS:%=lib/$(CORNER)/%.lib)

commit-lib: $(GROUPS)
	mkdir -p lib/$(CORNER)
	cp $(GROUPS) lib/$(CORNER)/

commit-reports: $(SAMPLE:%=build/reduced/%.spice)
	mkdir -p reports
	cp $(SAMPLE:%=build/reports/%.md) reports/

baseline: $(EXTRACTED) | setup
	for cell in $(SAMPLE); do \
	    $(FEWER_NODES) characterise $$cell --netlist build/extracted/$$cell.spice --corner $(CORNER) \
	        --out build/baseline/cells/$(CORNER) --jobs $(JOBS) --work build/baseline/work/$$cell || exit 1; \
	done
	$(FEWER_NODES) library --corner $(CORNER) --out build/baseline/lib/fewer_nodes__$(CORNER).lib \
	    $(SAMPLE:%=build/baseline/cells/$(CORNER)/%.lib)

clean:
	rm -rf build
