# lake-ember: simulation, tests and sign-off
CORNER ?= tt
TEMP ?= 27
VIN ?= 0.2
PYTHON ?= python3

.PHONY: sim vmin vmin-bare model test signoff datasheet clean

sim:
	$(PYTHON) -m lake_ember.run sim --corner $(CORNER) --temp $(TEMP) --vin $(VIN)

vmin:
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP)

vmin-bare:
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP) --bare

# input sweep and a 1 nF store on the model, fitted at tt
model:
	$(PYTHON) -m lake_ember.model_bench --sweep

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lake_ember.toml

# needs the figures of a finished sign-off run
datasheet:
	$(PYTHON) -m lake_ember.datasheet

clean:
	rm -rf build
