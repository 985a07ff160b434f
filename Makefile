# ------------------------------------------------------------------------------------------
# Makefile: builds, tests and sign-off of umafold
# ------------------------------------------------------------------------------------------
PYTHON  ?= python3
ENCODER := build/encoder/encoder.spice build/encoder/encoder_cosim.vvp
ROUTED  := build/gds/encoder.gds build/encoder/encoder_routed.v
ROUTE   := rtl/encoder.sv flow/encoder_route.sh \
           $(addprefix flow/orfs/,config.mk constraint.sdc make_tracks.tcl fastroute.tcl pins.tcl \
                                  pdn.tcl routed_netlist.tcl run.sh)
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# sign-off configurations
# umafold.toml holds most of the work, so it runs on every core but two; the drawn macro runs
# beside it on two (one on four cores or fewer), its held codes and its power being the longest
# runs after the ramps, and the other configurations one after another on the last, the
# extracted core first. umafold.toml takes two cores at least.
MAIN         := signoff/umafold.toml
MACRO        := $(wildcard signoff/umafold_adc.toml)
BESIDE       := signoff/core.toml $(filter-out $(MAIN) $(MACRO) signoff/core.toml %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n - 2 : 2 )))
MACRO_JOBS   ?= $(shell n=$$(nproc); echo $$(( n > 4 ? 2 : 1 )))

# points of the extracted core's static runs
EXTRACTED_CORNERS ?= tt,slow,fast
EXTRACTED_VDD     ?= 1.08,1.32
EXTRACTED_TEMP    ?= 0,100

.PHONY: all build encoder-block deps test ramp signoff crossings extracted extracted-model \
        extracted-static quad-mismatch datasheet model-compare ci clean
all: build

-include layout/layout.mk

# ---- build and tests ----------------------------------------------------------------------
build: $(ENCODER) encoder-block $(GDS)

$(ENCODER) &: rtl/encoder.sv rtl/encoder_cosim.sv flow/build_encoder.sh flow/verilog_to_spice.py
	bash flow/build_encoder.sh

# the placed and routed encoder: the only ORFS run, which the bench encoder_flow times
encoder-block: $(ROUTED) build/encoder/encoder_routed.spice

$(ROUTED) &: $(ROUTE)
	bash flow/encoder_route.sh

build/encoder/encoder_routed.spice: build/encoder/encoder_routed.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py --routed $< $(KIT_CELLS) $@

deps:
	$(PYTHON) -c "import pytest, numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy matplotlib

test: deps build
	$(PYTHON) -m pytest -q tests

ramp: build
	signoff sim signoff/umafold.toml ramp --corner tt

# ---- sign-off -----------------------------------------------------------------------------
# Each configuration's output goes to build/signoff/NAME.log and is printed when it ends. Any
# configuration that fails fails the target.
signoff: build
	@mkdir -p build/signoff; status=0; macro=""; \
	signoff run -j $(SIGNOFF_JOBS) $(MAIN) > build/signoff/$(notdir $(MAIN:.toml=.log)) 2>&1 & main=$$!; \
	for config in $(MACRO); do \
	  signoff run -j $(MACRO_JOBS) $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & macro=$$!; \
	done; \
	for config in $(BESIDE); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  signoff run -j 1 $$config > $$log 2>&1 || status=1; \
	  cat $$log; \
	done; \
	if [ -n "$$macro" ]; then wait $$macro || status=1; fi; \
	for config in $(MACRO); do cat build/signoff/$$(basename $$config .toml).log; done; \
	wait $$main || status=1; \
	cat build/signoff/$(notdir $(MAIN:.toml=.log)); \
	echo "---- signoff/pending (open items, each with its reason) ----"; cat signoff/pending; \
	exit $$status

ci: test signoff

# ---- outside CI ---------------------------------------------------------------------------
crossings: build
	bash benches/crossings.sh

# bandwidth and delay spread of the extracted core
extracted: build
	signoff sim -j 1 benches/extracted.toml bw --corner slow --at temp=100

# the model on the extracted core's block runs
extracted-model: build
	signoff sim -j 1 benches/extracted.toml model --corner slow --at temp=100

# static transfer of the extracted core at the dnl row's 12 points
extracted-static: build
	signoff sim -j $(SIGNOFF_JOBS) benches/extracted.toml static --corner $(EXTRACTED_CORNERS) \
	  --at vdd=$(EXTRACTED_VDD) --at temp=$(EXTRACTED_TEMP)

# one quad's offset over 300 mismatch samples, against the model's draw
quad-mismatch: build
	signoff sim -j $(SIGNOFF_JOBS) benches/quad_mismatch.toml quad --corner slow --at temp=0,100

model-compare: build
	bash model/compare.sh tt

datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(MAKE) layout-png
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# ---- the drawn macro, outside CI ----------------------------------------------------------
.PHONY: macro-ramp wire-loads preproc-drawn

# the drawn preprocessor level alone: DRC, LVS and its mid-scale row
preproc-drawn: build
	signoff run -j 1 benches/preproc_drawn.toml

# the ramp at typical on the extracted macro, its encoder as kit transistors
macro-ramp: build
	signoff sim -j 1 benches/extracted_macro.toml ramp_macro --corner tt

# estimated wire loads against the wiring between the blocks that extraction finds, each
# leaf's own capacitance on its ports taken off (LEVEL=preproc for the preprocessor alone)
LEVEL       ?= umafold_adc
LEVEL_CONF   = $(if $(filter preproc,$(LEVEL)),benches/preproc_drawn.toml,signoff/$(LEVEL).toml)
WIRE_LEAVES := ladder bias preamp string folder ring comparator_fine comparator_coarse clkbuf

wire-loads: build
	signoff extract $(LEVEL_CONF) $(LEVEL)
	for cell in $(WIRE_LEAVES); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m measure.wireload build/extracted/$(LEVEL).spice $(LEVEL) \
	  $(filter-out cells/wires_drawn.spice,$(wildcard cells/*.spice)) \
	  $(foreach cell,$(WIRE_LEAVES),--leaf $(cell)=build/extracted/$(cell).spice)
