IVERILOG ?= iverilog
VVP      ?= vvp

# ENCODER
ENCODER_BUILD := build/encoder
ENCODER_RTL   := rtl/quafold_encoder.sv

.PHONY: encoder-bench rtl encoder-force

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

# DEVICE TABLES
PYTHON ?= python3

.PHONY: ft

ft:
	$(PYTHON) -m quafold.ft
