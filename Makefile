PYTHON ?= python3
CONFIG := signoff/ldo.toml

.PHONY: setup test pytest signoff datasheet crossings layout extract layout-plot rules schematic compare model yield clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

# the regulator, then the drawn core on its own
signoff: extract
	status=0; \
	for config in $(CONFIG) signoff/bgr_core.toml; do signoff run $$config || status=1; done; \
	exit $$status

test: pytest rules signoff

# the datasheet's curves and table of characteristics from the last whole run of signoff/ldo.toml
SPEC := build/signoff/ldo/spec

datasheet:
	$(PYTHON) -m cutrail.plots $(SPEC) doc/plots
	$(PYTHON) -m cutrail.datasheet $(SPEC) doc/characteristics.rst doc/trim_table.rst

# the shortest bench of the bandgap, the regulator and the start-up at the crossings, outside CI, for doc/crossings.md
CROSSINGS := build/crossings
CROSSING_CORNERS := slow_hot,fast_cold,fast_hot_low,slow_mos_bcs,fast_mos_wcs

crossings: setup
	rm -rf $(CROSSINGS)
	for bench in bgloop psrr restart; do \
		signoff sim crossings/ldo_crossings.toml $$bench --corner $(CROSSING_CORNERS) --out $(CROSSINGS)/$$bench; \
	done
	$(PYTHON) -m cutrail.crossings $(CROSSINGS) > $(CROSSINGS)/table.md
	cat $(CROSSINGS)/table.md

# the drawn bandgap core and its picture
layout:
	mkdir -p build/gds
	$(PYTHON) layout/bgr_core.py build/gds/bgr_core.gds

# the netlist that the benches simulate, with the dummies dropped and the fingers joined
extract: layout
	signoff extract -D simulated= signoff/bgr_core.toml bgr_core
	$(PYTHON) layout/lean_netlist.py build/extracted/bgr_core.spice cells/bgr_core.spice build/extracted/bgr_core_lean.spice

layout-plot: layout
	$(PYTHON) layout/picture.py build/gds/bgr_core.gds doc/plots/bgr_core_layout.png

# the project's own LU.b and wide-line spacing check of the drawn core, which make layout writes
rules: setup layout
	$(PYTHON) layout/rules.py build/gds/bgr_core.gds bgr_core

# every bench of the regulator on the schematics, beside the whole run on the extracted core
SCHEMATIC := build/signoff/ldo.schematic
BENCHES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")

schematic: setup
	signoff sim $(CONFIG) $(BENCHES) --schematic --out $(SCHEMATIC)

compare:
	$(PYTHON) -m cutrail.compare $(CONFIG) $(SCHEMATIC)/spec/values.csv build/signoff/ldo/spec/values.csv

# the Verilog-A model, compiled for ngspice's pre_osdi
model:
	mkdir -p build/model
	openvaf model/cutrail_ldo.va -o build/model/cutrail_ldo.osdi

# the model fitted at tt, at every code and temperature, then 10,000 trimmed mismatch samples, outside CI
YIELD := build/yield

yield: setup model extract
	rm -rf $(YIELD)
	signoff sim $(CONFIG) model --corner tt --out $(YIELD)/fit
	$(PYTHON) -m cutrail.model_yield $(YIELD)/fit/spec/model/tt/model_parameters.json $(YIELD)/samples | tee $(YIELD)/yield.txt

clean:
	rm -rf build
