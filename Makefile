# ============================================================================
# Makefile : BEGAL build, tests and sign-off
# ============================================================================

COSIM  := build/cosim
PYTHON ?= python3

.PHONY: all cosim install test signoff check demo clean crossings review-runs block-benches

all: cosim

# sequencer for ngspice's d_cosim (Icarus)
cosim: $(COSIM)/begal_seq.vvp

$(COSIM)/begal_seq.vvp: rtl/begal_seq.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s begal_seq -o $@ $<

# Python packages the measures and their tests import
install:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

test: install
	$(PYTHON) -m pytest -q

signoff: cosim
	signoff run signoff/begal.toml

# what CI runs
check: install cosim test
	status=0; signoff run signoff/begal.toml || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# the whole IP waking and passing a burst at the typical corner
demo: install cosim
	signoff sim signoff/begal.toml wakeup burst --corner typical

# runs outside CI, two simulations at a time, each recorded in doc/
crossings: install cosim
	$(PYTHON) crossings/runs.py crossings

review-runs: install cosim
	$(PYTHON) crossings/runs.py review

block-benches: install cosim
	$(PYTHON) crossings/runs.py blocks

clean:
	rm -rf build
