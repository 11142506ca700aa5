PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sweep test pytest signoff tables crossings layout datasheet

# Python packages, installed once from requirements.txt
SETUP := build/requirements.done
$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# main job: the transfer curve at one corner, its figures and a plot
sweep: $(SETUP) layout
	@# a missed row still leaves the curve to plot; a run that left no curve fails in the plot
	rm -f build/signoff/legexpo.sim.sweep/spec/sweep/$(CORNER)/sweep.txt
	signoff sim signoff/legexpo.toml sweep --corner $(CORNER) || echo "make sweep: some rows miss at $(CORNER), listed above"
	$(PYTHON) scripts/plot_curve.py build/curve_$(CORNER).png $(CORNER)=build/signoff/legexpo.sim.sweep/spec/sweep/$(CORNER)/sweep.txt

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

layout: $(SETUP)
	mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds/core.gds

tables:
	$(PYTHON) scripts/gmid.py

# the sweep and each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py

# plots and results tables of the datasheet and README, from the last make signoff and a
# run of the step bench, which no row runs
datasheet: $(SETUP)
	for corner in tt ss_cold ff_hot; do signoff sim signoff/legexpo.toml step --corner $$corner --out build/step/$$corner || exit 1; done
	$(PYTHON) scripts/plot_datasheet.py build/signoff/legexpo/spec build/step doc
	$(PYTHON) scripts/results_table.py build/signoff build/step $$(git rev-parse --short HEAD)
