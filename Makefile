# ------------------------------------------------------------------------------
# Makefile  CUEVA runs, tests and recorded long runs
# ------------------------------------------------------------------------------
CONFIG  := signoff/cueva.toml
PYTHON  := python3
STANDIN ?= all

.PHONY: all build loop test unit signoff preset loop-corners loop-standin plots clean

all: build

build:
	mkdir -p build

# main job: closed loop on transistors at the typical corner
loop: build
	signoff sim $(CONFIG) loop --corner tt

# tests: measurement code, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

preset: build
	signoff sim $(CONFIG) preset

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

# closed loop at the slow and fast corners, recorded in runs/
loop-corners: build
	mkdir -p runs
	for corner in ss ff; do \
	    signoff sim $(CONFIG) loop --corner $$corner > runs/loop-$$corner.txt 2>&1 || true; \
	done

# closed loop with stand-ins, e.g. make loop-standin STANDIN=ring,presc,counter
loop-standin: build
	$(PYTHON) benches/loop.py --corner tt --standin $(STANDIN)

# lock transient plot from the recorded tt run folder
plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/cueva.sim.loop/spec/loop/tt doc/plots/lock_tt.png

clean:
	rm -rf build
