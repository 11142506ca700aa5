PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sweep test pytest signoff tables crossings layout

# main job: the transfer curve at one corner, its figures and a plot
sweep:
	signoff sim signoff/legexpo.toml sweep --corner $(CORNER)
	$(PYTHON) scripts/plot_curve.py doc/curve_$(CORNER).png $(CORNER)=build/signoff/legexpo.sim.sweep/spec/sweep/$(CORNER)/sweep.txt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

layout:
	mkdir -p build/gds
	$(PYTHON) layout/core.py build/gds/core.gds

tables:
	$(PYTHON) scripts/gmid.py

# slow-hot, fast-cold and the passives against the transistors, outside CI
CROSSINGS := ss_hot ff_cold ss_cold_reslow ff_hot_reshigh
CROSSING_BENCHES := sweep loop sqrange combiner headroom
crossings:
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/legexpo.toml $$bench --corner $$corner | grep -v '^Not a sign-off' || exit $$?; \
	done; done
