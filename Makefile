# lake-ember: simulation, tests and sign-off
CORNER ?= tt
TEMP ?= 27
VIN ?= 0.2
JOBS ?= 3
NETLIST ?= schematic

JOINED = build/joined/ring_core.spice
JOINED_SOURCES = layout/ring_core.tcl ip/ring_core.spice ip/st_stage.spice ip/ring.spice ip/buffer.spice \
	lake_ember/join_parallel.py signoff/ring_core.toml signoff/ring_core.limits.toml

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

# ring_core schematic, or NETLIST=extracted for the core that lake_ember's sign-off simulates
CORE = $(if $(filter extracted,$(NETLIST)),$(JOINED))

sim: $(STAMP) $(CORE)
	$(PYTHON) -m lake_ember.run sim --corner $(CORNER) --temp $(TEMP) --vin $(VIN) --netlist $(NETLIST)

vmin: $(STAMP) $(CORE)
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP) --netlist $(NETLIST)

vmin-bare: $(STAMP)
	$(PYTHON) -m lake_ember.run vmin --corner $(CORNER) --temp $(TEMP) --bare --netlist $(NETLIST)

# shortest benches at the crossings of the specification's ranges
crossings: $(STAMP) $(CORE)
	$(PYTHON) -m lake_ember.run crossings -j $(JOBS) --netlist $(NETLIST)

# input sweep and a 1 nF store on the model, fitted at tt from the core that lake_ember's sign-off
# simulates
model: joined
	$(PYTHON) -m lake_ember.model_bench --sweep

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# the post commands call python3 from PATH, so the environment goes first on it
signoff: joined
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lake_ember.toml

# reads the latest sign-off runs of lake_ember and ring_core and simulates nothing
datasheet: $(STAMP)
	$(PYTHON) -m lake_ember.datasheet

clean:
	rm -rf build

# ring_core layout: draw, compare with the schematic, extract
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout lvs pex joined layout-plot

layout:
	mkdir -p build && rm -f build/layout/ring_core.gds
	$(MAGIC) layout/ring_core.tcl < /dev/null > build/layout.log 2>&1 || true
	@grep "^ring_core:" build/layout.log
	@test -s build/layout/ring_core.gds || { tail -20 build/layout.log; echo "make layout: no GDS written, see build/layout.log"; exit 1; }

# Shorted dummies are dropped from the extracted netlist, as sign-off does, and the schematic's
# estimated wire loads are left out of the comparison.
lvs: layout
	rm -rf build/lvs && mkdir -p build/lvs
	cd build/lvs && LAYOUT_GDS=../layout/ring_core.gds EXTRACT_MODE=lvs NETLIST=extracted.spice \
		$(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1 || true
	@test -s build/lvs/extracted.spice || { tail -20 build/lvs/extract.log; echo "make lvs: extraction failed"; exit 1; }
	awk '!($$1 ~ /^X/ && $$2 == $$3 && $$3 == $$4)' build/lvs/extracted.spice > build/lvs/ring_core.spice
	netgen -batch lvs "build/lvs/ring_core.spice ring_core" "ip/ring_core.spice ring_core" \
		layout/lvs_setup.tcl build/lvs/report.txt > build/lvs/netgen.log 2>&1 || true
	@grep -q "Circuits match uniquely" build/lvs/report.txt && ! grep -qi "property errors" build/lvs/report.txt \
		|| { tail -30 build/lvs/netgen.log; echo "make lvs: ring_core does not match, see build/lvs/report.txt"; exit 1; }
	@echo "make lvs: ring_core matches ip/ring_core.spice"

# capacitance only
pex: layout
	mkdir -p build/pex
	cd build/pex && LAYOUT_GDS=../layout/ring_core.gds EXTRACT_MODE=pex NETLIST=ring_core.spice \
		$(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1 || true
	@test -s build/pex/ring_core.spice || { tail -20 build/pex/extract.log; echo "make pex: extraction failed"; exit 1; }
	@echo "make pex: $$(grep -c '^C' build/pex/ring_core.spice) capacitors in build/pex/ring_core.spice"

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/ring_core.gds doc/plots/ring_core_layout.png

# The core as lake_ember's sign-off simulates it: sign-off's own extraction of the drawn ring_core,
# taken through ring_core's configuration (which simulates it device by device), with the copies
# of each device that the schematic writes with m joined back into one device with m and mult.
# The ring's devices, which the schematic writes one by one, stay one by one.
joined: $(STAMP) layout
	signoff extract signoff/ring_core.toml ring_core
	$(PYTHON) -m lake_ember.join_parallel build/extracted/ring_core.spice ip/ring_core.spice ring_core \
		$(JOINED)

# the same, only when the file is missing or older than what it is made from
$(JOINED): $(JOINED_SOURCES) | $(STAMP)
	@$(MAKE) --no-print-directory joined || { echo "make: could not build $(JOINED), see the lines above"; exit 1; }
