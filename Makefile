# DQ byte slice: lane, tests and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
BENCH   ?= dly
CROSSED ?= ss_cold ff_hot tt_rc_wcs tt_rc_bcs

export TMPDIR ?= /tmp

.PHONY: all setup lane lane-reference code-sweep rx rx-mismatch droop loop cal-buffer rx-chain dly cal model logic logic-build logic-unit reset flow rtl-check training-trace crossed drift test unit signoff lock plots eye-plots margin-plot layout extracted layout-plot clean

all: test

# Python packages the benches, tests and plots import
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# make lane passes when the lane bench meets its PRBS row at the corner
lane: setup logic-build extracted
	$(SIGNOFF) sim signoff/dq_slice.toml lane --corner $(CORNER) | tee build/lane-$(CORNER).log
	grep -q '^row prbs_corners, met' build/lane-$(CORNER).log

# The transistor lane at tt at the chosen strobe code (the lane bench) and at 4 and 8 codes either
# side with the same offset codes (the code_sweep bench); SWEEP_JOBS of its lane runs at a time
SWEEP_JOBS ?= 1
code-sweep: setup logic-build extracted
	mkdir -p build
	$(SIGNOFF) sim signoff/dq_slice.toml lane --corner tt --samples 0 -j 1 \
	  --out build/signoff/code-sweep-chosen > build/code-sweep-chosen.log 2>&1; status=$$?; \
	  cat build/code-sweep-chosen.log; test $$status = 0
	SWEEP_JOBS=$(SWEEP_JOBS) $(SIGNOFF) sim signoff/dq_slice.toml code_sweep --corner tt --samples 0 -j 1 \
	  --out build/signoff/code-sweep > build/code-sweep.log 2>&1; status=$$?; cat build/code-sweep.log; \
	  test $$status = 0

# The lane bench at one corner and its deck again at trtol 1 and 5 ps maximum step, with the
# strobe timing of both runs, outside CI
lane-reference: setup logic-build extracted
	mkdir -p build
	/usr/bin/time -f "cpu_s = %U user, %S system" -o build/lane-reference-$(CORNER).cpu \
	  $(SIGNOFF) sim signoff/dq_slice.toml lane_reference --corner $(CORNER) --samples 0 -j 1 \
	  --out build/signoff/lane-reference-$(CORNER) > build/lane-reference-$(CORNER).log 2>&1; status=$$?; \
	  cat build/lane-reference-$(CORNER).log build/lane-reference-$(CORNER).cpu; test $$status = 0

rx: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml rx --corner $(CORNER)

# The rx bench at one corner, with the 20 fixed-seed mismatch samples of its rows moved there
# from tt
rx-mismatch: setup extracted
	mkdir -p build
	$(SIGNOFF) sim signoff/dq_slice.toml rx --corner $(CORNER) -j 2 --out build/signoff/rx-mismatch-$(CORNER) \
	  | tee build/rx-mismatch-$(CORNER).log

droop: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml droop --corner $(CORNER)

dly: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml dly --corner $(CORNER)

loop: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml loop --corner $(CORNER)

cal-buffer: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml cal_buffer --corner $(CORNER)

# rx_chain at ss and -40 C is the row rx_chain_bits_ss_cold; this runs it at the corner's own
# temperature
rx-chain: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml rx_chain --corner $(CORNER)

cal: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml cal --corner $(CORNER)

model: setup logic-build extracted
	$(SIGNOFF) sim signoff/dq_slice.toml model --corner $(CORNER)

# Drawn receiver from the kit's PCells, into build/gds
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/rx_afe.gds
build/gds/rx_afe.gds: layout/rx_layout.py
	mkdir -p build/gds
	klayout -zz -r layout/rx_layout.py

# Magic's extraction of both blocks with each transistor's fingers merged, which every row of
# dq_slice simulates, so every target that simulates through dq_slice.toml builds it first
extracted: build/pex/rx_vddr.spice
build/pex/rx_vddr.spice: build/gds/rx_afe.gds layout/extract.toml layout/reduce_extracted.py
	$(SIGNOFF) extract layout/extract.toml rx_afe rx_vddr
	mkdir -p build/pex
	set -e; for cell in rx_afe rx_vddr; do \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/$$cell.spice build/pex/$$cell.spice; done

# Byte logic: generic synthesis with no latch or warning, the logic bench around the model,
# and the reset test
YOSYS_ALLOWED := ABC: Warning: The network is combinational

rtl-check:
	mkdir -p build/rtl-check
	yosys -q -l build/rtl-check/yosys.log -s verif/rtl_check.ys > /dev/null
	@if grep -E '\b(Warning|WARNING|warning|ERROR|Error|error):' build/rtl-check/yosys.log \
	    | grep -vF '$(YOSYS_ALLOWED)'; then echo "rtl-check: warnings above"; exit 1; fi
	@grep -E '^ +[0-9]+ +(cells|[$$]_(DFF|DLATCH|SR))' build/rtl-check/stat.txt

