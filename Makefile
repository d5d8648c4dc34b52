# albvga

CONFIG := signoff/albvga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= ac
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIM_DIR = build/signoff/albvga.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all venv function bench test pytest signoff sweeps plots crossings results clean

all: function

# Python packages of the measurements, in a venv of the project's own
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole circuit from power-up at one corner
function: venv
	signoff sim $(CONFIG) function --corner $(CORNER)
	@cat $(call SIM_DIR,function)/post.log

# any one bench at one corner
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement tests, then the whole sign-off
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v tests

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# device figures the budgets rest on
sweeps: venv
	$(PYTHON) -m measure.device_sweeps doc/device_sweeps.md

# datasheet curves at the five corners
plots: venv
	$(PYTHON) -m measure.plots doc/plots

# each block's shortest bench at the crossings, outside CI
crossings: venv
	$(PYTHON) -m measure.crossings doc/crossings.md

# README table from the last signoff run
results: venv
	$(PYTHON) -m measure.results $(CONFIG) build/signoff/albvga/spec/values.csv README.md

clean:
	rm -rf build
