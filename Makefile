PYTHON ?= python3
JOBS ?= $(shell nproc)
TOOL_BUILD ?= build/tool
TOOL := $(TOOL_BUILD)/indels
SIM := PYTHONPATH=python $(PYTHON) -m indels_sim
CONFIG := signoff/indels.toml signoff/indels.limits.toml

LISTS := PYTHONPATH=python $(PYTHON) -m indels_sim.lists

# The library's cells and corners are the ones that signoff/indels.toml lists.
CELLS := $(shell $(LISTS) cells)
ifeq ($(strip $(CELLS)),)
$(error cannot read the cell list from signoff/indels.toml)
endif
CORNERS := $(shell $(LISTS) corners)
ifeq ($(strip $(CORNERS)),)
$(error cannot read the corners from signoff/indels.toml)
endif
TYPICAL := $(firstword $(filter typ_%,$(CORNERS)))

# indels char writes Liberty for the cells it knows, pdly4 with one arc for each
# trim code.
CHARACTERISED := $(shell $(LISTS) characterised)
ifeq ($(strip $(CHARACTERISED)),)
$(error cannot read the characterised cells from python/indels_sim/char.py)
endif

GDS := $(CELLS:%=build/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/indels_%.lib)
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
GROUPS := $(foreach corner,$(CORNERS),$(CHARACTERISED:%=build/groups/$(corner)/%.lib))
KIT_CELLS := $(shell $(LISTS) kit_cells)
ifeq ($(strip $(KIT_CELLS)),)
$(error cannot read the kit cells of the benches from python/indels_sim/benches.py)
endif
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
CHAR_SOURCES := $(addprefix python/indels_sim/,__main__.py char.py corners.py ngspice.py liberty.py outputs.py)
SOFT := build/soft/indels_soft

.PHONY: all tool cells extracted lib soft study views test ctest pytest signoff pending clean FORCE

all: cells lib soft study

# TOOL
# cmake relinks the tool only when a source changed, and the views below are
# remade only when the tool is newer than they are.
$(TOOL): FORCE
	cmake -S . -B $(TOOL_BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(TOOL_BUILD) -j $(JOBS)

tool: $(TOOL)

# CELL VIEWS
cells: build/indels_site.lef $(GDS)

build/indels_site.lef: $(TOOL)
	@mkdir -p build
	$(TOOL) site -o $@

build/%.gds build/%.lef: cells/%.spice $(TOOL)
	@mkdir -p build
	$(TOOL) cell $* -o build/$*.gds

# LIBERTY AND VERILOG
extracted: $(EXTRACTED)

build/extracted/%.spice: build/%.gds cells/%.spice $(CONFIG)
	signoff extract signoff/indels.toml $*

# Each char run takes JOBS ngspice runs at once, every core by default, so the
# Liberty needs no -j of make's own.
.SECONDEXPANSION:
build/groups/%.lib: build/extracted/$$(notdir $$*).spice build/$$(notdir $$*).lef $(CHAR_SOURCES) $(CONFIG) | $(TOOL)
	@mkdir -p $(dir $@)
	$(TOOL) char $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -o $@ --jobs $(JOBS)

build/lib/indels_%.lib: $(foreach cell,$(CHARACTERISED),build/groups/%/$(cell).lib) python/indels_sim/liberty.py
	@mkdir -p build/lib
	$(SIM) merge --corner $* -o $@ $(filter build/groups/%,$^)

$(VERILOG) &: build/lib/indels_$(TYPICAL).lib python/indels_sim/verilog.py
	$(SIM) verilog $< -o build/verilog

lib: $(LIBERTY) $(VERILOG)

# Keep the cell groups, which make would delete as intermediate files.
.SECONDARY: $(GROUPS)

# ROUTED BLOCK
# The block's netlist chains the library's logic cells, and OpenROAD inserts the
# fillers, so the block grows with the cell list of signoff/indels.toml. The flow
# times it with the typical Liberty.
soft: $(SOFT).gds

build/template.tcl: $(TOOL)
	$(TOOL) template -o $@

$(SOFT).v build/soft/settings.tcl &: $(CELLS:%=build/%.lef) python/indels_sim/soft.py $(CONFIG)
	$(SIM) soft -o build/soft

$(SOFT).odb $(SOFT).def $(SOFT).spef &: $(SOFT).v build/soft/settings.tcl build/template.tcl build/indels_site.lef \
		build/lib/indels_$(TYPICAL).lib flow/soft/soft.tcl flow/soft/procs.tcl
	JOBS=$(JOBS) openroad -exit -no_init flow/soft/soft.tcl > build/soft/flow.log 2>&1 || \
		{ tail -n 20 build/soft/flow.log; echo "flow/soft failed, see build/soft/flow.log"; exit 1; }
	@cat build/soft/report.txt

$(SOFT).gds: $(SOFT).def $(GDS) flow/soft/def2gds.py
	PYTHONPATH=python $(PYTHON) flow/soft/def2gds.py $< $@

# STUDIES
# The benches compare our cells with the kit's, which signoff extracts too.
STUDY_SOURCES := $(wildcard benches/*.sp) $(addprefix python/indels_sim/,__main__.py benches.py study.py char.py ngspice.py corners.py outputs.py)

build/extracted/sg13g2_%.spice: $(CONFIG)
	signoff extract signoff/indels.toml sg13g2_$*

study: build/study/study.md

build/study/study.md: $(EXTRACTED) $(KIT_EXTRACTED) $(CELLS:%=build/%.lef) $(STUDY_SOURCES)
	$(SIM) study -o build/study --jobs $(JOBS)

# Copies the rebuilt LEF, Liberty and Verilog models to where signoff's
# rebuilt check holds them.
views: cells lib
	@mkdir -p lef lib
	cp build/indels_site.lef $(CELLS:%=build/%.lef) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) cells/

# TESTS AND SIGN-OFF
test: all ctest pytest signoff

ctest: tool
	ctest --test-dir $(TOOL_BUILD) --output-on-failure

pytest: all
	$(PYTHON) -m pytest -q tests

# Prints the pending list whatever the verdict, then passes the verdict on.
signoff: all
	@status=0; signoff run signoff/indels.toml || status=$$?; \
	echo; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
