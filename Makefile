# =============================================================================
# Makefile      Olomark build, tests and long runs
# =============================================================================
SHELL    := /bin/bash
CONFIG   := signoff/olomark.toml
TYPICAL  := tt_027C_1v80
PYTHON   := python3
export TMPDIR := /tmp

.PHONY: all build test unit pending signoff loop loop-whole model-trim monitor-reading monitor-zero monitor-measured detector-grid plots clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
build:
	bash tb/tmon/build.sh build/tmon
	bash model/build.sh build/model
	bash tb/logic/build.sh build/logic
	bash tb/trim/build.sh build/trim

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: build unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

# -----------------------------------------------------------------------------
# Main job and long runs
# -----------------------------------------------------------------------------
loop:
	signoff sim $(CONFIG) loop --corner $(TYPICAL)

# Every block on transistors from the 1 ns start, 70 to 90 CPU minutes a corner.
CORNER ?= $(TYPICAL)
loop-whole:
	signoff sim benches/loop_whole.toml whole --corner $(CORNER)

# The logic's trim from lock, closed around the loop model, about seven CPU minutes.
model-trim:
	signoff sim model/trim.toml trim --corner $(CORNER)

# Two 4096-cycle streams of about three CPU hours each: run with make -j2.
monitor-reading: monitor-zero monitor-measured
	$(PYTHON) benches/tmon_whole.py --combine \
	    build/signoff/long.sim.tmon_whole_zero/spec/tmon_whole_zero/$(TYPICAL) \
	    build/signoff/long.sim.tmon_whole_reading/spec/tmon_whole_reading/$(TYPICAL)

monitor-zero:
	signoff sim benches/long.toml tmon_whole_zero --corner $(TYPICAL)

monitor-measured:
	signoff sim benches/long.toml tmon_whole_reading --corner $(TYPICAL)

# Detector window grid at the three corners and on five mismatch samples at
# the typical corner, two runs at a time.
GRID_OUT ?= build/signoff/detector_grid
detector-grid:
	signoff sim benches/detector_grid.toml detector_grid -j 2 --samples 5 --out $(GRID_OUT)

# Redraws the plots in doc/ from runs of signoff sim: tuning at the three
# corners, loop at the typical corner and model at ff_n40C_1v89.
plots:
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_lock.py build/signoff/olomark.sim.loop/spec/loop/$(TYPICAL)
	$(PYTHON) benches/plot_noise.py build/signoff/olomark.sim.model/spec/model/ff_n40C_1v89/noise_by_source.csv doc/noise.png

clean:
	rm -rf build
