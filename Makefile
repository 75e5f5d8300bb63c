# DQ byte slice: lane, tests and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

export TMPDIR ?= /tmp

.PHONY: all setup lane rx rx-mismatch droop dly test unit signoff lock plots clean

all: test

# Python packages the benches, tests and plots import
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# The model's rows are not measured yet, so the lane passes when its PRBS row is met
lane: setup
	$(SIGNOFF) sim signoff/dq_slice.toml lane --corner $(CORNER) | tee build/lane-$(CORNER).log
	grep -q '^row prbs_corners, met' build/lane-$(CORNER).log

rx: setup
	$(SIGNOFF) sim signoff/dq_slice.toml rx --corner $(CORNER)

# The rx bench at one corner, with the 20 fixed-seed mismatch samples of its rows moved there
# from tt
rx-mismatch: setup
	mkdir -p build
	$(SIGNOFF) sim signoff/dq_slice.toml rx --corner $(CORNER) -j 2 --out build/signoff/rx-mismatch-$(CORNER) \
	  | tee build/rx-mismatch-$(CORNER).log

droop: setup
	$(SIGNOFF) sim signoff/dq_slice.toml droop --corner $(CORNER)

dly: setup
	$(SIGNOFF) sim signoff/dq_slice.toml dly --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

# Every configuration, whole; FAIL or ERROR stops the run
signoff: setup
	@set -e; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: unit lock signoff
	@echo "signoff/pending:"; cat signoff/pending

# PNGs in doc/, each from its generator in doc/plots/
plots: setup
	$(PYTHON) doc/plots/channel_loss.py
	$(MAKE) lane CORNER=tt
	$(PYTHON) doc/plots/lane_eye.py

clean:
	rm -rf build
