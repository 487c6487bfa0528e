# nitsize build and test
#
# make       builds every netlist and layout from source
# make test  runs the unit tests, builds, signs off the LDO and prints the open items

PYTHON ?= .venv/bin/python
NITSIZE = $(PYTHON) -m nitsize
DESIGN = designs/ldo/design.toml
SOURCES = $(wildcard nitsize/*.py nitsize/layout/*.py templates/*.j2) $(DESIGN)

.PHONY: all netlist layout unit signoff test clean

all: netlist layout

# Render the schematic
netlist: build/netlist/ldo.spice

build/netlist/ldo.spice: $(SOURCES)
	$(NITSIZE) netlist --design $(DESIGN) --output $@

# Draw the cells
layout: build/gds/ldo_pass.gds build/gds/ldo_divider.gds

build/gds/%.gds: $(SOURCES)
	$(NITSIZE) layout $* --design $(DESIGN) --output-dir build/gds

# Run the unit tests
unit:
	$(PYTHON) -m pytest -v tests

# Sign off the whole block, then print the open items
signoff: all
	signoff run signoff/ldo.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build
