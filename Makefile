# umafold: build, tests and sign-off.
#   make ramp      the main job: builds the encoder views, then the whole-circuit ramp at typical
#   make test      the tests: measurement package and the encoder against its reference
#   make signoff   signoff run on every configuration in signoff/ (prints the pending list)
#   make ci        what .ci/run does after its installs
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ENCODER := build/encoder/encoder.spice build/encoder/encoder_cosim.vvp

.PHONY: all build deps test ramp signoff ci clean
all: build

build: $(ENCODER)

$(ENCODER) &: rtl/encoder.sv rtl/encoder_cosim.sv flow/build_encoder.sh flow/verilog_to_spice.py
	bash flow/build_encoder.sh

deps:
	$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy

test: deps build
	$(PYTHON) -m pytest -q tests

ramp: build
	signoff sim signoff/umafold.toml ramp --corner tt

signoff: build
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending (open items, each with its reason) ----"; cat signoff/pending; exit $$status

ci: test signoff

clean:
	rm -rf build
