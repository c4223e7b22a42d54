# =============================================================================
# Makefile      Olomark build, tests and long runs
# =============================================================================
SHELL    := /bin/bash
CONFIG   := signoff/olomark.toml
TYPICAL  := tt_027C_1v80
PYTHON   := python3
export TMPDIR := /tmp

.PHONY: all build test unit pending signoff loop monitor-reading crossings bringup plots clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
build:
	bash tb/tmon/build.sh build/tmon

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

bringup:
	bash benches/bringup.sh

monitor-reading:
	signoff sim $(CONFIG) timemon_whole --corner $(TYPICAL)

crossings:
	bash benches/crossings.sh

plots:
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) benches/plot_lock.py

clean:
	rm -rf build
