# ------------------------------------------------------------------------------------------
# Makefile: builds, tests and sign-off of umafold
# ------------------------------------------------------------------------------------------
#   make ramp       main job: the whole circuit converts a ramp at typical
#   make test       tests of the measurement package and the encoder
#   make signoff    signoff run on every configuration in signoff/, then the pending list
#   make crossings  shortest bench of each block at the crossings (outside CI)
#   make extracted  bandwidth of the extracted core at slow, 100 C (outside CI)
#   make datasheet  cell pictures and the datasheet's plots from the last sign-off run
#   make model-compare  the model against the transistors on the feedthrough sine (outside CI)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ENCODER := build/encoder/encoder.spice build/encoder/encoder_cosim.vvp
# runs at once within a sign-off run: with eight at once on this 8-vCPU machine each ramp took 27
# CPU-minutes, against 22 in an earlier run that had fewer benches beside it
SIGNOFF_JOBS ?= 4

.PHONY: all build deps test ramp signoff crossings extracted datasheet model-compare ci clean
all: build

-include layout/layout.mk

build: $(ENCODER) $(GDS)

$(ENCODER) &: rtl/encoder.sv rtl/encoder_cosim.sv flow/build_encoder.sh flow/verilog_to_spice.py
	bash flow/build_encoder.sh

deps:
	$(PYTHON) -c "import pytest, numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy matplotlib

test: deps build
	$(PYTHON) -m pytest -q tests

ramp: build
	signoff sim signoff/umafold.toml ramp --corner tt

signoff: build
	@status=0; for c in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$c || status=1; done; \
	echo "---- signoff/pending (open items, each with its reason) ----"; cat signoff/pending; exit $$status

crossings: build
	bash benches/crossings.sh

extracted: build
	signoff sim benches/extracted.toml bw --corner slow --at temp=100

model-compare: build
	bash model/compare.sh tt

datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(MAKE) layout-png
	$(PYTHON) doc/plots.py

ci: test signoff

clean:
	rm -rf build
