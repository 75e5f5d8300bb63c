# DQ byte slice: lane, tests and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
BENCH   ?= dly
CROSSED ?= ss_cold ff_hot tt_rc_wcs tt_rc_bcs

export TMPDIR ?= /tmp

.PHONY: all setup lane rx dly crossed test unit signoff lock plots clean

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

dly: setup
	$(SIGNOFF) sim signoff/dq_slice.toml dly --corner $(CORNER)

# One bench at the crossed corners of bench/crossed_corners.toml, one corner at a time, outside
# CI (dly, tx, rx_chain, rx or lane). Every corner runs, and the target fails if any did.
crossed: setup
	@mkdir -p build/crossed; failed=""; for corner in $(CROSSED); do \
	  echo "== $(BENCH) at $$corner"; \
	  /usr/bin/time -f "cpu_s = %U user, %S system" -o build/crossed/$(BENCH)-$$corner.cpu \
	    $(SIGNOFF) sim bench/crossed_corners.toml $(BENCH) --corner $$corner --samples 0 -j 1 \
	    --out build/crossed/$(BENCH)-$$corner > build/crossed/$(BENCH)-$$corner.log 2>&1 \
	    || failed="$$failed $$corner"; \
	  cat build/crossed/$(BENCH)-$$corner.log build/crossed/$(BENCH)-$$corner.cpu; \
	done; \
	if [ -n "$$failed" ]; then echo "$(BENCH) failed at:$$failed"; exit 1; fi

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
