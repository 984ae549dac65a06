# ============================================================================
# Makefile : BEGAL build, tests and sign-off
# ============================================================================

COSIM  := build/cosim
PYTHON ?= python3

.PHONY: all cosim layout install test signoff check demo model loops thd-map thd-step crossings review-runs block-benches seq-rtl flow clean

all: cosim

# sequencer for ngspice's d_cosim (Icarus)
cosim: $(COSIM)/begal_seq.vvp

$(COSIM)/begal_seq.vvp: rtl/begal_seq.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s begal_seq -o $@ $<

# sequencer testbench, reset test and system checks with the model (Icarus)
seq-rtl:
	bash benches/seq_rtl.sh

# sequencer through the stock ORFS flow, then its slack and routing violations
flow:
	bash benches/seq_flow.sh

# stage 1's layout from its script and the kit's PCells (build/ only)
# (always remade: a few seconds)
layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout GDS=build/layout/gain_stage.gds \
	  klayout -zz -r layout/gain_stage.py

# Python packages the measures and their tests import
install:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

test: install
	$(PYTHON) -m pytest -q

signoff: cosim layout
	signoff run signoff/gain_stage.toml
	signoff run signoff/begal.toml

# what CI runs: every configuration in signoff/, then the open items
check: install cosim layout test
	status=0; \
	signoff run signoff/gain_stage.toml || status=$$?; \
	signoff run signoff/begal.toml || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# the whole IP waking and passing a burst at the typical corner
demo: install cosim layout
	signoff sim signoff/begal.toml wakeup burst --corner typical

# the real-number model's bench at the three corners (parameters in
# build/model/spec/model/CORNER/begal_rnm.params)
model: install layout
	signoff sim signoff/begal.toml model --corner typical,slow_cold,fast_hot -j 2 --out build/model

# the stability bench's top with its loops broken, from ip/begal.spice
loops:
	$(PYTHON) benches/make_loops.py

# runs outside CI, four simulations at a time, each recorded in doc/
crossings: install cosim layout
	$(PYTHON) crossings/runs.py crossings

review-runs: install cosim layout
	$(PYTHON) crossings/runs.py review

block-benches: install cosim layout
	$(PYTHON) crossings/runs.py blocks

clean:
	rm -rf build

# THD and each stage's HD3 against VC, and the amplitude step (recorded in doc/)
thd-map: cosim layout
	$(PYTHON) benches/thd_sweeps.py map --out doc/thd_map.md -j 4

thd-step: cosim layout
	$(PYTHON) benches/thd_sweeps.py step --corner typical,slow_cold,fast_hot --out doc/thd_step.md -j 4
