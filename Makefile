# satlo

CONFIG ?= signoff/satlo.toml
BENCH ?= clock
CORNER ?= tt
JOBS ?= 2
VENV = build/venv

# Run every step with the project's own Python environment first on the PATH,
# so that the post steps and the model, which call python3, find their packages.
# The draw and extract steps take python3 from the PATH alone, because a
# planted fault rebuilds them in a copy of the project that has no environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON = python3

CROSSING_BENCHES = core_osc core_startup bias_wake bias_ramp buffer_drive detector_ready ready_threshold clock
CROSSINGS = ss_lowv_hot ff_lowv_hot ff_highv_cold tt_lowv tt_highv ss_passives_low ff_passives_high
SWEEP_CORNERS = tt slow fast
PN_CROSSINGS = tt_lowv_cold tt_lowv_hot tt_highv_cold tt_highv_hot \
  ss_lowv_cold ss_lowv_hot ss_highv_cold ss_highv_hot \
  ff_lowv_cold ff_lowv_hot ff_highv_cold ff_highv_hot
comma = ,

.PHONY: all env sim block crossings pn-crossings tuning-sweep pn-sweep layout extract signoff test lock clean

all: test

# Make the Python environment
# It keeps the system's site packages, because klayout may be installed there.
env: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q pytest numpy scipy
	$(VENV)/bin/python -c "import klayout.db" 2>/dev/null || $(VENV)/bin/python -m pip install -q klayout
	touch $@

sim: env extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block: env
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) -j 2

# Run each crossing bench at each crossing
# A failed run is listed and the loop goes on, so one deck error does not hide
# the other crossings.
crossings: env extract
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

# Run the phase-noise model at every crossing of process, supply and temperature
# A failed corner stays in the log with its reason, and the target fails.
pn-crossings: env extract
	@mkdir -p build/crossings; \
	status=0; \
	signoff sim benches/crossings.toml phase_noise --corner $(subst $(eval) ,$(comma),$(PN_CROSSINGS)) -j 4 \
	  --out build/crossings/phase_noise > build/crossings/phase_noise.log 2>&1 || status=$$?; \
	sed 's/^/  /' build/crossings/phase_noise.log; \
	if [ $$status != 0 ]; then echo "phase-noise crossings failed, build/crossings/phase_noise.log"; exit 1; fi; \
	echo "every phase-noise crossing run finished"

# Sweep VTUNE over every band code at each corner
# A failed corner is listed and the loop goes on, and a point that failed stays
# in its table with the reason.
tuning-sweep: env extract
	@mkdir -p build/sweeps; \
	failed=""; \
	for corner in $(SWEEP_CORNERS); do \
	  echo "tuning sweep at $$corner"; \
	  if signoff sim benches/sweeps.toml tuning_sweep --corner $$corner \
	      --at code=0,1,2,3,4,5,6,7 -j 3 --out build/sweeps/$$corner > build/sweeps/$$corner.log 2>&1; then \
	    sed 's/^/  /' build/sweeps/$$corner.log; \
	  else \
	    sed 's/^/  /' build/sweeps/$$corner.log; \
	    echo "  FAILED, build/sweeps/$$corner.log"; \
	    failed="$$failed $$corner"; \
	  fi; \
	  $(PYTHON) benches/tuning_sweep.py build/sweeps/$$corner \
	    --csv build/sweeps/tuning_$$corner.csv || failed="$$failed $${corner}_csv"; \
	done; \
	if [ -n "$$failed" ]; then \
	  echo "tuning sweep runs failed:$$failed"; \
	  exit 1; \
	fi; \
	echo "every tuning sweep run finished"

# Run the phase-noise model at every band code at each corner
# Each corner's table keeps a failed code with its reason.
pn-sweep: env extract
	@mkdir -p build/sweeps; \
	status=0; \
	signoff sim benches/sweeps.toml pn_sweep --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) -j 3 \
	  --out build/sweeps/pn > build/sweeps/pn.log 2>&1 || status=$$?; \
	sed 's/^/  /' build/sweeps/pn.log; \
	for corner in $(SWEEP_CORNERS); do \
	  cp build/sweeps/pn/spec/pn_sweep/$$corner/pn_sweep.csv build/sweeps/pn_$$corner.csv || status=1; \
	done; \
	if [ $$status != 0 ]; then echo "phase-noise sweep failed, build/sweeps/pn.log"; exit 1; fi; \
	echo "every phase-noise sweep run finished"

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

test: env
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

lock:
	signoff lock

clean:
	rm -rf build
