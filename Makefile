# nitsize build and test
#
# make       builds the gm/ID tables, every netlist and layout from source,
#            and the reduced extraction of each drawn cell
# make test  runs the unit tests, searches the sizing again, builds, compares
#            the reduced extraction with Magic's full one at tt, signs off
#            the LDO (which compares the rebuilt sizing and parasitic table with
#            the committed ones) and prints the open items

PYTHON ?= .venv/bin/python
NITSIZE = $(PYTHON) -m nitsize
DESIGN = designs/ldo/design.toml
SIZING = designs/ldo/sizing.toml
SPECIFICATION = designs/ldo/specification.toml
SOURCES = $(wildcard nitsize/*.py nitsize/layout/*.py templates/*.j2) $(DESIGN) $(SIZING)

PDK_ROOT ?= /opt/pdk
KIT_NGSPICE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# Kit files that a sweep reads, as nitsize/tables.py's MODEL_FILES names them
TABLE_MODELS = $(addprefix $(KIT_NGSPICE)/, .spiceinit models/cornerMOShv.lib models/sg13g2_moshv_mod.lib \
	models/sg13g2_moshv_parm.lib models/sg13g2_svaricaphv_mod.lib osdi/psp103.osdi osdi/psp103_nqs.osdi \
	osdi/r3_cmc.osdi osdi/mosvar.osdi)
TABLE_DEVICES = sg13_hv_nmos sg13_hv_pmos
TABLE_CORNERS = tt ss_cold ss_hot ff_cold ff_hot
TABLES = $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),build/tables/$(device)_$(corner).npz))
CHARTS = $(foreach device,$(TABLE_DEVICES),build/tables/charts/$(device)_tt.png)

.PHONY: all tables charts netlist layout reduced parasitics extracted-ea sizing-check compare-short unit signoff test clean

all: tables charts netlist layout reduced

# Sweep the gm/ID tables. They depend on the sweep code (the sweep, its
# runner and the configuration readers), the kit's model files and the
# corners of the locked specification only, so that a planted fault's make
# does not sweep them again.
tables: $(TABLES)

$(TABLES) &: nitsize/tables.py nitsize/runner.py nitsize/config.py signoff/ldo.limits.toml $(TABLE_MODELS)
	$(NITSIZE) tables --output build/tables

# Draw the gm/ID charts at tt
charts: $(CHARTS)

$(CHARTS) &: nitsize/chart.py nitsize/lookup.py $(TABLES)
	$(NITSIZE) chart --folder build/tables --corner tt --output build/tables/charts

# Render the schematic
netlist: build/netlist/ldo.spice

build/netlist/ldo.spice: $(SOURCES)
	$(NITSIZE) netlist --design $(DESIGN) --output $@

# Draw the cells
layout: build/gds/ldo_pass.gds build/gds/ldo_divider.gds build/gds/ldo_ea.gds build/gds/ldo.gds

build/gds/%.gds: $(SOURCES)
	$(NITSIZE) layout $* --design $(DESIGN) --output-dir build/gds

# Extract each drawn cell with Magic, parasitics "rc", and reduce it. signoff
# takes the reduced netlist as the cell's extracted one, so the extraction
# empties the var reduced to get Magic's full netlist. A planted fault's
# copy runs these rules too and reduces its own drawing.
DRAWN = ldo_pass ldo_divider ldo_ea ldo
EXTRACTED = $(foreach cell,$(DRAWN),build/extracted/$(cell).spice)
REDUCED = $(foreach cell,$(DRAWN),build/reduced/$(cell).spice)

# Name the full netlists too, so that make keeps them for the comparison
reduced: $(EXTRACTED) $(REDUCED)

build/extracted/%.spice: build/gds/%.gds build/netlist/ldo.spice signoff/ldo.toml
	PDK_ROOT=$(PDK_ROOT) signoff extract signoff/ldo.toml $* -D reduced=

build/reduced/%.spice: build/extracted/%.spice nitsize/reduce.py nitsize/parasitics.py
	$(NITSIZE) reduce $*

# Tabulate the extraction's parasitics. The sizing's rounds write the
# committed table, designs/ldo/parasitics_drawn.toml, with the same paths,
# and signoff's rebuilt check compares the two.
parasitics: build/sizing/parasitics_drawn.toml

build/sizing/parasitics_drawn.toml: build/extracted/ldo_ea.spice build/netlist/ldo.spice nitsize/parasitics.py
	$(NITSIZE) parasitics --netlist build/extracted/ldo_ea.spice --schematic build/netlist/ldo.spice --output $@

# Put the extracted error amplifier in place of its schematic in the block's
# schematic, for runs outside CI with -D schematic=build/extracted_ea/ldo.spice
extracted-ea: build/extracted_ea/ldo.spice

build/extracted_ea/ldo.spice: build/netlist/ldo.spice build/extracted/ldo_ea.spice
	mkdir -p $(@D)
	awk '/^\.subckt ldo_ea /{skip=1} !skip{print} /^\.ends ldo_ea/{skip=0}' build/netlist/ldo.spice > $@.partial
	cat build/extracted/ldo_ea.spice >> $@.partial
	mv $@.partial $@

# Search the sizing again with the committed seed, trials and search table,
# for signoff's rebuilt check. make itself renders from the committed file
# and never searches; the rounds run outside CI. The judgement of the
# committed sizing with its drawn table (nitsize size --check) is a unit
# test, listed as a miss while it fails.
sizing-check: tables
	$(NITSIZE) size --specification $(SPECIFICATION) --once --output-dir build/sizing

# Run the unit tests; the lookup's tests read the tables
unit: tables
	$(PYTHON) -m pytest -v tests

# Compare the routed block's reduced extraction with Magic's full netlist
# at tt: one dropout sweep and one stb run at the pm row's least-margin
# load. The whole comparison at ss_cold (nitsize compare) runs outside CI.
compare-short: all
	$(NITSIZE) compare --short --block --corner tt --jobs 2

# Sign off the whole block, then print the open items. The parasitic table
# is built here for signoff's rebuilt check, and not in all.
signoff: all parasitics
	signoff run signoff/ldo.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run the unit tests and the sizing rerun side by side, one thread each,
# then the short comparison, then sign off
test: tables
	$(MAKE) -j2 --output-sync=target unit sizing-check
	$(MAKE) compare-short
	$(MAKE) signoff

clean:
	rm -rf build
