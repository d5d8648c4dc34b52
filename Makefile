# albvga

CONFIG := signoff/albvga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= ac
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIM_DIR = build/signoff/albvga.sim.$(1)/spec/$(1)/$(CORNER)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv layout layout-plot function bench test pytest signoff sweeps plots crossings cascade results datasheet clean

all: layout function

# Python packages of the measurements, in a venv of the project's own
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# vga_core drawn from the kit's device generators
layout: build/layout/vga_core.gds

# Magic prints every generated cell's box, so its output goes to a log and only the script's own
# lines and Magic's errors reach the terminal
build/layout/%.gds: layout/%.tcl cells/%.spice
	@mkdir -p build/layout
	@echo "magic: drawing $*, log in build/layout/$*.log"
	@$(MAGIC) $< > build/layout/$*.log 2>&1; status=$$?; \
	  grep -E '^$*\.tcl:|Error' build/layout/$*.log; \
	  echo "magic: $* exited with $$status, $$(grep -c 'Generating output' build/layout/$*.log) cells written"; \
	  exit $$status

# picture of the drawn core, with the klayout module of the kit's Python
layout-plot: layout
	$(PYTHON_EXE) measure/layout_plot.py build/layout/vga_core.gds doc/plots/vga_core_layout.png

# whole circuit from power-up at one corner
function: venv layout
	signoff sim $(CONFIG) function --corner $(CORNER)
	@cat $(call SIM_DIR,function)/post.log

# any one bench at one corner
bench: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement tests, then the whole sign-off
test: layout pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v tests

# The configurations run side by side, so that one fills the cores that another's last long runs
# leave idle; each log is printed whole once its run ends.
signoff: venv layout
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/signoff-$$name.log"; \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run signoff/$${entry#*:}.toml"; \
	  cat build/signoff-$${entry#*:}.log; \
	done; \
	exit $$status

# device figures the budgets rest on
sweeps: venv layout
	$(PYTHON) -m measure.device_sweeps doc/device_sweeps.md

# datasheet curves at the five corners
plots: venv layout
	$(PYTHON) -m measure.plots doc/plots

# each block's shortest bench and the binding-row benches at the crossings
crossings: venv layout
	$(PYTHON) -m measure.crossings doc/crossings.md

# two stage models in cascade, parameters fitted at the five corners
cascade: venv layout
	$(PYTHON) -m measure.cascade doc/cascade.md doc/plots/cascade.png

# README table from the last signoff run
results: venv
	$(PYTHON) -m measure.results $(CONFIG) build/signoff/albvga/spec/values.csv README.md

# datasheet tables from the last whole signoff run of each configuration
datasheet: venv
	$(PYTHON) -m measure.datasheet $(CONFIG) build/signoff doc/datasheet.md

clean:
	rm -rf build
