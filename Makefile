# Every schematic, netlist and layout from source, then the tests and sign-off.

PYTHON ?= python3
PTAT_UNITS ?= 12
CELLS := tsense_pnp_array

SCHEMATICS := $(CELLS:%=xschem/%.sch)
BUILT_SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src -name '*.py')

TOOL := $(PYTHON) -m reify_trim.cli
INSTALLED := build/.installed

.PHONY: all install schematics characterise budget test pytest signoff clean

all: $(BUILT_SCHEMATICS) $(NETLISTS) $(LAYOUTS)

# the package and its test extras, once for each change of pyproject.toml
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

# The tool writes the schematics into build/. The committed copies in xschem/ are netlisted,
# and sign-off's rebuilt check holds them equal to the fresh ones.
$(BUILT_SCHEMATICS) &: $(SOURCES) $(INSTALLED)
	$(TOOL) schematic --out build/xschem --ptat-units $(PTAT_UNITS)

schematics: $(BUILT_SCHEMATICS)
	cp build/xschem/*.sch build/xschem/*.sym xschem/

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(INSTALLED)
	$(PYTHON) -m reify_trim.schematic $< build/netlist

$(LAYOUTS) &: $(SOURCES) $(INSTALLED)
	$(TOOL) layout --out build/gds --ptat-units $(PTAT_UNITS)

# Kit facts for the budget. This takes about 6 minutes on 6 cores, so CI reads the committed file.
characterise: $(INSTALLED)
	$(TOOL) characterise --out design/kit_sky130.toml

budget: $(INSTALLED)
	$(TOOL) budget --thesis

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q
	$(TOOL) check-guard-ring build/gds/tsense_pnp_array.gds tsense_pnp_array
	$(TOOL) budget --thesis --check

signoff: all
	signoff run signoff/tsense.toml

clean:
	rm -rf build
