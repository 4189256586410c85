PYTHON ?= python3
CONFIG := signoff/ldo.toml
RUNS := build/signoff/ldo.sim

.PHONY: setup test pytest signoff demo plots clean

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

clean:
	rm -rf build
