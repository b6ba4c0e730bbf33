# Guelift build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build patterns test test-measure test-sequencer signoff ci clean

all: build

include mk/cosim.mk

# Build everything the benches load
build: cosim cosim-verilator patterns

patterns: benches/patterns.inc

benches/patterns.inc: benches/make_patterns.py
	$(PYTHON) benches/make_patterns.py > $@

# Run the project's own tests
test: test-measure test-sequencer

test-measure:
	$(PYTHON) -m pytest -q tests

test-sequencer:
	tests/sequencer/run.sh bench
	tests/sequencer/run.sh reset

# Run the sign-off on every configuration
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

ci: build test signoff

clean:
	rm -rf build
