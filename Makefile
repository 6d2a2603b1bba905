# Every schematic, netlist and layout from source, then the tests and sign-off.

PYTHON ?= python3
PTAT_UNITS ?= 12
CELLS := tsense_pnp_array

SCHEMATICS := $(CELLS:%=xschem/%.sch)
BUILT_SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src -name '*.py')

.PHONY: all schematics test pytest signoff clean

all: $(BUILT_SCHEMATICS) $(NETLISTS) $(LAYOUTS)

# The tool writes the schematics into build/. The committed copies in xschem/ are netlisted,
# and sign-off's rebuilt check holds them equal to the fresh ones.
$(BUILT_SCHEMATICS) &: $(SOURCES)
	reify-trim schematic --out build/xschem --ptat-units $(PTAT_UNITS)

schematics: $(BUILT_SCHEMATICS)
	cp build/xschem/*.sch build/xschem/*.sym xschem/

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	$(PYTHON) -m reify_trim.schematic $< build/netlist

$(LAYOUTS) &: $(SOURCES)
	reify-trim layout --out build/gds --ptat-units $(PTAT_UNITS)

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q
	reify-trim check-guard-ring build/gds/tsense_pnp_array.gds tsense_pnp_array

signoff: all
	signoff run signoff/tsense.toml

clean:
	rm -rf build
