# Guelift build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.DELETE_ON_ERROR:

.PHONY: all build layout patterns test test-measure test-sequencer signoff ci clean

all: build

include mk/cosim.mk

# Build everything the benches load
build: cosim cosim-verilator patterns layout

# Draw the detector and the lane
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/gl_detector.gds build/gds/gl_lane.gds

build/gds/gl_detector.gds: layout/gl_detector.py ip/gl_detector.sp
	$(KLAYOUT) -zz -r layout/gl_detector.py

build/gds/gl_lane.gds: layout/gl_lane.py ip/gl_lane.sp
	$(KLAYOUT) -zz -r layout/gl_lane.py

patterns: benches/patterns.inc

benches/patterns.inc: benches/make_patterns.py
	$(PYTHON) benches/make_patterns.py > $@

# Fit the bank model at every corner
# Each corner's laws land in build/model/CORNER/gl_bank_model_fit.svh, for simulations that compile
# model/gl_bank_model.sv with -I build/model/CORNER.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

.PHONY: model
model: layout
	@for corner in $(MODEL_CORNERS); do \
		echo "signoff sim signoff/guelift.toml model --corner $$corner"; \
		rm -rf build/model/$$corner; \
		$(SIGNOFF) sim signoff/guelift.toml model --corner $$corner --out build/model/$$corner || exit 1; \
		fits=$$(find build/model/$$corner/spec -name gl_bank_model_fit.svh); \
		[ $$(echo "$$fits" | wc -w) -eq 1 ] || { echo "model: expected one fit at $$corner, found: $$fits" >&2; exit 1; }; \
		cp $$fits build/model/$$corner/; \
	done

# Run the project's own tests
test: test-measure test-sequencer

test-measure:
	$(PYTHON) -m pytest -q tests

test-sequencer:
	tests/sequencer/run.sh bench
	tests/sequencer/run.sh reset

# Take the sequencer through the OpenROAD flow
.PHONY: seq-flow
seq-flow:
	flow/run.sh

# Run the sign-off on every configuration
signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

ci: build test signoff

clean:
	rm -rf build
