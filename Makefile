# satlo

CONFIG ?= signoff/satlo.toml
BENCH ?= clock
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 2

CROSSING_BENCHES = core_osc core_startup bias_wake bias_ramp buffer_drive detector_ready ready_threshold clock
CROSSINGS = ss_lowv_hot ff_lowv_hot ff_highv_cold tt_lowv tt_highv ss_passives_low ff_passives_high

.PHONY: all sim block crossings layout extract signoff test lock clean

all: test

sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) -j 2

# Run each crossing bench at each crossing
# A failed run is listed and the loop goes on, so one deck error does not hide
# the other crossings.
crossings:
	@mkdir -p build/crossings; \
	failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    run=$${bench}_$$corner; \
	    echo "crossing $$bench at $$corner"; \
	    if signoff sim benches/crossings.toml $$bench --corner $$corner \
	        --out build/crossings/$$run -j $(JOBS) > build/crossings/$$run.log 2>&1; then \
	      sed 's/^/  /' build/crossings/$$run.log; \
	    else \
	      sed 's/^/  /' build/crossings/$$run.log; \
	      echo "  FAILED, build/crossings/$$run.log"; \
	      failed="$$failed $$run"; \
	    fi; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then \
	  echo "crossing runs failed:$$failed"; \
	  exit 1; \
	fi; \
	echo "every crossing run finished"

# Draw the core
layout:
	$(PYTHON) layout/satlo_core.py --out build/layout/satlo_core.gds

# Extract the drawn core and fold its fingers for the transistor runs
extract: layout
	signoff extract layout/extract.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/satlo_core.spice \
	  build/extracted/satlo_core.merged.spice --schematic cells/satlo_core.spice --cell satlo_core

signoff: extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

lock:
	signoff lock

clean:
	rm -rf build
