# Every schematic, netlist and layout from source, then the tests and sign-off.

PYTHON ?= python3
DESIGN := design/tsense.toml
CELLS := tsense_pnp_array tsense_opamp tsense_bias tsense_ptat tsense_trim tsense_afe
DRAWN := tsense_pnp_array tsense_opamp tsense_bias

SCHEMATICS := $(CELLS:%=xschem/%.sch)
BUILT_SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
SOURCES := $(shell find src -name '*.py')

TOOL := $(PYTHON) -m reify_trim.cli
INSTALLED := build/.installed

.PHONY: all install schematics benches characterise budget size reading tc-study test pytest signoff bias-rc clean trim-study trim-seed

BUILT_BENCHES := build/benches/trim.sp

all: $(BUILT_SCHEMATICS) $(NETLISTS) $(LAYOUTS) $(BUILT_BENCHES)

# the package and its test extras, once for each change of pyproject.toml
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

# The tool writes the schematics into build/ from the design file. The committed copies in
# xschem/ are netlisted, and sign-off's rebuilt check holds them equal to the fresh ones.
$(BUILT_SCHEMATICS) &: $(SOURCES) $(DESIGN) $(INSTALLED)
	$(TOOL) schematic --design $(DESIGN) --out build/xschem

schematics: $(BUILT_SCHEMATICS)
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# The trim bench holds the reading constants, so the tool writes it from the design file.
# The committed copy is the one simulated, and sign-off's rebuilt check holds it equal.
$(BUILT_BENCHES): $(DESIGN) $(SOURCES) $(INSTALLED)
	$(TOOL) trim --design $(DESIGN) --out $@

benches: $(BUILT_BENCHES)
	cp $(BUILT_BENCHES) benches/

# Output trim against VBE trim on CI's samples, outside CI: about 90 runs of 20 to 40 s.
STUDY_SAMPLES ?= 30
STUDY_JOBS ?= 6
trim-study: $(NETLISTS) $(INSTALLED)
	$(TOOL) trim --study --design $(DESIGN) --out build/benches/trim_study.sp
	signoff sim signoff/trim_study.toml trim_study --schematic --samples $(STUDY_SAMPLES) -j $(STUDY_JOBS) \
		--out build/trim_study
	$(TOOL) trim-study build/trim_study --design $(DESIGN)

# CI's trim bench on another draw of samples, to count the runs that end
SEED ?= 2
trim-seed: $(NETLISTS) $(BUILT_BENCHES)
	signoff sim signoff/tsense.toml trim --schematic --samples 30 --seed $(SEED) -j $(STUDY_JOBS) \
		--out build/trim_seed$(SEED)

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(SCHEMATICS) $(INSTALLED)
	$(PYTHON) -m reify_trim.schematic $< build/netlist

$(LAYOUTS) &: $(SOURCES) $(DESIGN) $(INSTALLED)
	$(TOOL) layout --design $(DESIGN) --out build/gds

# Kit facts for the budget. This takes about 6 minutes on 6 cores, so CI reads the committed file.
characterise: $(INSTALLED)
	$(TOOL) characterise --out design/kit_sky130.toml

budget: $(INSTALLED)
	$(TOOL) budget --thesis --design $(DESIGN)

# The design files are generated and committed. The sizing takes seconds; the reading
# constants need the netlists, so a new sizing is followed by make, make schematics and
# make reading.
size: $(INSTALLED)
	$(TOOL) size

reading: $(NETLISTS)
	$(TOOL) reading --design $(DESIGN)

# The output trim and trimmed error of the nominal block on sign-off's models and on the kit's
# TC-aware models, which sign-off cannot show, with its own check against a hand figure
tc-study: $(NETLISTS)
	$(TOOL) tc-study --design $(DESIGN) --netlists build/netlist --out build/tc_study

test: pytest tc-study signoff bias-rc

pytest: all
	$(PYTHON) -m pytest -q
	for cell in $(DRAWN); do $(TOOL) check-guard-ring build/gds/$$cell.gds $$cell || exit 1; done
	$(TOOL) budget --thesis --check --design $(DESIGN)
	$(TOOL) check-transform --design $(DESIGN)
	$(TOOL) check-corner-shift --design $(DESIGN)

# The offset row's Monte Carlo sigma against the budget's prediction, from the report just written
signoff: all
	signoff run signoff/tsense.toml
	$(TOOL) check-offset-prediction build/signoff/tsense/report.json --design $(DESIGN)

# Sign-off simulates tsense_bias on its capacitance-only netlist, because its rc netlist is too
# slow for CI (signoff/pending, tool:bias_rc_netlist). In its place the opamp bench runs once on
# the rc netlist, at tt and 27 C, against the gain row and the 20 mV output check.
bias-rc: all
	sed 's/^name = "tsense_bias"$$/&\nparasitics = "rc"/' signoff/tsense.toml > build/tsense_rc.toml
	grep -q '^parasitics = "rc"$$' build/tsense_rc.toml
	signoff sim build/tsense_rc.toml opamp --corner tt --at temp=27 --samples 0 --out build/bias_rc
	$(TOOL) check-rc-loop build/bias_rc/spec/opamp/tt_temp_27.0/run.log

clean:
	rm -rf build
