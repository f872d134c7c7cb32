# ---------------------------------------------------------------------------
# Makefile   build, tests and sign-off of the sense channel
# ---------------------------------------------------------------------------

SIGNOFF   ?= signoff
PYTHON    ?= python3
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN      := signoff/senseamp.toml

export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS      = 1

.PHONY: all build check tests lint logic flow ithresh fold-check signoff clean

# A first look: the hysteresis of the channel at tt, from DC folds
all: build
	$(SIGNOFF) sim $(MAIN) hyst --corner tt --samples 0

include xschem/xschem.mk
include rtl/rtl.mk
include benches/units/units.mk
include layout/layout.mk

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

build: netlists cosim layout

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

check: build synth lint ith-dac-lvs
	$(MAKE) --no-print-directory tests
	$(MAKE) --no-print-directory signoff

tests:
	$(PYTHON) -m pytest -q tests

lint:
	verilator --lint-only -Wall rtl/sar_trim.sv

logic:
	$(PYTHON) benches/logic/run.py

flow:
	flow/run.sh

# Ithresh of ith_dac alone against its bias at mid code, a record outside CI
ithresh: build
	for corner in tt slow_cold fast_hot; do \
	    $(SIGNOFF) sim $(MAIN) ithresh --corner $$corner --samples 0 -j 1 || exit 1; \
	done

# The cell held two fine steps either side of its fold for 40 ms at mid
# code, a record outside CI
fold-check: build
	for corner in tt slow_cold fast_hot; do \
	    $(SIGNOFF) sim $(MAIN) foldcheck --corner $$corner --samples 0 -j 1 || exit 1; \
	done

# Every configuration runs whole and at the same time, because the LVS of
# the drawn ith_dac holds one core for netgen's 20 minutes (doc/failures.rst,
# item 25). Each log is printed when all have ended, and the pending list is
# printed even when one of them fails, so the log always shows what is open.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	    log=build/signoff-$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; \
	    cat $$log; \
	    case "$$(tail -n 1 $$log)" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) status=1 ;; \
	    esac; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
