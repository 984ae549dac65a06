# ============================================================================
# Makefile : BEGAL build, tests and sign-off
# ============================================================================

COSIM  := build/cosim
PYTHON ?= python3

.PHONY: all cosim layout install test signoff check demo model loops thd-map thd-step crossings review-runs block-benches seq-rtl flow acq-cycles plots layout-picture thd-vc vc-step-hold agc-samples gain-map clean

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

# the datasheet's picture of stage 1, drawn from the GDS that `make layout` writes
PYTHON_EXE ?= python3
layout-picture: layout
	$(PYTHON_EXE) doc/plots/gain_stage_layout.py build/layout/gain_stage.gds doc/plots/gain_stage_layout.png

# Python packages the measures, the plots and their tests import
install:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib

test: install
	$(PYTHON) -m pytest -q

signoff: cosim layout
	signoff run signoff/gain_stage.toml
	signoff run signoff/begal.toml

# what CI runs: every configuration in signoff/, then the open items; stage 1's
# configuration (a few single-threaded checks) and the tests run beside the
# whole IP's
check: install cosim layout
	status=0; \
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/gain_stage.toml > build/gain_stage_signoff.log 2>&1 & stage=$$!; \
	signoff run signoff/begal.toml || status=$$?; \
	wait $$stage || status=$$?; \
	wait $$tests || status=$$?; \
	echo "---- $(PYTHON) -m pytest -q ----"; cat build/pytest.log; \
	echo "---- signoff run signoff/gain_stage.toml ----"; cat build/gain_stage_signoff.log; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# the whole IP waking and passing a short burst at the typical corner, all
# schematic, about two minutes; picture in build/demo/burst_demo.png
demo: install cosim
	$(PYTHON) benches/demo.py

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

# shortest ACQ_CYCLES meeting the wake-up and the offset at each locked corner,
# two wakeup runs at a time (about 14 minutes each), recorded in doc/;
# KNOWN: a whole sign-off run whose wakeup runs stand for the default 30
KNOWN ?= build/signoff/begal
acq-cycles: install cosim layout
	$(PYTHON) crossings/acq_cycles.py --jobs 2 --out doc/acq_cycles.md $(if $(wildcard $(KNOWN)/spec/wakeup),--known $(KNOWN))

# datasheet plots in doc/plots from a whole sign-off run's folder (RUN, named
# RUN_NAME in the titles), the fixed-VC thd runs (THD_RUN, made by thd-vc)
# and, when given, the model's gain sweep (MODEL: CORNER VC_V GAIN_DB a line)
RUN ?= build/signoff/begal
RUN_NAME ?= $(notdir $(RUN))
THD_RUN ?= build/thd_vc
# (without MODEL, the model bench's sweeps in the run, model_vs_chain.txt: VC,
# model's gain, chain's gain a line, are drawn when the run holds them)
MODEL_SWEEPS := $(wildcard $(RUN)/spec/model/*/model_vs_chain.txt)
plots: install
	mkdir -p build
	$(if $(MODEL),,$(if $(MODEL_SWEEPS),for f in $(MODEL_SWEEPS); do c=$$(basename $$(dirname $$f)); awk -v c=$$c '{print c " " $$1 " " $$2}' $$f; done > build/model_sweep.txt))
	$(PYTHON) doc/plots/make_plots.py --run $(RUN) --name "$(RUN_NAME)" --thd $(THD_RUN) --thd-map doc/thd_map.md $(if $(MODEL),--model $(MODEL),$(if $(MODEL_SWEEPS),--model build/model_sweep.txt))

# THD against VC at the three corners for the THD plot, two runs at a time
THD_VC ?= 1.2,1.25,1.3,1.35,1.45,1.55
THD_CORNERS ?= typical,slow_cold,fast_hot
# signoff sim exits 1 here whenever a point toward VC_MIN is over -35 dBc, where the
# row's limit (mid-range gain) does not apply; each point's THD must be printed
comma := ,
THD_POINTS = $(shell echo $$(( $(words $(subst $(comma), ,$(THD_VC))) * $(words $(subst $(comma), ,$(THD_CORNERS))) )))
thd-vc: cosim layout
	rm -rf $(THD_RUN)
	-signoff sim signoff/begal.toml thd --corner $(THD_CORNERS) -j 2 --samples 0 --out $(THD_RUN) --at thd_under=0 --at thd_vc=$(THD_VC)
	test $$(grep -l '^thd_dbc = ' $(THD_RUN)/spec/thd/*/run.log | wc -l) -eq $(THD_POINTS)

# simulations at a time for the mismatch records
JOBS ?= 4

# R22: the pins' offset after VC_MIN to VC_MAX in HOLD, manual mode, over 30
# mismatch samples at slow_cold (about 4 CPU-minutes a sample), recorded in doc/
vc-step-hold: install cosim layout
	-signoff sim crossings/crossings.toml vc_step_hold --corner slow_cold -j $(JOBS) --out build/records/vc_step_hold
	$(PYTHON) crossings/record.py build/records/vc_step_hold vc_step_hold --out doc/vc_step_hold.md \
	  --figures offset_before_mv,offset_100ns_mv,offset_1us_mv \
	  --title "Offset after a VC step in HOLD, manual mode, 30 mismatch samples at slow_cold" \
	  --command "make vc-step-hold" \
	  --about "benches/vc_step_hold.sp: whole IP and sequencer, quiet input, woken and held at VC_MIN, VC stepped to VC_MAX at 600 ns with no REACQ; the pins' differential offset before the step, 100 ns and 1 us after it. Stage 1 extracted from its layout (capacitance only), every other block schematic."

# the AGC's settling, level and target over 10 mismatch samples at typical
# (about 15 CPU-minutes a sample), recorded in doc/
agc-samples: install cosim layout
	-signoff sim crossings/crossings.toml agc --corner typical -j $(JOBS) --out build/records/agc_samples
	$(PYTHON) crossings/record.py build/records/agc_samples agc --out doc/agc_samples.md \
	  --figures agc_settle_ns,agc_level_db,agc_target_db,agc_release_db \
	  --title "AGC settling over 10 mismatch samples at typical" \
	  --command "make agc-samples" \
	  --about "benches/agc.sp through measure/agc.py: two chains of bursts (32, 320, 32 and 100, 1000, 100 mVppd, 1010 preamble, 20 mV input offset, REACQ at each burst, ACQ_CYCLES 64). Stage 1 extracted from its layout (capacitance only), every other block schematic."

# the gain map: each stage alone at the chain's common modes and the whole
# chain against VC at the three corners, schematic (device parameters need
# the schematic's names), two corners at a time, one ngspice thread each
# (about 16 minutes a corner); doc/gain_map.py writes its tables into
# doc/gain_map.md
GAIN_MAP_RUN ?= build/gain_map
# the commit as make starts (a -dirty one names a run of uncommitted sources)
GAIN_MAP_COMMIT := $(shell git describe --always --dirty --abbrev=7 2>/dev/null)
GAIN_MAP_NAME ?= make gain-map at $(GAIN_MAP_COMMIT) (signoff sim of the gain_map bench, schematic)
gain-map: install
	rm -rf $(GAIN_MAP_RUN)
	signoff sim signoff/begal.toml gain_map --corner typical,slow_cold,fast_hot --schematic -j 2 --samples 0 --out $(GAIN_MAP_RUN)
	$(PYTHON) doc/gain_map.py --run $(GAIN_MAP_RUN) --name "$(GAIN_MAP_NAME)"