# Verilator build of the logic bench, shared by the logic, model and lane benches. It rebuilds
# only when the sources' hash differs from the stamp beside the binary.
logic-build:
	$(PYTHON) bench/logic_build.py

logic: setup logic-build extracted
	$(SIGNOFF) sim signoff/dq_slice.toml logic

# Training sequencer alone: offset search and centre choice against made-up pass maps
logic-unit:
	mkdir -p build/unit
	iverilog -g2012 -o build/unit/train_seq_bench.vvp -s train_seq_bench -c rtl/files.f verif/train_seq_bench.sv
	vvp -n build/unit/train_seq_bench.vvp | tee build/unit/train_seq_bench.log
	grep -q '^failures = 0$$' build/unit/train_seq_bench.log

reset: setup extracted
	$(SIGNOFF) sim signoff/dq_slice.toml reset

# The logic through the stock OpenROAD flow to the routed design. FLOW_CORES sets its threads;
# by default it takes every core, and at most 4 where the environment sets CI.
FLOW_CORES ?=
flow: extracted
	FLOW_CORES=$(FLOW_CORES) $(SIGNOFF) sim signoff/dq_slice.toml flow

# Pass maps of the first logic bench case against delay code, with the centre it chose
training-trace: setup logic-build
	$(PYTHON) bench/logic.py --case phase0 --out build/training-trace
	$(PYTHON) doc/plots/training_trace.py build/training-trace/phase0/pass_map.txt doc/training_trace.png

# One bench at the crossed corners of bench/crossed_corners.toml, one corner at a time, outside
# CI (dly, tx, rx_chain, rx, lane or model). Every corner runs, and the target fails if any did.
crossed: setup extracted
	@mkdir -p build/crossed; failed=""; for corner in $(CROSSED); do \
	  echo "== $(BENCH) at $$corner"; \
	  /usr/bin/time -f "cpu_s = %U user, %S system" -o build/crossed/$(BENCH)-$$corner.cpu \
	    $(SIGNOFF) sim bench/crossed_corners.toml $(BENCH) --corner $$corner --samples 0 -j 1 \
	    --out build/crossed/$(BENCH)-$$corner > build/crossed/$(BENCH)-$$corner.log 2>&1 \
	    || failed="$$failed $$corner"; \
	  cat build/crossed/$(BENCH)-$$corner.log build/crossed/$(BENCH)-$$corner.cpu; \
	done; \
	if [ -n "$$failed" ]; then echo "$(BENCH) failed at:$$failed"; exit 1; fi

# The strobe's drift after training, outside CI: at each corner of bench/drift_corners.toml the
# logic trains on the model at the other supply end and the transistor lane runs at the corner's
# own, DRIFT_JOBS corners at a time. Every corner runs, and the target fails if any did.
DRIFT      ?= ss_hot_low ss_hot_high sf_hot_low sf_hot_high
DRIFT_JOBS ?= 2

drift: setup logic-build
	@mkdir -p build/drift; rm -f build/drift/*.failed
	@for corner in $(DRIFT); do echo $$corner; done | xargs -P $(DRIFT_JOBS) -I CORNER sh -c \
	  '/usr/bin/time -f "cpu_s = %U user, %S system" -o build/drift/CORNER.cpu \
	    $(SIGNOFF) sim bench/drift_corners.toml drift --corner CORNER --samples 0 -j 1 \
	    --out build/drift/CORNER > build/drift/CORNER.log 2>&1 || touch build/drift/CORNER.failed'
	@failed=""; for corner in $(DRIFT); do \
	  echo "== drift at $$corner"; cat build/drift/$$corner.log build/drift/$$corner.cpu; \
	  if [ -e build/drift/$$corner.failed ]; then failed="$$failed $$corner"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "drift failed at:$$failed"; exit 1; fi

unit: setup logic-build
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

# Every configuration, whole; FAIL or ERROR stops the run
signoff: setup logic-build layout extracted
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: logic-build layout extracted unit lock signoff
	@echo "signoff/pending:"; cat signoff/pending

# PNGs in doc/, each from its generator in doc/plots/
plots: setup
	$(PYTHON) doc/plots/channel_loss.py
	$(MAKE) eye-plots margin-plot
	$(MAKE) training-trace
	$(MAKE) layout-plot

# Lane bench folder with a folder for each corner, by default the one that make signoff leaves.
# After make lane CORNER=tt and CORNER=ss_hot, LANE_RUN=build/signoff/dq_slice.sim.lane/spec/lane.
LANE_RUN ?= build/signoff/dq_slice/spec/lane

eye-plots: setup
	$(PYTHON) doc/plots/lane_eye.py $(LANE_RUN) tt doc/eye_tt.png
	$(PYTHON) doc/plots/lane_eye.py $(LANE_RUN) ss_hot doc/eye_ss_hot.png

# Model pass map of the lane bit at tt beside the transistor code sweep's points
margin-plot: setup
	$(PYTHON) doc/plots/strobe_margin.py $(LANE_RUN)/tt/lane_training/pass_map.txt doc/strobe_margin.png

layout-plot: setup layout
	$(PYTHON) doc/plots/layout.py

clean:
	rm -rf build
