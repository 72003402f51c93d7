PYTHON ?= python3
JOBS ?= $(shell nproc)
TOOL_BUILD ?= build/tool
TOOL := $(TOOL_BUILD)/indels
# The library's cells are the ones that signoff/indels.toml lists.
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('signoff/indels.toml', 'rb'))['library']['cells']))")
ifeq ($(strip $(CELLS)),)
$(error cannot read the cell list from signoff/indels.toml)
endif

.PHONY: all tool cells views test ctest pytest signoff pending clean

all: tool cells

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

# Copies the rebuilt LEF into lef/, where signoff's rebuilt check holds them.
views: cells
	@mkdir -p lef
	cp build/indels_site.lef $(foreach cell,$(CELLS),build/$(cell).lef) lef/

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
