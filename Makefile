PYTHON ?= python3
JOBS ?= $(shell nproc)
TOOL_BUILD ?= build/tool
TOOL := $(TOOL_BUILD)/indels
# The library's cells are the ones that signoff/indels.toml lists.
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('signoff/indels.toml', 'rb'))['library']['cells']))")
ifeq ($(strip $(CELLS)),)
$(error cannot read the cell list from signoff/indels.toml)
endif
SIM := PYTHONPATH=python $(PYTHON) -m indels_sim
CORNERS := $(shell PYTHONPATH=python $(PYTHON) -c "from indels_sim.corners import load_config; print(' '.join(corner.name for corner in load_config('signoff/indels.toml').corners))")
ifeq ($(strip $(CORNERS)),)
$(error cannot read the corners from signoff/indels.toml)
endif
TYPICAL := $(firstword $(filter typ_%,$(CORNERS)))

.PHONY: all tool cells extracted lib views test ctest pytest signoff pending clean

all: tool cells lib

# TOOL
tool:
	cmake -S . -B $(TOOL_BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(TOOL_BUILD) -j $(JOBS)

# CELL VIEWS
cells: tool
	@mkdir -p build
	$(TOOL) site -o build/indels_site.lef
	@for cell in $(CELLS); do \
		echo "$(TOOL) cell $$cell -o build/$$cell.gds"; \
		$(TOOL) cell $$cell -o build/$$cell.gds || exit 1; \
	done

# LIBERTY AND VERILOG
extracted: cells
	signoff extract signoff/indels.toml $(CELLS)

# Each char run uses every core, so the runs go one after another.
lib: extracted
	@for corner in $(CORNERS); do \
		for cell in $(CELLS); do \
			echo "$(TOOL) char $$cell --corner $$corner -o build/groups/$$corner/$$cell.lib"; \
			$(TOOL) char $$cell --corner $$corner -o build/groups/$$corner/$$cell.lib || exit 1; \
		done; \
		$(SIM) merge --corner $$corner -o build/lib/indels_$$corner.lib \
			$(foreach cell,$(CELLS),build/groups/$$corner/$(cell).lib) || exit 1; \
	done
	$(SIM) verilog build/lib/indels_$(TYPICAL).lib -o build/verilog

# Copies the rebuilt LEF, Liberty and Verilog models to where signoff's
# rebuilt check holds them.
views: cells lib
	@mkdir -p lef lib
	cp build/indels_site.lef $(foreach cell,$(CELLS),build/$(cell).lef) lef/
	cp $(foreach corner,$(CORNERS),build/lib/indels_$(corner).lib) lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) cells/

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
