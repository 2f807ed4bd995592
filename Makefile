# ------------------------------------------------------------------------------
# Makefile         set-up, main job and tests of the madkeep macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/work_%,$(wildcard signoff/*.toml))

.PHONY: all deps netlists macro test pending clean

all: macro

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Generated netlists and decks are committed; this target only checks they are current
netlists:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py
	git diff --exit-code -- spice benches

# Main job: the whole macro at the typical corner
macro: deps
	signoff sim signoff/madkeep.toml macro --corner tt --samples 0

# Tests: the extractor's own tests, then every configuration whole
test: deps
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

clean:
	rm -rf build
