# emmcoil views and sign-off

SHELL := /bin/bash
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
XSCHEM_HOME := $(CURDIR)/$(BUILD)/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc
SIGNOFF := signoff run signoff/lna.toml -v
# The kit's LVS deck cannot read a spiral over GatPoly, so the same LVS also runs on views without the shields
SIGNOFF_LVS := signoff run signoff/lna_lvs.toml -v --only lvs
# Every device primitive at its cases: the kit's DRC, LVS and extraction
SIGNOFF_PRIMITIVES := signoff run signoff/primitives.toml -v
# Run the project's own sources, also in a copy whose venv was installed from elsewhere
export PYTHONPATH := $(CURDIR)
# Keep numerical libraries on one thread a process, because the substrate solve ran slower with more
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

SPIRALS := lg ld ls lp
CELLS := lg ld ls lp
SCHEMATICS := $(CELLS) lna
# Cells that the extraction writes: the spiral cells and the LNA, with its spirals and RF routes
EXTRACTED := $(CELLS) lna
BENCHES := lgq op bias sp stab ip3 p1db
VIEWS := $(BUILD)/stack.json \
	$(SPIRALS:%=$(BUILD)/gds/%.gds) \
	$(BUILD)/models/inductor2.lib \
	$(SCHEMATICS:%=$(BUILD)/netlists/%.spice) \
	$(BENCHES:%=$(BUILD)/netlists/%.spice) \
	$(EXTRACTED:%=$(BUILD)/extracted/%.spice) \
	$(EXTRACTED:%=$(BUILD)/extracted/%.coupling.spice) \
	$(CELLS:%=$(BUILD)/lvs/%.gds) \
	$(BUILD)/gds/lna.gds $(BUILD)/lvs/lna.gds \
	$(BUILD)/primitives/.written

# Time one step and keep its exit status
timed = start=$$(date +%s); echo "== $(1)"; $(2); status=$$?; \
	echo "== $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all views test checks setup schematics bench clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views checks
	@$(call timed,sign-off,$(SIGNOFF))
	@$(call timed,LVS without shields,$(SIGNOFF_LVS))
	@$(call timed,primitives sign-off,$(SIGNOFF_PRIMITIVES))

test: views
	@$(call timed,pytest,$(PYTHON) -m pytest -v tests)
	@$(call timed,shield and spiral checks,$(MAKE) --no-print-directory checks)
	@$(call timed,sign-off,$(SIGNOFF))
	@$(call timed,LVS without shields,$(SIGNOFF_LVS))
	@$(call timed,primitives sign-off,$(SIGNOFF_PRIMITIVES))

checks: setup $(SPIRALS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/lna.gds
	$(PYTHON) -m emmcoil.checks.shield --build $(BUILD) $(SPIRALS)
	$(PYTHON) -m emmcoil.checks.spiral --build $(BUILD) $(SPIRALS)
	$(PYTHON) -m emmcoil.checks.placed --build $(BUILD) lna
	$(PYTHON) -m emmcoil.checks.loops --build $(BUILD) lna

views: setup $(VIEWS)

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@command -v pdftotext >/dev/null || { [ "$$(id -u)" = 0 ] && apt-get install -y -qq poppler-utils; } || \
		{ echo "pdftotext is missing: install Debian's poppler-utils"; exit 1; }
	@for tool in xschem magic ngspice signoff; do command -v $$tool >/dev/null || \
		{ echo "$$tool is missing from PATH; the project needs it"; exit 1; }; done
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

$(BUILD)/stack.json: $(VENV)/.installed emmcoil/stack.py
	$(PYTHON) -m emmcoil.stack --build $(BUILD)

$(BUILD)/gds/%.gds $(BUILD)/spirals/%.json: cells/$$*/layout.py $(BUILD)/stack.json $(wildcard emmcoil/draw/*.py)
	$(PYTHON) cells/$*/layout.py --build $(BUILD)

# The LNA places the spiral cells at its floorplan and records its RF routes
$(BUILD)/gds/lna.gds $(BUILD)/routes/lna.json &: cells/lna/layout.py cells/lna/floorplan.csv \
		$(SPIRALS:%=$(BUILD)/gds/%.gds) $(BUILD)/stack.json $(wildcard emmcoil/draw/*.py) emmcoil/placement.py
	$(PYTHON) cells/lna/layout.py --build $(BUILD)

$(BUILD)/models/inductor2.lib: $(SPIRALS:%=$(BUILD)/spirals/%.json) $(wildcard emmcoil/model/*.py)
	$(PYTHON) -m emmcoil.model --build $(BUILD) $(SPIRALS)

$(SCHEMATICS:%=$(BUILD)/netlists/%.spice): $(BUILD)/netlists/%.spice: cells/$$*/$$*.sch xschemrc symbols/inductor2.sym symbols/nmos_finger.sym \
		$(foreach spiral,$(SPIRALS),cells/$(spiral)/$(spiral).sch)
	@mkdir -p $(XSCHEM_HOME)/.xschem $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' -o $(CURDIR)/$(@D) --netlist_filename $(@F) cells/$*/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

$(BENCHES:%=$(BUILD)/netlists/%.spice): $(BUILD)/netlists/%.spice: benches/%.sch xschemrc $(wildcard cells/*/*.sch cells/*/*.sym symbols/*.sym)
	@mkdir -p $(XSCHEM_HOME)/.xschem $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) --netlist_filename $(@F) benches/$*.sch
	@grep -q '^\.control' $@ || { echo "xschem wrote no control section in $@"; rm -f $@; exit 1; }

$(EXTRACTED:%=$(BUILD)/extracted/%.spice): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlists/%.spice \
		$(BUILD)/models/inductor2.lib emmcoil/extract.py emmcoil/routes.py emmcoil/placement.py \
		$$(wildcard cells/$$*/floorplan.csv cells/$$*/budgets.csv) emmcoil/budgets.py
	$(PYTHON) -m emmcoil.extract --build $(BUILD) $*

$(BUILD)/extracted/lna.spice: $(BUILD)/routes/lna.json $(SPIRALS:%=$(BUILD)/netlists/%.spice)

# The extraction writes each cell's coupling file beside its netlist
$(EXTRACTED:%=$(BUILD)/extracted/%.coupling.spice): $(BUILD)/extracted/%.coupling.spice: $(BUILD)/extracted/%.spice
	@test -f $@ || { echo "the extraction wrote no $@"; exit 1; }

$(BUILD)/lvs/%.gds: $(BUILD)/gds/%.gds emmcoil/extract.py
	$(PYTHON) -m emmcoil.extract --build $(BUILD) --lvs-view $*

# Each case of the device primitives as a GDS and a netlist, named in signoff/primitives.toml
$(BUILD)/primitives/.written: tests/cases/primitives.py $(VENV)/.installed $(wildcard emmcoil/draw/*.py)
	$(PYTHON) tests/cases/primitives.py $(@D)
	touch $@

bench: setup
	$(PYTHON) -m emmcoil.timing

schematics: $(BUILD)/models/inductor2.lib
	$(PYTHON) -m emmcoil.schematic --build $(BUILD) $(SPIRALS)

clean:
	rm -rf $(BUILD) spec
