PYTHON ?= python3
CONFIG := signoff/ldo.toml
RUNS := build/signoff/ldo.sim

.PHONY: setup test pytest signoff demo plots crossings rules clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

# typical-corner start-up, regulation and loop gain, with their plots
demo: setup
	rm -rf $(RUNS)
	for bench in reg startup loop; do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
		mkdir -p $(RUNS)/$$bench && cp -r build/signoff/ldo.sim.$$bench/spec/$$bench/* $(RUNS)/$$bench/; \
	done
	$(PYTHON) -m cutrail.plots $(RUNS) doc/plots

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

# the project's own LU.b and wide-line spacing check of the drawn core, which make layout writes
rules: setup
	$(PYTHON) layout/rules.py build/gds/bgr_core.gds bgr_core

clean:
	rm -rf build
