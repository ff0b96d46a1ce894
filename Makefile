# ocarina-lna

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf tone startup output package powerdown threshold model
DIFF_CONFIG := signoff/lna_diff.toml
DIFF_BENCHES := rf tone package startup powerdown threshold immunity model
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CORNER ?= tt

.PHONY: all results test layout picture tables sweep sweep_diff seeds_diff views datasheet clean

all: results

# Python packages, installed again whenever the pinned list changes
REQUIREMENTS := build/requirements.stamp
$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# typical-corner benches of both variants and their tables
results: layout
	@mkdir -p build/results build/results_diff
	@for bench in $(BENCHES); do \
	  echo "signoff sim $(CONFIG) $$bench --corner $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 | tee build/results/$$bench.$(CORNER).txt || exit 1; \
	done
	@for bench in $(DIFF_BENCHES); do \
	  echo "signoff sim $(DIFF_CONFIG) $$bench --corner $(CORNER)"; \
	  signoff sim $(DIFF_CONFIG) $$bench --corner $(CORNER) --samples 0 | tee build/results_diff/$$bench.$(CORNER).txt || exit 1; \
	done
	@$(PYTHON) scripts/results.py build/results "lna, single-ended" $(CORNER) $(BENCHES)
	@$(PYTHON) scripts/results.py build/results_diff "lna_diff, differential" $(CORNER) $(DIFF_BENCHES)

# drawn cores and their LEF abstracts, built into build/layout
CORES := lna_core lna_diff_core
layout: $(REQUIREMENTS)
	@for core in $(CORES); do \
	  $(PYTHON) layout/$$core.py || exit 1; \
	  $(PYTHON) scripts/lef.py build/layout/$$core.gds $$core build/layout/$$core.lef || exit 1; \
	done

# pictures of the drawn cores for the README, committed with their generator
picture: layout
	@for core in $(CORES); do \
	  $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$core.gds doc/$$core.png || exit 1; \
	done

# unit tests, then the whole sign-off of every configuration
test: layout
	$(PYTHON) -m pytest -v tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

tables: $(REQUIREMENTS)
	$(PYTHON) scripts/tables.py

sweep: $(REQUIREMENTS)
	$(PYTHON) scripts/sweep.py lna

# power sweep of the differential variant, and at ss_cold again with 1 nH in each return
sweep_diff: $(REQUIREMENTS)
	$(PYTHON) scripts/sweep.py lna_diff

# supply current of the differential variant over 100 mismatch seeds at tt: mean, sigma, mean plus 3 sigma, highest
seeds_diff: layout
	@mkdir -p build/seeds_diff
	signoff sim benches/diff/seeds.toml startup --corner tt --samples 100 -j 5 --out build/seeds_diff/run \
	  | tee build/seeds_diff/run.txt | grep '^row idd'

# Touchstone files of both models at every corner, with noise parameters, for integrators
views: layout
	@mkdir -p build/views
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 5 --out build/views/run
	signoff sim $(DIFF_CONFIG) model --corner $(CORNERS) -j 5 --out build/views/run_diff
	cp build/views/run/spec/model/*/ocarina_lna.*.s2p build/views/run_diff/spec/model/*/ocarina_lna_diff.*.s2p build/views/
	@ls build/views/*.s2p

# every testbench of both variants at its rows' corners and the integration cases, then the datasheet's tables and plots
# each row keeps its own corners, because a forced corner list also judges the rows set at tt alone elsewhere
# the compression plots also read the power sweeps, so run make sweep and make sweep_diff first
datasheet: layout
	@mkdir -p build/datasheet build/datasheet_diff
	signoff sim $(CONFIG) $(BENCHES) -j 5 --out build/datasheet/run | tee build/datasheet/run.txt
	signoff sim $(DIFF_CONFIG) $(DIFF_BENCHES) -j 5 --out build/datasheet_diff/run | tee build/datasheet_diff/run.txt
	signoff sim benches/blocks.toml immunity --corner tt,ff_cold --samples 0 -j 2 --out build/datasheet_diff/immunity
	$(PYTHON) scripts/integration.py
	$(PYTHON) scripts/integration.py lna_diff
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
