# ------------------------------------------------------------------------------
# Makefile         set-up, main job and tests of the madkeep macro
# ------------------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml signoff/work_%,$(wildcard signoff/*.toml))

# A whole-macro transient holds about 2.8 GB and a trim session 1.7 GB, so
# parallel runs are limited by memory as well as by cores.
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ {jobs = int($$2 / 4000000); \
          if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)

# jemalloc is the memory allocator of every tool that signoff starts. ngspice
# copies the kit's binned model cards for every device it expands, and with the
# system allocator its device and capacitor records land scattered among those
# cards over 2.8 GB; jemalloc keeps records of one size together. The
# whole-macro transient runs 1.6 times faster with the same output to the last
# printed digit (design note 42).
JEMALLOC := $(firstword $(wildcard /usr/lib/*/libjemalloc.so.2 /usr/lib/libjemalloc.so.2 \
                                   /usr/local/lib/libjemalloc.so.2))
ALLOC = LD_PRELOAD=$(or $(JEMALLOC),$(error libjemalloc.so.2 not found: install libjemalloc2))

.PHONY: all deps netlists layout macro test pending clean

all: macro

# Pinned packages in a virtual environment of the project's own
deps: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Generated netlists and decks are committed; this target only checks they are current
netlists:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) layout/gen_cellarray.py
	git diff --exit-code -- spice benches layout

# Drawn bitcell and its 16 x 16 array (Magic exits 0 on a Tcl error, so the
# files are checked)
layout:
	rm -f build/layout/bitcell.gds build/layout/cellarray.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bitcell.tcl < /dev/null
	test -s build/layout/bitcell.gds && test -s build/layout/cellarray.gds

# Main job: the whole macro at the typical corner
macro: deps layout
	$(ALLOC) signoff sim signoff/madkeep.toml macro --corner tt --samples 0

# Tests: the extractor's own tests, then every configuration whole
test: deps layout
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do $(ALLOC) signoff run -j $(JOBS) $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

clean:
	rm -rf build
