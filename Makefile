# satlo

CONFIG ?= signoff/satlo.toml
BENCH ?= clock
CORNER ?= tt
PYTHON ?= python3

.PHONY: all sim block signoff test lock clean

all: test

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

block:
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) -j 2

signoff:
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
