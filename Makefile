# ocarina-lna

PYTHON ?= python3
CONFIG := signoff/lna.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := rf tone startup output
CORNER ?= tt

.PHONY: all results test layout picture tables sweep clean

all: results

# typical-corner benches and their table
results: layout
	@mkdir -p build/results
	@for bench in $(BENCHES); do \
	  echo "signoff sim $(CONFIG) $$bench --corner $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) | tee build/results/$$bench.$(CORNER).txt || exit 1; \
	done
	@$(PYTHON) scripts/results.py $(CORNER) $(BENCHES)

# drawn core, built into build/layout
layout:
	$(PYTHON) layout/lna_core.py

# picture of the drawn core for the README, committed with its generator
picture: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/lna_core.gds doc/lna_core.png

# unit tests, then the whole sign-off of every configuration
test: layout
	$(PYTHON) -m pytest -v tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

tables:
	$(PYTHON) scripts/tables.py

sweep:
	$(PYTHON) scripts/sweep.py

clean:
	rm -rf build
