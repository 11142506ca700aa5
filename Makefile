PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 2  # ngspice runs at a time

.PHONY: sweep test pytest signoff tables crossings scan layout datasheet yield groups sleeps

# Python packages, installed once from requirements.txt
SETUP := build/requirements.done
$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# main job: the transfer curve at one corner, its figures and a plot
SWEEP_RUN = build/sweep/$(CORNER)
sweep: $(SETUP) layout
	@# sweep/legexpo.toml leaves out the crossing rows, which would add ten points to the run.
	@# signoff sim exits non-zero on any missed row, stretch rows included, so the rows are judged by the summary,
	@# which fails without a table and lists the crossing rows as not run
	rm -rf $(SWEEP_RUN)
	-signoff sim sweep/legexpo.toml sweep --corner $(CORNER) -j $(JOBS) --out $(SWEEP_RUN)
	@plotted=0; \
	$(PYTHON) scripts/plot_curve.py build/curve_$(CORNER).png $(CORNER)=$(SWEEP_RUN)/spec/sweep/$(CORNER)/sweep.txt || plotted=1; \
	$(PYTHON) scripts/sweep_summary.py $(SWEEP_RUN)/spec $(CORNER) && exit $$plotted

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

BLOCKS := core ladder combiner bias window
layout: $(SETUP)
	mkdir -p build/gds
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

tables:
	$(PYTHON) scripts/gmid.py

# the sampled span and deviation rows at every corner, outside CI, and doc/yield.md from them
YIELD_RUN = build/yield
yield: $(SETUP) layout
	mkdir -p $(YIELD_RUN)
	@# signoff sim exits non-zero when a sample misses, which is what the table reports
	for corner in tt ss_cold ff_hot; do \
	  rm -f $(YIELD_RUN)/$$corner.commit; \
	  signoff sim signoff/legexpo.toml sweep_range --corner $$corner --samples 30 -j $(JOBS) --out $(YIELD_RUN)/$$corner; \
	  echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/yield.md' || echo ' with uncommitted changes')" > $(YIELD_RUN)/$$corner.commit; \
	done
	$(PYTHON) scripts/yield.py $(YIELD_RUN) signoff/legexpo.toml doc/yield.md

# each device group's share of the output's mismatch at tt, on the schematics because the bench
# finds devices by name, and the model's sigma against the tt samples of make yield
GROUPS_RUN = build/groups
groups: $(SETUP)
	mkdir -p $(GROUPS_RUN)
	rm -f $(GROUPS_RUN)/groups.commit
	signoff sim signoff/legexpo.toml groups --corner tt --schematic --out $(GROUPS_RUN)/run
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/mismatch_groups.md' ':!doc/yield.md' || echo ' with uncommitted changes')" > $(GROUPS_RUN)/groups.commit
	$(PYTHON) scripts/mismatch_table.py $(GROUPS_RUN)/run $(YIELD_RUN) doc/mismatch_groups.md

# the sweep, each block's shortest bench and the wake-up benches at the crossings of the specification's ranges, outside CI
crossings: layout
	$(PYTHON) scripts/crossings.py

# the wake_sleep bench at the twelve crossings of tt, ss and ff with 1.62 and 1.98 V and 0 and 70 C, outside CI,
# and its table in the datasheet's wake-up section
sleeps: $(SETUP) layout
	$(PYTHON) scripts/sleep_table.py

# the scale-reference scan at every corner and crossing, outside CI, and its tables in doc/scale_scan.md
scan: $(SETUP) layout
	$(PYTHON) scripts/scan_table.py

# plots and results tables of the datasheet and README, from the last make signoff and its layouts, and runs of
# the step and power-on benches, of the range sweep over temperature, of the range sweeps at
# both ends of the supply range and of the wake-up chain, which no row runs
datasheet: $(SETUP)
	for corner in tt ss_cold ff_hot; do \
	  for bench in step poweron; do signoff sim signoff/legexpo.toml $$bench --corner $$corner -j $(JOBS) --out build/$$bench/$$corner || exit 1; done; \
	done
	signoff sim signoff/legexpo.toml sweep_range --corner tt --samples 0 --at temp=0,10,20,27,40,50,60,70 -j $(JOBS) --out build/temperature
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/legexpo.toml sweep_range --corner $$corner --samples 0 --at vdd=1.62,1.98 -j $(JOBS) --out build/line/$$corner || exit 1; \
	done
	@# the wake-up chain at ss, 1.62 V and 70 C, the latest crossing, and at ff_hot
	signoff sim signoff/legexpo.toml wake_chain --corner ss_cold --at temp=70 -j $(JOBS) --out build/wake_chain/ss_hot
	signoff sim signoff/legexpo.toml wake_chain --corner ff_hot -j $(JOBS) --out build/wake_chain/ff_hot
	$(PYTHON) scripts/plot_datasheet.py build/signoff/legexpo/spec build doc
	for block in $(BLOCKS); do $(PYTHON) scripts/plot_layout.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done
	$(PYTHON) scripts/results_table.py build/signoff build $$(git rev-parse --short HEAD)
