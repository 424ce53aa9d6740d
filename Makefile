PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all ft rtl trim ramp test pytest signoff encoder-bench encoder-force

all: rtl

# DEVICE TABLES
ft:
	$(PYTHON) -m quafold.ft

# ENCODER
ENCODER_BUILD := build/encoder
ENCODER_RTL   := rtl/quafold_encoder.sv

encoder-bench: $(ENCODER_BUILD)/encoder_tb.vvp
	$(VVP) -n $<

rtl: $(ENCODER_BUILD)/quafold_encoder_cosim.vvp

# Both are compiled on every call, so a patched copy never runs a stale build.
# The bench and wrapper come first so that their timescale covers the RTL.
$(ENCODER_BUILD)/encoder_tb.vvp: benches/encoder_tb.sv $(ENCODER_RTL) encoder-force | $(ENCODER_BUILD)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

$(ENCODER_BUILD)/quafold_encoder_cosim.vvp: benches/quafold_encoder_cosim.sv $(ENCODER_RTL) encoder-force | $(ENCODER_BUILD)
	$(IVERILOG) -g2012 -o $@ $(filter %.sv,$^)

encoder-force:

$(ENCODER_BUILD):
	mkdir -p $@

# TRIM
# codes from a file of the 63 transition levels: make trim LEVELS=file [CODES=out]
trim:
	@test -n "$(LEVELS)" || { echo "make trim needs LEVELS=file"; exit 1; }
	$(PYTHON) -m quafold.trim $(LEVELS) $(if $(CODES),--codes $(CODES))

# CONVERTER
# the whole macro converting a 128-sample ramp at one corner, typical unless CORNER is given
ramp: rtl
	$(SIGNOFF) sim signoff/quafold.toml ramp --corner $(CORNER) --out build/ramp-$(CORNER)

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done
