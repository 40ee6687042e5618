# lake-ember: simulation, tests and sign-off
CORNER ?= tt
TEMP ?= 27
VIN ?= 0.2
JOBS ?= 3

VENV = .venv
PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/installed

.PHONY: venv sim vmin vmin-bare crossings model test signoff datasheet clean

# Python environment, rebuilt when requirements.txt changes
venv: $(STAMP)

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

sim: $(STAMP)
	$(PYTHON) -m lake_ember.run sim --corner $(CORNER) --temp $(TEMP) --vin $(VIN)

vmin: $(STAMP)
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP)

vmin-bare: $(STAMP)
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP) --bare

# shortest benches at the crossings of the specification's ranges
crossings: $(STAMP)
	$(PYTHON) -m lake_ember.run crossings -j $(JOBS)

# input sweep and a 1 nF store on the model, fitted at tt
model: $(STAMP)
	$(PYTHON) -m lake_ember.model_bench --sweep

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# the post commands call python3 from PATH, so the environment goes first on it
signoff: $(STAMP)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lake_ember.toml

# needs the figures of a finished sign-off run
datasheet: $(STAMP)
	$(PYTHON) -m lake_ember.datasheet

clean:
	rm -rf build
